import pytest

from layout import floorplan


def sizes(unit_height=10.0, select_height=4.0):
    cells = {}
    for weight in (1, 2, 4, 8, 16):
        cells[f"sst_unit{weight}"] = (20.0 + weight, unit_height)
        cells[f"seg_select{weight}"] = (5.0, select_height)
    return cells


def test_columns_stack_nine_rows_each():
    rows, width, height = floorplan.columns(sizes())
    assert len(rows) == 18
    assert height == pytest.approx(9 * 10.0 + 8 * floorplan.ROW_GAP)
    # left column's widest row is weight 8, right column's weight 16
    assert width == pytest.approx(5.0 + floorplan.SELECT_GAP + 28.0 + floorplan.CHANNEL + 5.0 + floorplan.SELECT_GAP + 36.0)


def test_taller_select_sets_the_row():
    _, _, low = floorplan.columns(sizes(10.0, 4.0))
    _, _, high = floorplan.columns(sizes(4.0, 10.0))
    assert low == pytest.approx(high)


def test_lengths_follow_the_row_order():
    pitch = 10.0 + floorplan.ROW_GAP
    lengths = floorplan.wire_lengths(sizes())
    assert lengths["pre2"] == pytest.approx(3 * pitch + 5.0)
    assert lengths["pre1"] == pytest.approx(7 * pitch + 5.0)
    assert lengths["post1"] == pytest.approx(3 * pitch + 5.0)
    assert lengths["post2"] == pytest.approx(8 * pitch + 5.0)
    assert lengths["main"] == pytest.approx(2 * (8 * pitch + 5.0) + floorplan.CHANNEL)
    stubs = 18 * (5.0 + floorplan.SELECT_GAP)
    assert lengths["pad"] == pytest.approx(9 * 10.0 + 8 * floorplan.ROW_GAP + floorplan.PAD_RUN + stubs)
    loads = floorplan.wire_loads(sizes())
    assert loads["pad"] == pytest.approx(lengths["pad"] * floorplan.WIRE_FF_PER_UM)


def test_missing_or_empty_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        floorplan.cell_size("sst_unit1", tmp_path)
    (tmp_path / "sst_unit1.gds").write_bytes(b"not a layout")
    with pytest.raises(Exception):
        floorplan.cell_size("sst_unit1", tmp_path)
