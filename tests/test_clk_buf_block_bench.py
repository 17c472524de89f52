import re

import pytest

from benches import spice
from tests.signals import deck_figures

DECK = spice.ROOT / "benches" / "clk_buf_block.sp"
CASES = spice.ROOT / "tests" / "cases"


def bench_with_ideal_buffer(folder, setting):
    """The block bench with the ideal buffer and capacitive latches, setting 'skew=.. level=..'."""
    text = DECK.read_text().replace("$ROOT", str(spice.ROOT))
    includes = f'.include "{CASES / "clk_buf_ideal.spice"}"\n.include "{CASES / "clk_buf_loads.spice"}"\n'
    text = text.replace(f'.include "{spice.ROOT}/circuits/rt_latch.spice"\n', includes)
    text, count = re.subn(r"(?m)^(xdut .* clk_buf)$", rf"\1 {setting}", text)
    assert count == 1
    return deck_figures(text, folder, "clk_buf_block")


# KNOWN ANSWERS
def test_late_outb_on_the_rise(tmp_path):
    # outb 3 ps late and switching at 56 % of vdd: its fall comes 3 ps later and its rise 3 ps
    # earlier than at 50 %, on 50 ps input edges
    figures = bench_with_ideal_buffer(tmp_path, "skew=3p levelb=0.56")
    assert figures["crossing_rise_ps"] == pytest.approx(6.0, abs=0.3)
    assert figures["crossing_fall_ps"] == pytest.approx(0.0, abs=0.3)
    assert figures["crossing_ps"] == pytest.approx(6.0, abs=0.3)
    assert figures["duty_error_ps"] == pytest.approx(0.0, abs=0.3)


def test_late_outb_on_the_fall(tmp_path):
    figures = bench_with_ideal_buffer(tmp_path, "skew=3p levelb=0.44")
    assert figures["crossing_rise_ps"] == pytest.approx(0.0, abs=0.3)
    assert figures["crossing_fall_ps"] == pytest.approx(6.0, abs=0.3)
    assert figures["crossing_ps"] == pytest.approx(6.0, abs=0.3)


def test_early_outb_and_short_high_time(tmp_path):
    # out switching at 55 % of vdd rises 2.5 ps late and falls 2.5 ps early, so its high time is
    # 5 ps short
    figures = bench_with_ideal_buffer(tmp_path, "skew=-4p level=0.55")
    assert figures["crossing_rise_ps"] == pytest.approx(-6.5, abs=0.3)
    assert figures["crossing_fall_ps"] == pytest.approx(-1.5, abs=0.3)
    assert figures["crossing_ps"] == pytest.approx(6.5, abs=0.3)
    assert figures["duty_error_ps"] == pytest.approx(5.0, abs=0.3)


def test_long_high_time(tmp_path):
    # both outputs switching at 45 % of vdd: out high 5 ps long, the 5 ps time step costs 0.3 ps
    figures = bench_with_ideal_buffer(tmp_path, "level=0.45 levelb=0.45")
    assert figures["duty_error_ps"] == pytest.approx(5.0, abs=0.5)
    assert figures["crossing_ps"] == pytest.approx(0.0, abs=0.3)


# BROKEN INPUT
def test_outb_that_never_switches_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        bench_with_ideal_buffer(tmp_path, "levelb=2")
