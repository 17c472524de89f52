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
    codes = np.arange(impedance.CODES)
    high = np.column_stack([codes, np.full(codes.size, 0.9), codes, np.full(codes.size, 0.4)])
    low = np.column_stack([codes, np.full(codes.size, 0.3), codes, np.full(codes.size, 0.8)])
    np.savetxt(tmp_path / "pads_1.txt", high)
    np.savetxt(tmp_path / "pads_0.txt", low)
    result = impedance.parse(tmp_path, 1.2)
    assert result["z_pu_txp"] == pytest.approx(np.full(codes.size, 50.0))
    assert result["z_pd_txn"] == pytest.approx(np.full(codes.size, 100.0))
    assert result["z_pd_txp"] == pytest.approx(np.full(codes.size, 50.0))
    assert result["z_pu_txn"] == pytest.approx(np.full(codes.size, 100.0))
