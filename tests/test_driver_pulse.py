import numpy as np
import pytest

from benches import driver_pulse, spice

LONG = {"pre2": [3, False], "pre1": [11, True], "post1": [0, False], "post2": [21, True], "main": 49}


def ramp(time, start, width, level):
    return level * np.clip((time - start) / width, 0, 1)


# CODE SET
def test_zero_tap_takes_a_unit_from_main():
    applied = driver_pulse.applied_codes(LONG)
    assert applied["post1"] == (1, False)
    assert applied["main"] == (48, False)
    assert applied["pre1"] == (11, True)
    assert sum(units for units, _ in applied.values()) == 84


def test_zero_tap_drops_its_sign():
    codes = dict(LONG, post1=[0, True])
    assert driver_pulse.applied_codes(codes)["post1"] == (1, False)


def test_loaded_set_leaves_a_zero_tap_undriven():
    loaded = driver_pulse.loaded_codes(dict(LONG, post1=[0, True]))
    assert loaded["post1"] == (0, False)
    assert loaded["main"] == (49, False)
    assert loaded["post2"] == (21, True)
    assert sum(units for units, _ in loaded.values()) == 84
    assert driver_pulse.driven_taps(loaded) == (0, 1, 2, 4)
    assert not any(driver_pulse.magnitude_levels(loaded)[f"post1_m{bit}"] for bit in range(4))


def test_three_tap_set_drives_three_taps():
    codes = {"pre2": [0, False], "pre1": [0, False], "post1": [0, False], "post2": [7, True], "main": 77}
    assert driver_pulse.loaded_codes(codes)["main"] == (77, False)
    assert driver_pulse.driven_taps(driver_pulse.loaded_codes(codes)) == (2, 4)
    assert driver_pulse.applied_codes(codes)["main"] == (74, False)


@pytest.mark.parametrize("codes", [dict(LONG, main=50), dict(LONG, pre2=[16, False], main=36)])
def test_garbled_loaded_sets_raise(codes):
    with pytest.raises(ValueError):
        driver_pulse.loaded_codes(codes)


def test_magnitude_pins_follow_the_code():
    levels = driver_pulse.magnitude_levels(driver_pulse.applied_codes(LONG))
    assert [levels[f"pre1_m{bit}"] for bit in range(4)] == [True, True, False, True]
    assert [levels[f"post2_m{bit}"] for bit in range(5)] == [True, False, True, False, True]
    assert [levels[f"post1_m{bit}"] for bit in range(4)] == [True, False, False, False]


def test_main_alone_at_both_ends():
    assert driver_pulse.main_only(8)["main"] == (8, False)
    assert all(driver_pulse.magnitude_levels(driver_pulse.main_only(8)).values())
    assert not any(driver_pulse.magnitude_levels(driver_pulse.main_only(84)).values())
    with pytest.raises(ValueError):
        driver_pulse.main_only(49)


@pytest.mark.parametrize("codes", [
    {key: value for key, value in LONG.items() if key != "post2"},
    dict(LONG, main=50),
    dict(LONG, pre2=[16, False], main=36),
    dict(LONG, pre2="three"),
])
def test_garbled_code_sets_raise(codes):
    with pytest.raises(ValueError):
        driver_pulse.applied_codes(codes)


# SCHEDULE
@pytest.mark.parametrize("kind", ["model", "full"])
def test_schedule_changes_data_only_while_unselected(kind):
    events, edges, pulses, stop, _ = driver_pulse.schedule(kind)
    times = [event[0] for event in events]
    assert times == sorted(times) and stop > times[-1]
    output = []
    for (_, ck, de, do), (_, next_ck, next_de, next_do) in zip(events, events[1:]):
        if next_ck == ck:
            assert (next_de if ck else next_do) == (de if ck else do)
        output.append(next_de if next_ck else next_do)
    launches = {time: (new, old) for time, new, old in
                zip(times[1:], output, [events[0][3]] + output[:-1]) if new != old}
    for name, time in edges.items():
        new, old = launches[time]
        assert (new > old) == name.startswith("rise")
    for time in pulses.values():
        assert launches[time] == (1, 0) and launches[time + driver_pulse.UI] == (0, 1)


def test_unknown_schedule_raises():
    with pytest.raises(ValueError):
        driver_pulse.schedule("nokit")


# MEASUREMENTS
def test_record_refers_to_the_level_before_the_edge():
    time = np.arange(0, 3e-9, 2e-12)
    volts = -0.5 + ramp(time, 1.2e-9, 50e-12, 0.6)
    grid, response = driver_pulse.record(time, volts, 1.0e-9, 1.0e-9)
    assert grid[1] - grid[0] == pytest.approx(1e-12)
    assert grid[0] == 0 and grid[-1] == pytest.approx(1.0e-9 - 1e-12)
    assert response[0] == pytest.approx(0.0)
    assert response[-1] == pytest.approx(0.6)


