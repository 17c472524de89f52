import numpy as np
import pytest

from benches import driver_pulse, spice


def write_wave(path, time, volts):
    np.savetxt(path, np.column_stack([time, volts]))


def test_response_removes_idle_and_scales(tmp_path):
    time = np.arange(0, driver_pulse.START + driver_pulse.SPAN + 10e-12, 2e-12)
    volts = np.where(time > driver_pulse.START + 100e-12, 0.1, -0.5)
    write_wave(tmp_path / "wave.txt", time, volts)
    grid, per_unit = driver_pulse.response(tmp_path / "wave.txt", 15)
    assert grid[1] - grid[0] == pytest.approx(1e-12)
    assert per_unit[0] == pytest.approx(0.0)
    assert per_unit[-1] == pytest.approx(0.6 / 15)


def test_missing_waveform_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        driver_pulse.response(tmp_path / "absent.txt", 15)


def test_short_waveform_raises(tmp_path):
    time = np.arange(0, driver_pulse.START + 200e-12, 2e-12)
    write_wave(tmp_path / "wave.txt", time, np.zeros(time.size))
    with pytest.raises(spice.SimulationError):
        driver_pulse.response(tmp_path / "wave.txt", 15)


def test_magnitudes_of_each_tap():
    assert not any(driver_pulse.magnitude_levels(2).values())
    post2 = driver_pulse.magnitude_levels(4)
    assert sum(post2.values()) == 5 and all(post2[f"post2_m{bit}"] for bit in range(5))
    assert sum(driver_pulse.magnitude_levels(0).values()) == 4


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


def test_step_settles_to_divider(tmp_path):
    width = 1.1e-9
    time, per_unit = driver_pulse.tap_pulse(tmp_path, 2, width=width)
    settled = per_unit[np.searchsorted(time, width)]
    assert settled == pytest.approx(driver_pulse.divider_per_unit(spice.corner()["vdd"]), rel=0.05)
