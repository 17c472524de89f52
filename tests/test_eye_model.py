import itertools

import numpy as np
import pytest

from model import eye_model
from tests.signals import STEP, triangles

UI = 400e-12


def rect(amplitude=1.0, length=3e-9):
    time = np.arange(0.0, length, STEP)
    return time, np.where(time < UI, amplitude, 0.0)


# SUPERPOSITION

def test_single_one_returns_the_pulse():
    time, volts = triangles([1.0, 0.3, -0.1], [500e-12, 900e-12, 1300e-12])
    out_time, out_volts = eye_model.superpose(time, volts, [1])
    assert np.array_equal(out_volts[:volts.size], volts)
    assert np.allclose(out_time[:time.size], time)
    assert not np.any(out_volts[volts.size:])


def test_bits_add_pulses_one_ui_apart():
    time, volts = triangles([1.0], [500e-12])
    out_time, out_volts = eye_model.superpose(time, volts, [1, 0, 1], delay=100e-12)
    value = lambda instant: np.interp(instant, out_time, out_volts)
    assert value(600e-12) == pytest.approx(1.0)
    assert value(1000e-12) == pytest.approx(0.0)
    assert value(1400e-12) == pytest.approx(1.0)


def test_centred_nrz_levels_and_main_delay():
    # Main alone at 84 units of a 1/84 V rect gives +-0.5 V, bit 0 after one UI of tap delay.
    pulse = rect(1 / 84)
    time, volts = eye_model.far_end_waveform([pulse] * 5, [0, 0, 84, 0, 0], [1, 0, 0, 1])
    value = lambda instant: float(np.interp(instant, time, volts))
    assert value(UI + 200e-12) == pytest.approx(0.5)
    assert value(2 * UI + 200e-12) == pytest.approx(-0.5)
    assert value(4 * UI + 200e-12) == pytest.approx(0.5)
    assert value(200e-12) == pytest.approx(-0.5)


def test_negative_tap_and_tap_spacing():
    # pre2 at -20 units comes one UI ahead of main, so a lone one dips before its cursor.
    pulse = rect(1.0)
    time, volts = eye_model.far_end_waveform([pulse] * 5, [-20, 0, 64, 0, 0], [1], centre=False)
    value = lambda instant: float(np.interp(instant, time, volts))
    assert value(200e-12) == pytest.approx(-20)
    assert value(UI + 200e-12) == pytest.approx(64)


def test_crosstalk_adds_at_its_delay():
    # The aggressor pattern is centred too, which moves it by half its settled level (0.005 V).
    victim = rect(1 / 84)
    aggressor = triangles([0.02], [200e-12])
    time, volts = eye_model.far_end_waveform([victim] * 5, [0, 0, 84, 0, 0], [0, 0, 0, 0],
                                             crosstalk=[(*aggressor, [0, 1], 300e-12)])
    value = lambda instant: float(np.interp(instant, time, volts))
    assert value(300e-12 + UI + 200e-12) == pytest.approx(-0.5 + 0.02 - 0.0025)
    assert value(300e-12 + 200e-12) == pytest.approx(-0.5 - 0.0025)


def test_settled_level_of_a_long_pulse():
    time, volts = triangles([0.5, 0.5], [500e-12, 900e-12])
    assert eye_model.settled_level(time, volts) == pytest.approx(1.0 * 100e-12 / UI, rel=1e-3)


# PEAK DISTORTION

@pytest.mark.parametrize("isi", [(0.1, -0.2), (-0.2, 0.1)])
def test_peak_distortion_by_hand(isi):
    time, volts = triangles([1.0, *isi], [1200e-12, 1600e-12, 2000e-12])
    height, instant = eye_model.peak_distortion(time, volts)
    assert height == pytest.approx(0.7)
    assert instant == pytest.approx(1200e-12)


def test_peak_distortion_with_crosstalk():
    time, volts = triangles([1.0, 0.1], [1200e-12, 1600e-12])
    other = triangles([0.05, -0.03], [400e-12, 800e-12])
    height, _ = eye_model.peak_distortion(time, volts, crosstalk=[(*other, 0.0)])
    assert height == pytest.approx(0.9 - 0.08)
    shifted, _ = eye_model.peak_distortion(time, volts, crosstalk=[(*other, 200e-12)])
    assert shifted == pytest.approx(0.9)


def test_peak_distortion_matches_every_pattern():
    time, volts = triangles([0.2, 1.0, -0.25, 0.15, -0.05], [800e-12, 1200e-12, 1600e-12, 2000e-12, 2400e-12])
    height, instant = eye_model.peak_distortion(time, volts)
    ones, zeros = [], []
    for pattern in itertools.product([0, 1], repeat=7):
        out_time, out_volts = eye_model.superpose(time, volts, pattern)
        sample = float(np.interp(instant + 3 * UI, out_time, out_volts))
        (ones if pattern[3] else zeros).append(sample)
    assert height == pytest.approx(min(ones) - max(zeros))
    assert height == pytest.approx(1.0 - 0.65)


@pytest.mark.parametrize("offset, side", [(30e-12, -1), (-30e-12, 1)])
def test_best_phase_moves_away_from_narrow_isi(offset, side):
    # Broad cursor, narrow post-cursor beside the peak's own UI: the best phase is the one
    # nearest the peak where the post-cursor sample has fallen to almost nothing.
    time = np.arange(0.0, 4e-9, STEP)
    volts = (np.clip(1 - np.abs(time - 1200e-12) / 300e-12, 0, None)
             + 0.5 * np.clip(1 - np.abs(time - 1600e-12 - offset) / 50e-12, 0, None))
    height, instant = eye_model.peak_distortion(time, volts)
    assert np.sign(instant - 1200e-12) == side
    assert height == pytest.approx(1 - 18.75 / 300 - 0.5 * 1.25 / 50)


def test_code_eye_of_main_alone():
    height, _ = eye_model.code_eye([rect(1.2 / 84)] * 5, [0, 0, 84, 0, 0])
    assert height == pytest.approx(1.2)


# BAD INPUT

@pytest.mark.parametrize("damage", ["missing", "nan", "uneven", "bits", "empty", "step"])
def test_garbled_input_raises(damage):
    time, volts = rect()
    bits = [1, 0, 1]
    if damage == "missing":
        volts = None
    elif damage == "nan":
        volts = volts.copy()
        volts[10] = np.nan
    elif damage == "uneven":
        time = time.copy()
        time[50:] += 0.4e-12
    elif damage == "bits":
        bits = [1, 2, 0]
    elif damage == "empty":
        bits = []
    else:
        time = np.arange(volts.size) * 3e-12
    with pytest.raises(ValueError):
        eye_model.superpose(time, volts, bits)


def test_unequal_taps_and_weights_raise():
    with pytest.raises(ValueError):
        eye_model.equalised_pulse([rect()] * 5, [0, 0, 84, 0])
    with pytest.raises(ValueError):
        eye_model.equalised_pulse([rect()] * 4 + [None], [0, 0, 84, 0, 0])
    with pytest.raises(ValueError):
        eye_model.peak_distortion(*rect(), crosstalk=[(None, None, 0.0)])
