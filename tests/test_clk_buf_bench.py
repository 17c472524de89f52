import re

import pytest

from benches import spice
from tests.signals import deck_figures

DECK = spice.ROOT / "benches" / "clk_buf.sp"
CASES = spice.ROOT / "tests" / "cases"
LOADS = ("tap_side", "tap_post2", "tap_main", "rt_latch", "ser_mux2")
BUFFERS = ("i", "ib", "q", "qb", "625", "312")
EDGE = 50e-12  # of the bench's clock sources, 0 to 100 %


def bench_with_ideal_buffers(folder, settings):
    """The bench deck with ideal buffers and capacitive loads, settings {buffer: 'skew=.. level=..'}."""
    text = DECK.read_text().replace("$ROOT", str(spice.ROOT))
    text = text.replace(f'.include "{spice.ROOT}/circuits/clk_buf.spice"', f'.include "{CASES / "clk_buf_ideal.spice"}"')
    for load in LOADS:
        text = text.replace(f'.include "{spice.ROOT}/circuits/{load}.spice"\n', "")
    text = text.replace("\n", f'\n.include "{CASES / "clk_buf_loads.spice"}"\n', 1)
    for buffer, setting in settings.items():
        text, count = re.subn(rf"(?m)^(xbuffer_{buffer} .* clk_buf)$", rf"\1 {setting}", text)
        assert count == 1
    return deck_figures(text, folder, "clk_buf")


# KNOWN ANSWERS
def test_skew_and_levels(tmp_path):
    # outb 3 ps late on every edge, and switching at 56 % of vdd, which moves its falling edge 3 ps
    # later and its rising edge 3 ps earlier than the 50 % crossing of in
    figures = bench_with_ideal_buffers(tmp_path, {buffer: "skew=3p levelb=0.56" for buffer in BUFFERS})
    assert figures["i_crossing_rise_ps"] == pytest.approx(6.0, abs=0.3)
    assert figures["i_crossing_fall_ps"] == pytest.approx(0.0, abs=0.3)
    assert figures["ck312_crossing_rise_ps"] == pytest.approx(6.0, abs=0.3)
    assert figures["crossing_rise_ps"] == pytest.approx(6.0, abs=0.3)
    assert figures["crossing_fall_ps"] == pytest.approx(0.0, abs=0.3)
    assert figures["crossing_ps"] == pytest.approx(6.0, abs=0.3)
    assert figures["duty_error_ps"] == pytest.approx(0.0, abs=0.3)


def test_early_outb_and_duty(tmp_path):
    # out switching at 55 % of vdd rises 2.5 ps late and falls 2.5 ps early, 5 ps of duty error
    figures = bench_with_ideal_buffers(tmp_path, {buffer: "skew=-4p level=0.55" for buffer in BUFFERS})
    assert figures["crossing_rise_ps"] == pytest.approx(-4.0 - 2.5, abs=0.3)
    assert figures["crossing_fall_ps"] == pytest.approx(-4.0 + 2.5, abs=0.3)
    assert figures["crossing_ps"] == pytest.approx(6.5, abs=0.3)
    assert figures["duty_error_ps"] == pytest.approx(-5.0, abs=0.3)
    assert figures["qb_duty_error_ps"] == pytest.approx(-5.0, abs=0.3)


@pytest.mark.parametrize("first, second", [("q", "312"), ("312", "q")])
def test_worst_buffer_in_either_order(tmp_path, first, second):
    settings = {buffer: "skew=1p" for buffer in BUFFERS}
    settings[first] = "skew=-5p"
    settings[second] = "skew=3p"
    figures = bench_with_ideal_buffers(tmp_path, settings)
    assert figures["crossing_rise_ps"] == pytest.approx(-5.0, abs=0.3)
    assert figures["crossing_fall_ps"] == pytest.approx(-5.0, abs=0.3)
    assert figures["crossing_ps"] == pytest.approx(5.0, abs=0.3)
    name = "ck312" if second == "312" else second
    assert figures[f"{name}_crossing_rise_ps"] == pytest.approx(3.0, abs=0.3)


# BROKEN INPUT
def test_buffer_that_never_switches_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        bench_with_ideal_buffers(tmp_path, {"ib": "levelb=2"})
