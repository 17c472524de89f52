import re
import subprocess
import sys

import pytest

from benches import spice

DECK = spice.ROOT / "benches" / "zq_vref.sp"
IDEAL = spice.ROOT / "tests" / "cases" / "zq_vref_ideal.spice"


def bench_with_ideal_string(folder, lo_mv, hi_mv, deck=None):
    """Figures of the bench deck with taps lo_mv and hi_mv off their fractions of vdd."""
    text = (deck or DECK.read_text()).replace("$ROOT", str(spice.ROOT))
    text = text.replace(f'.include "{spice.ROOT}/circuits/zq_vref.spice"', f'.include "{IDEAL}"')
    text = re.sub(r"(?m)^(x(on|off) .* zq_vref)$", rf"\1 lo_mv={lo_mv} hi_mv={hi_mv}", text)
    title, body = text.split("\n", 1)
    log = spice.run(f"{title}\n{spice.header('tt')}{body}", folder, "zq_vref")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}


# KNOWN ANSWERS
def test_tap_errors_and_currents(tmp_path):
    figures = bench_with_ideal_string(tmp_path, 0.5, -2.0)
    assert figures["vref_lo_error_mv"] == pytest.approx(0.5, abs=1e-3)
    assert figures["vref_hi_error_mv"] == pytest.approx(-2.0, abs=1e-3)
    assert figures["on_current_ua"] == pytest.approx(45.0, rel=1e-3)
    assert figures["off_current_na"] == pytest.approx(0.0, abs=1.0)


@pytest.mark.parametrize("lo_mv, hi_mv, worst", [(-2.5, 1.0, -2.5), (1.0, -2.5, -2.5), (2.5, -1.0, 2.5),
                                                  (-1.0, 2.5, 2.5)])
def test_farther_tap_in_either_order(tmp_path, lo_mv, hi_mv, worst):
    assert bench_with_ideal_string(tmp_path, lo_mv, hi_mv)["level_error_mv"] == pytest.approx(worst, abs=1e-3)


# BROKEN DECK
def test_missing_tap_fails(tmp_path):
    deck = DECK.read_text().replace("v(vref_hi)", "v(no_such_tap)")
    with pytest.raises(spice.SimulationError):
        bench_with_ideal_string(tmp_path, 0.0, 0.0, deck)


# CPU TIME
def test_cpu_seconds_counts_waited_children():
    before = spice.cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.5\n"
                    "while time.process_time() < end: pass"], check=True)
    spent = spice.cpu_seconds() - before
    assert 0.45 <= spent < 2.0