def test_record_too_short_or_garbled_raises():
    time = np.arange(0, 1.5e-9, 2e-12)
    with pytest.raises(spice.SimulationError):
        driver_pulse.record(time, np.zeros(time.size), 1.0e-9, 1.0e-9)
    volts = np.zeros(time.size)
    volts[10] = np.nan
    with pytest.raises(spice.SimulationError):
        driver_pulse.record(time, volts, 0.2e-9, 1.0e-9)


def test_edge_delay_known_answer():
    time = np.arange(0, 1e-9, 1e-12)
    assert driver_pulse.edge_delay(time, ramp(time, 400e-12, 60e-12, 0.015), True) == pytest.approx(430e-12)
    assert driver_pulse.edge_delay(time, ramp(time, 450e-12, 40e-12, -0.015), False) == pytest.approx(470e-12)


def test_edge_delay_of_swapped_or_missing_edge_raises():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        driver_pulse.edge_delay(time, ramp(time, 400e-12, 60e-12, 0.015), False)
    with pytest.raises(ValueError):
        driver_pulse.edge_delay(time, np.zeros(time.size), True)


def test_pulse_width_known_answer():
    time = np.arange(0, 1.5e-9, 1e-12)
    pulse = ramp(time, 300e-12, 50e-12, 0.015) - ramp(time, 690e-12, 70e-12, 0.015)
    assert driver_pulse.pulse_width(time, pulse, 0.015) == pytest.approx(400e-12)
    with pytest.raises(ValueError):
        driver_pulse.pulse_width(time, ramp(time, 300e-12, 50e-12, 0.015), 0.015)
    with pytest.raises(ValueError):
        driver_pulse.pulse_width(time, pulse, -0.015)


def test_worst_keeps_the_sign_in_both_orders():
    assert driver_pulse.worst([3.0, -7.0, 5.0]) == -7.0
    assert driver_pulse.worst([5.0, -7.0, 3.0][::-1]) == -7.0
    assert driver_pulse.worst([-2.0, 9.0]) == 9.0
    with pytest.raises(ValueError):
        driver_pulse.worst([])


def test_slot_is_the_mean_delay():
    slot, errors = driver_pulse.slot_errors({"a": 480e-12, "b": 500e-12, "c": 490e-12, "d": 470e-12})
    assert slot == pytest.approx(485e-12)
    assert errors["b"] == pytest.approx(15e-12) and errors["d"] == pytest.approx(-15e-12)
    with pytest.raises(ValueError):
        driver_pulse.slot_errors({})


def synthetic_tap(rise_delay, fall_delay, step=0.015, width=60e-12):
    """Responses of one tap as simulate() gives them, with the given 50 % delays."""
    time = np.arange(0, 1e-9, 1e-12)
    responses = {}
    for kind in driver_pulse.EDGE_KINDS:
        rising = kind.startswith("rise")
        delay = rise_delay if rising else fall_delay
        responses[kind] = (time, ramp(time, delay - width / 2, width, step if rising else -step))
    pulse_time = np.arange(0, driver_pulse.UI + 1e-9, 1e-12)
    pulse = (ramp(pulse_time, rise_delay - width / 2, width, step)
             - ramp(pulse_time, driver_pulse.UI + fall_delay - width / 2, width, step))
    return responses, {"width_de": (pulse_time, pulse), "width_do": (pulse_time, pulse)}, step


def test_timing_figures_known_answer():
    found = {tap: synthetic_tap(480e-12, 480e-12) for tap in driver_pulse.TAPS}
    found[2] = synthetic_tap(470e-12, 500e-12)
    slot, _, errors, widths = driver_pulse.timing_figures(found)
    assert slot == pytest.approx(481e-12)
    assert driver_pulse.worst(errors.values()) == pytest.approx(19e-12)
    assert widths[(2, "width_de")] == pytest.approx(430e-12)
    assert widths[(0, "width_do")] == pytest.approx(400e-12)


def test_main_load_skew_both_orders():
    late = {8: synthetic_tap(470e-12, 480e-12), 84: synthetic_tap(490e-12, 484e-12)}
    assert driver_pulse.main_load_skew(late)[0] == pytest.approx(20e-12)
    early = {8: late[84], 84: late[8]}
    assert driver_pulse.main_load_skew(early)[0] == pytest.approx(-20e-12)


