import numpy as np
import pytest

from model import budget, edges, eye_model
from tests.signals import STEP, triangles

UI = 400e-12


def ramp(start, width, amplitude=1.0, length=3e-9):
    time = np.arange(0.0, length, STEP)
    return time, amplitude * np.clip((time - start) / width, 0, 1)


def tap_edges(rise_start=(100e-12,) * 5, fall_start=(100e-12,) * 5, width=50e-12, amplitude=1.0):
    found = {}
    for tap in range(5):
        time, rise = ramp(rise_start[tap], width, amplitude)
        _, fall = ramp(fall_start[tap], width, amplitude)
        found[tap] = {"rise": (time, rise), "fall": (time, -fall)}
    return found


# PAD TIMING

def test_crossing_of_each_edge():
    time, rise = ramp(100e-12, 50e-12)
    assert budget.crossing(time, rise, 0.5) == pytest.approx(125e-12)
    assert budget.crossing(time, -rise, -0.5) == pytest.approx(125e-12)
    with pytest.raises(ValueError):
        budget.crossing(time, -rise, 0.5)


@pytest.mark.parametrize("late", [1, 3])
def test_duty_and_tap_timing_by_hand(late):
    falls = [100e-12] * 5
    falls[late] = 130e-12
    delays = budget.edge_delays(tap_edges(fall_start=falls))
    assert delays[late] == pytest.approx([125e-12, 155e-12])
    assert budget.duty(delays) == pytest.approx(30e-12)
    assert budget.tap_timing(delays) == pytest.approx(7.5e-12)


@pytest.mark.parametrize("order", [(140e-12, 100e-12), (100e-12, 140e-12)])
def test_duty_is_the_size_of_the_difference(order):
    rises = [100e-12] * 5
    falls = [100e-12] * 5
    rises[0], falls[0] = order
    assert budget.duty(budget.edge_delays(tap_edges(rises, falls))) == pytest.approx(40e-12)


def test_swapped_pad_edge_raises():
    swapped = tap_edges()
    swapped[2] = {"rise": swapped[2]["fall"], "fall": swapped[2]["rise"]}
    with pytest.raises(ValueError):
        budget.edge_delays(swapped)


# CROSSTALK

def test_crosstalk_cost_by_hand():
    time, pulse = triangles([0.02, -0.01, 0.005], [500e-12, 900e-12, 1300e-12])
    cost = budget.crosstalk_cost(time, pulse)
    assert cost.size == 400
    assert cost[100] == pytest.approx(0.035)
    assert cost.max() == pytest.approx(0.035)
    assert budget.cost_at(time, cost, 700e-12, 200e-12) == pytest.approx(0.035)
    assert budget.cost_at(time, cost, 900e-12, 200e-12) == pytest.approx(0.0)


@pytest.mark.parametrize("heights", [(0.02, 0.01), (0.01, 0.02)])
def test_worst_aggressor_each_order(monkeypatch, heights):
    # Each aggressor is taken at its own worst phase, whichever is the larger.
    shapes = {aggressor: triangles([height], [600e-12 + 100e-12 * aggressor])[1]
              for aggressor, height in zip((1, 2), heights)}
    monkeypatch.setattr(budget, "aggressor_pulse", lambda name, aggressor, time, vdd: shapes[aggressor])
    found = budget.budget("long", tap_edges(), tap_edges(amplitude=0.01), {"pre2": [0, False], "pre1": [0, False],
                          "post1": [0, False], "post2": [0, False], "main": 84}, 1.2)
    assert found["fext1_worst_mvppd"] == pytest.approx(1e3 * heights[0])
    assert found["fext2_worst_mvppd"] == pytest.approx(1e3 * heights[1])
    assert found["cursor_less_isi_mvppd"] == pytest.approx(840.0)
    assert found["eye_mvppd"] == pytest.approx(840.0 - 30.0)


def test_bench_phase_of_the_aggressors():
    # The aggressor edge is centred one UI after the victim's pre2 edge, on main's bit grid.
    assert budget.BENCH_DELAY + budget.AGGRESSOR_EDGE / 2 == pytest.approx(UI)


# VICTIM EYE

