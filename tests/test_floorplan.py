import re

import pytest

from layout import floorplan


def sizes(unit_height=10.0, select_height=4.0):
    cells = {}
    for weight in (1, 2, 4, 8, 16):
        cells[f"sst_unit{weight}"] = (20.0 + weight, unit_height)
        cells[f"seg_select{weight}"] = (5.0, select_height)
    return cells


def test_column_stacks_eighteen_rows():
    rows, width, height = floorplan.column(sizes())
    assert len(rows) == 18
    assert height == pytest.approx(18 * 10.0 + 17 * floorplan.ROW_GAP)
    assert width == pytest.approx(5.0 + floorplan.SELECT_GAP + 36.0)


def test_taller_select_sets_the_row():
    _, _, low = floorplan.column(sizes(10.0, 4.0))
    _, _, high = floorplan.column(sizes(4.0, 10.0))
    assert low == pytest.approx(high)


def test_lengths_follow_the_row_order():
    pitch = 10.0 + floorplan.ROW_GAP
    lengths = floorplan.wire_lengths(sizes())
    assert lengths["pre2"] == pytest.approx(3 * pitch + 5.0)
    assert lengths["pre1"] == pytest.approx(7 * pitch + 5.0)
    assert lengths["post2"] == pytest.approx(17 * pitch + 5.0)
    assert lengths["main"] == lengths["post2"]
    assert lengths["pad"] == pytest.approx(18 * 10.0 + 17 * floorplan.ROW_GAP + floorplan.PAD_RUN)
    loads = floorplan.wire_loads(sizes())
    assert loads["pad"] == pytest.approx(lengths["pad"] * floorplan.WIRE_FF_PER_UM)


def test_missing_or_empty_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        floorplan.cell_size("sst_unit1", tmp_path)
    (tmp_path / "sst_unit1.gds").write_bytes(b"not a layout")
    with pytest.raises(Exception):
        floorplan.cell_size("sst_unit1", tmp_path)


def test_driver_carries_the_floorplan_loads():
    # The estimated loads in sst_driver are typed in from this floorplan of the drawn leaves.
    loads = floorplan.wire_loads(floorplan.leaf_sizes())
    text = (floorplan.ROOT / "circuits" / "levels" / "sst_driver.spice").read_text()
    written = re.findall(r"^xw(pad|pre2|pre1|main|post1|post2|gate)_\w+ \S+ vss cparasitic c=([\d.]+)f", text, re.M)
    counts = {"pad": 2, "pre2": 2, "pre1": 2, "main": 2, "post1": 2, "post2": 2, "gate": 36}
    for name, count in counts.items():
        values = [float(value) for group, value in written if group == name]
        assert len(values) == count, f"sst_driver has {len(values)} estimated loads for {name}, not {count}"
        assert all(value == pytest.approx(loads[name], abs=0.6) for value in values), name
