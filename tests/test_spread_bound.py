import numpy as np
import pytest

from model import budget, fir, spread_bound
from tests.signals import STEP

UI = fir.UI
SMALL = dict(iterations=12, population=4)


def ramp(start, width=50e-12, length=3e-9):
    time = np.arange(0.0, length, STEP)
    return time, np.clip((time - start) / width, 0, 1)


def far_edges(post=0.0, amplitude=0.01):
    """Every tap alike: a 50 ps ramp a unit with post times as much again one UI later."""
    time, first = ramp(100e-12)
    _, second = ramp(100e-12 + UI)
    rise = amplitude * (first + post * second) / (1 + post)
    return {tap: {"rise": (time, rise), "fall": (time, -rise)} for tap in range(5)}


# WEIGHTS

def test_free_weights_sum_to_84_units_with_their_signs():
    weights = spread_bound.weights_of([0.1, -0.3, 0.5, -0.2, 0.4], "free")
    assert np.abs(weights).sum() == pytest.approx(84)
    assert weights == pytest.approx(84 * np.array([0.1, -0.3, 0.5, -0.2, 0.4]) / 1.5)


def test_range_weights_leave_main_the_rest():
    weights = spread_bound.weights_of([-15, 15, -15, -31], "ranges")
    assert weights == pytest.approx([-15, 15, 8, -15, -31])


@pytest.mark.parametrize("point, space", [([0.1, 0.2, 0.0, 0.3, 0.1], "free"), ([0, 0, 0, 0, 0], "free"),
                                          ([-15, 15, -15, -40], "ranges")])
def test_main_not_positive_gives_no_weights(point, space):
    assert spread_bound.weights_of(point, space) is None


@pytest.mark.parametrize("space", spread_bound.SPACES)
def test_a_start_comes_back_as_its_weights(space):
    weights = np.array([-2, -6, 53, -15, -8.0])
    point = spread_bound.start_point(weights, space)
    assert spread_bound.weights_of(point, space) == pytest.approx(weights)
    for value, (low, high) in zip(point, spread_bound.bounds(space)):
        assert low <= value <= high


@pytest.mark.parametrize("point, space", [([0.1, 0.2, 0.3], "free"), ([1, 2, np.nan, 3], "ranges"),
                                          ([1, 2, 3, 4], "other")])
def test_garbled_point_fails(point, space):
    with pytest.raises(ValueError):
        spread_bound.weights_of(point, space)


def test_start_outside_the_ranges_fails():
    with pytest.raises(ValueError):
        spread_bound.start_point([-16, 0, 60, 0, -8], "ranges")


# OBJECTIVE

def test_objective_of_an_open_eye_is_its_spread_at_the_best_instant():
    far = far_edges(post=0.3)
    weights = np.array([0, -10, 64, -10, 0.0])
    instants, heights, _ = budget.eye_scan(far, weights, UI, UI / 2)
    best = int(np.argmax(heights))
    expected = budget.edge_spread(far, weights, instants[best], UI, UI / 2) / UI
    assert expected > 0.01
    point = spread_bound.start_point(weights, "free")
    assert spread_bound.objective(far, 0.1, point) == pytest.approx(expected)
    assert spread_bound.objective(far, 0.1, spread_bound.start_point(weights, "ranges"), "ranges") == \
        pytest.approx(expected)


@pytest.mark.parametrize("floors", [(0.9, 1.2), (1.2, 0.9)])
def test_objective_grows_with_the_shortfall_in_either_order(floors):
    far = far_edges()
    point = spread_bound.start_point([0, 0, 84, 0, 0.0], "free")
    found = {floor: spread_bound.objective(far, floor, point) for floor in floors}
    assert found[0.9] == pytest.approx(2 + 0.9 - 0.84)
    assert found[1.2] == pytest.approx(2 + 1.2 - 0.84)


def test_a_closed_eye_never_counts_as_met():
    # Pre1 and post2 against main and post1 close the eye of these edges (-40 mVppd).
    point = spread_bound.start_point([0, -30, 30, 10, -14.0], "free")
    assert spread_bound.objective(far_edges(), 0.0, point) > 1


@pytest.mark.parametrize("floor", [-0.01, float("nan"), True, "0.1"])
def test_garbled_floor_fails(floor):
    with pytest.raises(ValueError):
        spread_bound.search(far_edges(), floor, 0.0, **SMALL)


# SEARCH

@pytest.mark.parametrize("space", spread_bound.SPACES)
def test_search_finds_main_alone_on_an_ideal_channel(space):
    # One tap alone spreads no edge, and every other set spreads them by its later taps.
    found = spread_bound.search(far_edges(), 0.5, 0.0, space, **SMALL)
    assert found["met"]
    assert found["figures"]["edge_spread_ui"] < 0.01
    assert found["figures"]["cursor_less_isi_mvppd"] >= 500


def test_search_keeps_a_better_starting_set():
    # Main alone leaves 0.019 UI of spread on these edges, and this set 0.006 UI.
    far = far_edges(post=0.3)
    start = np.array([0, 0, 70, 0, -14.0])
    instants, heights, _ = budget.eye_scan(far, start, UI, UI / 2)
    spread = budget.edge_spread(far, start, instants[int(np.argmax(heights))], UI, UI / 2) / UI
    found = spread_bound.search(far, 0.1, 0.0, "ranges", [start], iterations=1, population=3)
    assert found["met"]
    assert found["figures"]["edge_spread_ui"] <= spread + 1e-12


def test_search_repeats_with_its_seed():
    first = spread_bound.search(far_edges(post=0.3), 0.3, 0.0, "free", **SMALL)
    second = spread_bound.search(far_edges(post=0.3), 0.3, 0.0, "free", **SMALL)
    assert np.array_equal(first["weights"], second["weights"])


def test_a_floor_no_set_meets_is_no_bound():
    # 84 units of 10 mV each leave at most 840 mVppd.
    found = spread_bound.search(far_edges(), 1.0, 0.0, "ranges", **SMALL)
    assert not found["met"]
    assert "no set meets the floor" in spread_bound.rst_table([found])


@pytest.mark.parametrize("count", [0, 2.5, True])
def test_garbled_counts_fail(count):
    with pytest.raises(ValueError):
        spread_bound.search(far_edges(), 0.1, 0.0, iterations=count)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        spread_bound.main([str(tmp_path / "absent")])
