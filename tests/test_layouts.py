import os
import subprocess

import klayout.db as db
import pytest

TAP_PORTS = {"de", "do", "ck", "ckb", "outp", "outn", "vdd", "vss"}
CLK_BUF_PORTS = {"in", "out", "outb", "vdd", "vss"}
METAL_TEXT = {(8, 25), (10, 25), (30, 25)}
TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")


def draw_tap(cell, folder):
    environment = dict(os.environ, KLAYOUT_PATH=TECH, TAP_GDS_DIR=str(folder))
    return subprocess.run(["klayout", "-zz", "-n", "sg13g2", "-rd", f"cell={cell}", "-r", "layout/tap.py"],
                          env=environment, capture_output=True, text=True)


def top_labels(gds):
    """Name of the top cell and {label: {(layer, datatype)}} of the texts drawn in it."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text.string, set()).add((info.layer, info.datatype))
    return top.name, labels


def assert_ports_on_metal(labels, ports):
    assert set(labels) == ports
    for name, layers in labels.items():
        assert layers <= METAL_TEXT, name


@pytest.mark.parametrize("cell", ["tap_main", "tap_side", "tap_post2"])
def test_tap_layout_builds_with_every_port_on_metal(tmp_path, cell):
    result = draw_tap(cell, tmp_path)
    assert result.returncode == 0, result.stderr
    name, labels = top_labels(tmp_path / f"{cell}.gds")
    assert name == cell
    assert_ports_on_metal(labels, TAP_PORTS)


def test_unknown_tap_cell_is_refused(tmp_path):
    result = draw_tap("tap_nothing", tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "tap_nothing.gds").exists()


def test_clk_buf_layout_builds_with_every_port_on_metal(tmp_path):
    gds = tmp_path / "clk_buf.gds"
    environment = dict(os.environ, KLAYOUT_PATH=TECH, CLK_BUF_GDS=str(gds))
    subprocess.run(["klayout", "-zz", "-n", "sg13g2", "-r", "layout/clk_buf.py"], env=environment,
                   check=True, capture_output=True)
    name, labels = top_labels(gds)
    assert name == "clk_buf"
    assert_ports_on_metal(labels, CLK_BUF_PORTS)


def test_missing_label_is_seen():
    with pytest.raises(AssertionError):
        assert_ports_on_metal({"in": {(8, 25)}, "out": {(30, 25)}}, CLK_BUF_PORTS)
    with pytest.raises(AssertionError):
        assert_ports_on_metal({name: {(8, 0)} for name in CLK_BUF_PORTS}, CLK_BUF_PORTS)
