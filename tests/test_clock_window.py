import pytest

from benches import clock_window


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
