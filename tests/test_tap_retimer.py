import numpy as np
import pytest

from benches import sources, spice, tap_retimer
from benches.ser_8to2 import BYTES


def trapezoid(times, levels, boundaries, edge):
    points_t, points_v = [times[0]], [levels[0]]
    for boundary, before, after in zip(boundaries, levels, levels[1:]):
        points_t += [boundary - edge / 2, boundary + edge / 2]
        points_v += [before, after]
    points_t.append(times[-1])
    points_v.append(levels[-1])
    return np.interp(times, points_t, points_v)


# MEASUREMENTS
def test_first_latch_margins_known_answer():
    setup, hold = tap_retimer.first_latch_margins([1.0, 1.9], [0.6, 1.4, 2.2])
    assert setup == pytest.approx(0.3)
    assert hold == pytest.approx(0.4)


def test_first_latch_margins_both_orders():
    early = tap_retimer.first_latch_margins([1.1], [0.6, 1.4])
    late = tap_retimer.first_latch_margins([0.9], [0.6, 1.4])
    assert early == pytest.approx((0.3, 0.5))
    assert late == pytest.approx((0.5, 0.3))


def test_first_latch_margins_without_edges_raise():
    with pytest.raises(spice.SimulationError):
        tap_retimer.first_latch_margins([], [1.0])
    with pytest.raises(spice.SimulationError):
        tap_retimer.first_latch_margins([2.0], [1.0])


def test_clock_to_q_skips_late_inputs():
    opens = [1.0, 2.0]
    assert tap_retimer.clock_to_q([1.12, 2.15], [0.5, 1.5], opens) == pytest.approx([0.12, 0.15])
    assert tap_retimer.clock_to_q([2.25], [2.1], opens) == []


def test_quadrature_error_sign():
    i_rises = [0.0, 800e-12, 1600e-12]
    assert tap_retimer.quadrature_error(i_rises, [205e-12, 1000e-12]) == pytest.approx(5e-12)
    assert tap_retimer.quadrature_error(i_rises, [1000e-12, 1793e-12]) == pytest.approx(-7e-12)
    with pytest.raises(spice.SimulationError):
        tap_retimer.quadrature_error([1.0], [0.5])


def test_edge_time_takes_the_slower_edge():
    times = np.linspace(0, 2e-9, 2001)
    for rise, fall in ((50e-12, 100e-12), (100e-12, 50e-12)):
        volts = np.interp(times, [0, 0.5e-9, 0.5e-9 + rise, 1.2e-9, 1.2e-9 + fall, 2e-9], [0, 0, 1, 1, 0, 0])
        assert tap_retimer.edge_time(times, volts, 1.0) == pytest.approx(0.6 * 100e-12, rel=1e-3)
    with pytest.raises(spice.SimulationError):
        tap_retimer.edge_time(times, np.zeros_like(times), 1.0)


def test_high_times():
    times = np.linspace(0, 2e-9, 2001)
    volts = np.interp(times, [0, 0.4e-9, 0.41e-9, 0.8e-9, 0.81e-9, 2e-9], [0, 0, 1, 1, 0, 0])
    assert tap_retimer.high_times(times, volts, 1.0) == pytest.approx([0.4e-9], abs=1e-12)


def synthetic_tap(bits, tap, delay, vdd=1.2):
    boundaries = [sources.tap_bit_start(k, tap) + delay for k in range(len(bits) + 1)]
    levels = [-vdd] + [vdd if bit else -vdd for bit in bits] + [-vdd]
    times = np.arange(boundaries[0] - 1e-9, boundaries[-1] + 1e-9, 5e-12)
    return times, trapezoid(times, levels, boundaries, 50e-12)


def test_tap_bits_read_each_tap():
    bits = sources.serial_bits(BYTES[:3])
    for tap in range(5):
        times, wave = synthetic_tap(bits, tap, 340e-12)
        delay, received = tap_retimer.tap_bits(times, wave, tap, len(bits), 150e-12, 1.2)
        assert delay == pytest.approx(340e-12, abs=2e-12)
        assert received == bits


def test_tap_bits_catch_order_faults():
    bits = sources.serial_bits(BYTES[:3])
    swapped = [bits[k ^ 1] for k in range(len(bits))]
    times, wave = synthetic_tap(swapped, 2, 340e-12)
    _, received = tap_retimer.tap_bits(times, wave, 2, len(bits), 150e-12, 1.2)
    assert tap_retimer.count_errors(received, bits) >= 8


def test_misplaced_tap_is_caught():
    # Main carrying the stream of post1, one half UI late, still reads every bit right.
    bits = sources.serial_bits(BYTES[:3])
    delays = []
    for tap in range(5):
        times, wave = synthetic_tap(bits, tap + 1 if tap == 2 else tap, 340e-12)
        delay, received = tap_retimer.tap_bits(times, wave, tap, len(bits), 150e-12, 1.2)
        assert received == bits
        delays.append(delay)
    assert tap_retimer.misplaced_taps(delays) == [2]
    assert tap_retimer.misplaced_taps([340e-12, 345e-12, 335e-12, 350e-12, 341e-12]) == []


def test_sign_inverts_the_expected_tap():
    assert tap_retimer.expected_tap([1, 0, 0], 1) == [0, 1, 1]
    assert tap_retimer.expected_tap([1, 0, 0], 0) == [1, 0, 0]


def test_device_count():
    assert tap_retimer.device_count("rt_latch") == 8
    assert tap_retimer.device_count("ser_8to2") == 2 * tap_retimer.device_count("clk_buf") + 6 * 32
    with pytest.raises(KeyError):
        tap_retimer.device_count("nokit_cell")


# TRANSISTORS AT TT
def test_tap_retimer_order_at_tt(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    figures = tap_retimer.run(folder=tmp_path)
    for setting in tap_retimer.SIGN_SETTINGS:
        for name in tap_retimer.TAPS:
            assert figures[f"{setting}_{name}_errors"] == 0, (setting, name)
        assert figures[f"{setting}_bits"] == 5 * 8 * 3
        assert figures[f"{setting}_misplaced_taps"] == 0
    assert figures["errors"] == 0
    assert figures["setup_ps"] >= 150
    assert figures["hold_ps"] >= 150
