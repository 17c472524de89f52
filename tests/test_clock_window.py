import numpy as np
import pytest

from benches import clock_window, sources
from benches.ser_8to2 import expected_streams

VDD = 1.2


def window(early, late):
    calls = []

    def passes(shift):
        calls.append(shift)
        return early <= shift <= late

    return passes, calls


# WINDOW SEARCH
@pytest.mark.parametrize("early, late", [(-333, 287), (-287, 333), (-41, 612), (-612, 41)])
def test_known_window_within_resolution(early, late):
    passes, calls = window(early, late)
    found_early, found_late = clock_window.find_window(passes)
    assert early <= found_early < early + clock_window.RESOLUTION_PS
    assert late - clock_window.RESOLUTION_PS < found_late <= late
    assert len(calls) == len(set(calls))


@pytest.mark.parametrize("early_guess, late_guess", [(-320, 270), (-100, 100), (-700, 700), (200, -200)])
def test_guesses_only_change_the_count(early_guess, late_guess):
    passes, calls = window(-333, 287)
    found = clock_window.find_window(passes, early_guess, late_guess)
    assert -333 <= found[0] < -323 and 277 < found[1] <= 287
    if (early_guess, late_guess) == (-320, 270):
        assert len(calls) <= 9


def test_window_away_from_the_bench_phase():
    passes, _ = window(130, 520)
    early, late = clock_window.find_window(passes)
    assert 130 <= early < 140 and 510 < late <= 520
    assert clock_window.window_figures(early, late)["clock_margin_ps"] < 0


def test_scan_that_never_passes_raises():
    with pytest.raises(clock_window.NoWindow):
        clock_window.find_window(lambda shift: False)


@pytest.mark.parametrize("early, late", [(-10_000, 10_000), (-10_000, 300), (-300, 10_000)])
def test_scan_that_never_fails_raises(early, late):
    passes, _ = window(early, late)
    with pytest.raises(clock_window.NoWindow):
        clock_window.find_window(passes)


def test_window_figures():
    figures = clock_window.window_figures(-330, 280)
    assert figures == {"window_early_ps": -330, "window_late_ps": 280, "window_ps": 610, "clock_margin_ps": 280}
    assert clock_window.window_figures(-210, 400)["clock_margin_ps"] == 210
    with pytest.raises(ValueError):
        clock_window.window_figures(280, -330)


# SOURCES
def source_delays(text):
    return {line.split()[0][1:]: float(line.split("(")[1].split()[2])
            for line in text.splitlines() if line.startswith("vck")}


def test_include_moves_only_the_quadrature_clocks():
    still = source_delays(clock_window.include(0.0, 14e-9))
    moved = source_delays(clock_window.include(150e-12, 14e-9))
    assert set(still) == {"cki", "ckib", "ckq", "ckqb", "ck625", "ck312"}
    for name in ("cki", "ckib", "ckq", "ckqb"):
        assert moved[name] - still[name] == pytest.approx(-150e-12)
    for name in ("ck625", "ck312"):
        assert moved[name] == pytest.approx(still[name])
    assert still["ckq"] - still["cki"] == pytest.approx(200e-12)


def test_stop_time_covers_a_late_quadrature_clock():
    assert clock_window.stop_time(-400e-12) - clock_window.stop_time(0.0) == pytest.approx(400e-12)
    assert clock_window.stop_time(400e-12) < clock_window.stop_time(0.0)


# CHECK
def levels(times, values, starts, low, high, edge=50e-12):
    """Trapezoid at low before starts[0], then values[k] from starts[k], edges centred on the starts."""
    points_t, points_v, level = [times[0]], [low], low
    for start, value in zip(starts, values):
        target = high if value else low
        points_t += [start - edge / 2, start + edge / 2]
        points_v += [level, target]
        level = target
    points_t.append(times[-1])
    points_v.append(level)
    return np.interp(times, points_t, points_v)


def synthetic_run(shift, tap_bits=None, swap=False):
    """Waveforms of a data path that works at `shift` (seconds), as the deck writes them."""
    times = np.arange(0.0, clock_window.stop_time(shift), 2e-12)
    even, odd = expected_streams(clock_window.BYTES)
    if swap:
        even, odd = odd, even
    launches = [sources.pair_start(byte, pair) + 230e-12 for byte in range(len(clock_window.BYTES))
                for pair in range(4)]
    rises = sources.I_RISE - shift + 90e-12 + sources.I_PERIOD * np.arange(40)
    clock = [value for _ in rises for value in (1, 0)]
    instants = [t for rise in rises for t in (rise, rise + sources.I_PERIOD / 2)]
    waves = {"even": levels(times, even, launches, 0, VDD), "odd": levels(times, odd, launches, 0, VDD),
             "ci": levels(times, clock, instants, 0, VDD)}
    waves["cib"] = VDD - waves["ci"]
    bits = sources.serial_bits(clock_window.BYTES)[:clock_window.TAP_BITS]
    for tap in range(5):
        sent = (tap_bits or {}).get(tap, bits)
        starts = [sources.tap_bit_start(k, tap) - shift + 340e-12 for k in range(len(sent))]
        waves[f"tap{tap}"] = levels(times, sent + [0], starts + [starts[-1] + sources.UI], -VDD, VDD)
    return times, waves


@pytest.mark.parametrize("shift", [0.0, -300e-12, 250e-12])
def test_check_passes_a_working_path(shift):
    times, waves = synthetic_run(shift)
    assert clock_window.check(times, waves, shift, VDD) == (0, 0)


def test_check_catches_a_pair_captured_late():
    bits = sources.serial_bits(clock_window.BYTES)[:clock_window.TAP_BITS]
    late = [0, 0] + bits[:-2]
    times, waves = synthetic_run(0.0, {tap: late for tap in range(5)})
    assert clock_window.check(times, waves, 0.0, VDD)[1] >= 5 * 4
    times, waves = synthetic_run(0.0, {3: late})
    assert 4 <= clock_window.check(times, waves, 0.0, VDD)[1] < len(bits)


def test_check_catches_swapped_streams_and_a_stuck_tap():
    times, waves = synthetic_run(0.0, swap=True)
    assert clock_window.check(times, waves, 0.0, VDD)[0] >= 8
    times, waves = synthetic_run(0.0)
    waves["tap2"] = np.full_like(times, VDD)
    assert clock_window.check(times, waves, 0.0, VDD)[1] >= clock_window.TAP_BITS