def test_pulses_are_rise_plus_delayed_fall(monkeypatch):
    time = np.arange(0, driver_pulse.SPAN, 1e-12)
    rise = ramp(time, 450e-12, 60e-12, 0.015)
    fall = -ramp(time, 470e-12, 60e-12, 0.015)
    monkeypatch.setattr(driver_pulse, "tap_edges",
                        lambda folder, codes, trim: {tap: {"rise": (time, rise), "fall": (time, fall)}
                                                     for tap in driver_pulse.TAPS})
    pulses = driver_pulse.tap_pulses("unused", LONG, {"zpu": 26, "zpd": 24})
    grid, pulse = pulses[2]
    assert np.array_equal(grid, time)
    assert driver_pulse.pulse_width(grid, pulse, 0.015) == pytest.approx(420e-12)
    assert pulse[-1] == pytest.approx(0.0)


# TRANSISTORS
def test_main_step_settles_to_divider(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    # The trim that tx_zcal finds at tt in the zcal bench
    trim = {"zpu": 25, "zpd": 24}
    responses, _, step = driver_pulse.simulate(tmp_path, 2, driver_pulse.main_only(84), trim, "model")
    assert step == pytest.approx(driver_pulse.divider_per_unit(spice.corner()["vdd"]), rel=0.05)
    assert 300e-12 < driver_pulse.edge_delay(*responses["rise_de"], True) < 700e-12
    assert driver_pulse.settled(responses["fall_do"][1]) == pytest.approx(-step, rel=0.02)


# RETURN LOSS AND DE-EMPHASIS
def test_divider_known_answer():
    assert driver_pulse.divider_per_unit(1.2) == pytest.approx(1.2 / 84)
    assert driver_pulse.divider_per_unit(1.2, 150.0) == pytest.approx(1.2 / 84 / 2)


def test_worst_return_loss_both_orders():
    frequency = np.array([10e6, 100e6, 1e9, 1.25e9])
    rising = np.array([0.01, 0.02, 0.1, 0.2])
    assert driver_pulse.worst_return_loss_db(frequency, rising, 0 * rising) == pytest.approx(20 * np.log10(0.2))
    falling = rising[::-1]
    assert driver_pulse.worst_return_loss_db(frequency, 0 * falling, falling) == pytest.approx(20 * np.log10(0.2))


def test_return_loss_band_not_covered_raises():
    frequency = np.array([10e6, 100e6, 1e9])
    with pytest.raises(spice.SimulationError):
        driver_pulse.worst_return_loss_db(frequency, np.ones(3), np.zeros(3))


def test_deemphasis_known_answer():
    post = np.arange(32)
    held = 1 - 2 * post / 84
    decibels = driver_pulse.deemphasis_db(np.ones(32), held)
    assert decibels[21] == pytest.approx(20 * np.log10(2))
    figures = driver_pulse.deemphasis_figures(decibels)
    assert figures["deemph_min_db"] == pytest.approx(0.0)
    assert figures["deemph_max_db"] == pytest.approx(-20 * np.log10(1 - 62 / 84))
    assert figures["deemph_step_db"] == pytest.approx(decibels[28] - decibels[27])


def test_deemphasis_step_both_orders():
    assert driver_pulse.deemphasis_figures([0.0, 2.0, 2.5, 9.5, 20.0])["deemph_step_db"] == pytest.approx(7.0)
    assert driver_pulse.deemphasis_figures([0.0, 0.5, 3.0, 3.5, 9.5])["deemph_step_db"] == pytest.approx(6.0)


def test_deemphasis_bad_levels_raise():
    with pytest.raises(ValueError):
        driver_pulse.deemphasis_db(np.ones(3), np.ones(4))
    with pytest.raises(ValueError):
        driver_pulse.deemphasis_db(np.ones(3), np.array([1.0, -0.1, 1.0]))


@pytest.mark.parametrize("jobs, wanted", [("1", 1), ("2", 2), ("9", 5), (None, 5)])
def test_tap_runs_at_once_follow_tap_jobs(monkeypatch, tmp_path, jobs, wanted):
    import concurrent.futures

    seen = []

    class Recorder(concurrent.futures.ThreadPoolExecutor):
        def __init__(self, max_workers=None):
            seen.append(max_workers)
            super().__init__(max_workers=max_workers)

    monkeypatch.setattr(concurrent.futures, "ThreadPoolExecutor", Recorder)
    monkeypatch.setattr(driver_pulse, "simulate", lambda folder, tap, applied, trim, kind: tap)
    if jobs is None:
        monkeypatch.delenv("TAP_JOBS", raising=False)
    else:
        monkeypatch.setenv("TAP_JOBS", jobs)
    assert driver_pulse.run_taps(tmp_path, {}, {}, "model") == {tap: tap for tap in driver_pulse.TAPS}
    assert seen == [wanted]


@pytest.mark.parametrize("jobs", ["0", "two", "-1"])
def test_tap_jobs_refuse_a_garbled_value(monkeypatch, tmp_path, jobs):
    monkeypatch.setenv("TAP_JOBS", jobs)
    with pytest.raises(SystemExit):
        driver_pulse.run_taps(tmp_path, {}, {}, "model")
