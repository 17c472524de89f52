import numpy as np
import pytest

from benches import impedance, spice


def test_pull_up_known_levels():
    assert impedance.pull_up_ohm(0.9, 1.2) == pytest.approx(50.0)
    assert impedance.pull_up_ohm(0.8, 1.2) == pytest.approx(100.0)


def test_pull_down_known_levels():
    assert impedance.pull_down_ohm(0.3, 1.2) == pytest.approx(50.0)
    assert impedance.pull_down_ohm(0.4, 1.2) == pytest.approx(100.0)


def test_swapped_direction_raises():
    with pytest.raises(ValueError):
        impedance.pull_up_ohm(0.3, 1.2)
    with pytest.raises(ValueError):
        impedance.pull_down_ohm(np.array([0.3, 0.9]), 1.2)


def test_closest_code_both_orders():
    assert impedance.closest_code([70.0, 55.0, 49.0, 45.0]) == 2
    assert impedance.closest_code([45.0, 49.0, 55.0, 70.0]) == 1


def test_largest_step_both_orders():
    assert impedance.largest_step_pct([100.0, 98.0, 97.0]) == pytest.approx(2.0)
    assert impedance.largest_step_pct([97.0, 98.0, 100.0]) == pytest.approx(200 / 98)


def test_bad_impedance_raises():
    with pytest.raises(ValueError):
        impedance.closest_code([])
    with pytest.raises(ValueError):
        impedance.largest_step_pct([50.0, np.nan])


def test_missing_sweep_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        impedance.parse(tmp_path, 1.2)


def test_short_sweep_raises(tmp_path):
    for high in (1, 0):
        rows = np.column_stack([np.arange(10), np.full(10, 0.9), np.arange(10), np.full(10, 0.3)])
        np.savetxt(tmp_path / f"pads_{high}.txt", rows)
    with pytest.raises(spice.SimulationError):
        impedance.parse(tmp_path, 1.2)


def test_parse_assigns_legs(tmp_path):
    # Intermediate points sit at vdd/2, which no impedance can be read from, so reading one raises.
    points = impedance.sweep_points()
    index = np.arange(len(points))
    code = np.array([point[1] is not None for point in points])

    def rows(first, second):
        return np.column_stack([index, np.where(code, first, 0.6), index, np.where(code, second, 0.6)])

    np.savetxt(tmp_path / "pads_1.txt", rows(0.9, 0.4))
    np.savetxt(tmp_path / "pads_0.txt", rows(0.3, 0.8))
    result = impedance.parse(tmp_path, 1.2)
    codes = np.arange(impedance.CODES)
    assert result["z_pu_txp"] == pytest.approx(np.full(codes.size, 50.0))
    assert result["z_pd_txn"] == pytest.approx(np.full(codes.size, 100.0))
    assert result["z_pd_txp"] == pytest.approx(np.full(codes.size, 50.0))
    assert result["z_pu_txn"] == pytest.approx(np.full(codes.size, 100.0))


def test_sweep_points_hold_every_code_once():
    points = impedance.sweep_points()
    assert [code for _, code in points if code is not None] == list(range(impedance.CODES))
    for (before, previous), (after, code) in zip(points, points[1:]):
        if None not in (previous, code) and any(new > old for old, new in zip(before[1:], after[1:])):
            pytest.fail(f"code {code} sets a bit above bit 0 without a stop on the way")