def test_eye_of_an_ideal_channel():
    instants, heights, centre = budget.eye_scan(tap_edges(amplitude=0.01), [0, 0, 84, 0, 0])
    assert heights.max() == pytest.approx(0.84)
    assert centre == pytest.approx(0.42)
    # Every crossing is at the middle of the edge, so the worst-case eye is a whole UI wide.
    width, _ = budget.open_width(instants, heights)
    assert width == pytest.approx(UI, abs=1e-15)


def test_eye_matches_peak_distortion_of_symmetric_edges():
    time = np.arange(0.0, 4e-9, STEP)
    rise = 0.01 * np.where(time > 100e-12, 1 - np.exp(-(time - 100e-12) / 150e-12), 0.0)
    symmetric = {tap: {"rise": (time, rise), "fall": (time, -rise)} for tap in range(5)}
    weights = [3, -11, 49, 0, -21]
    _, heights, _ = budget.eye_scan(symmetric, weights)
    pulses = [edges.pulses(symmetric)[tap] for tap in range(5)]
    height, _ = eye_model.code_eye(pulses, weights, phases=400)
    assert heights.max() == pytest.approx(height, rel=1e-9)


def test_open_width_by_hand():
    instants = np.arange(-200, 201) * 1e-12
    heights = 0.1 - np.abs(instants) / 1e-9
    width, bounds = budget.open_width(instants, heights)
    assert width == pytest.approx(200e-12)
    assert bounds == pytest.approx((-100e-12, 100e-12))
    assert budget.open_width(instants, heights - 0.2) == (0.0, None)
    with pytest.raises(ValueError):
        budget.open_width(instants, heights + 0.2)


# EDGE SPREAD

def test_edge_spread_of_an_ideal_channel_is_zero():
    far = tap_edges(amplitude=0.01)
    assert budget.edge_spread(far, [0, 0, 84, 0, 0], 2 * UI - 25e-12) == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("shift", [30e-12, -30e-12])
def test_edge_spread_of_duty_error(shift):
    # Main's fall is late or early by 30 ps: the rising and falling crossings part by that much.
    falls = [100e-12] * 5
    falls[2] += shift
    far = tap_edges(fall_start=falls, amplitude=0.01)
    assert budget.edge_spread(far, [0, 0, 84, 0, 0], 2 * UI - 25e-12) == pytest.approx(30e-12, abs=1e-15)


def test_edge_spread_of_a_closed_eye_is_a_ui():
    time = np.arange(0.0, 4e-9, STEP)
    rise = 0.01 * np.where(time > 100e-12, 1 - np.exp(-(time - 100e-12) / 600e-12), 0.0)
    slow = {tap: {"rise": (time, rise), "fall": (time, -rise)} for tap in range(5)}
    assert budget.edge_spread(slow, [0, 0, 84, 0, 0], 1.6e-9) == UI


# STRETCH FIGURES

def test_random_jitter_width():
    # 2 Q(1e-12) sigma, sigma the root sum of squares of 1 ps TX and 1 ps clock
    assert budget.rj_width() == pytest.approx(2 * 7.034 * 2 ** 0.5 * 1e-12, rel=1e-3)


def test_timing_margin_of_an_ideal_channel(monkeypatch):
    monkeypatch.setattr(budget, "aggressor_pulse", lambda name, aggressor, time, vdd: np.zeros(time.size))
    code = {"pre2": [0, False], "pre1": [0, False], "post1": [0, False], "post2": [0, False], "main": 84}
    found = budget.stretch("long", tap_edges(amplitude=0.01), code, 1.2)
    assert found["timing_margin_ui"] == pytest.approx((UI - budget.rj_width()) / UI, abs=1e-9)
    assert found["edge_jitter_ui"] == pytest.approx(0.0, abs=1e-12)


def test_bathtub_is_low_inside_and_high_outside():
    instants = np.arange(-200, 201) * 1e-12
    heights = 0.1 - np.abs(instants) / 1e-9
    rate = budget.bathtub(instants, heights)
    assert rate[200] < 1e-30 * 1.01
    assert rate[0] >= 0.5
    assert rate[100] == pytest.approx(0.5, rel=1e-6)
