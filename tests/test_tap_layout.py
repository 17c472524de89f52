import os
import subprocess

import klayout.db as db
import pytest

PORTS = {"de", "do", "ck", "ckb", "outp", "outn", "vdd", "vss"}
METAL_TEXT = {(8, 25), (10, 25), (30, 25)}


def draw(cell, folder):
    tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    environment = dict(os.environ, KLAYOUT_PATH=tech, TAP_GDS_DIR=str(folder))
    return subprocess.run(["klayout", "-zz", "-n", "sg13g2", "-rd", f"cell={cell}", "-r", "layout/tap.py"],
                          env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("cell", ["tap_main", "tap_side", "tap_post2"])
def test_layout_builds_with_every_port_on_metal(tmp_path, cell):
    result = draw(cell, tmp_path)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(tmp_path / f"{cell}.gds"))
    top = layout.top_cell()
    assert top.name == cell
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text.string, set()).add((info.layer, info.datatype))
    assert set(labels) == PORTS
    for name, layers in labels.items():
        assert layers <= METAL_TEXT, name


def test_unknown_cell_is_refused(tmp_path):
    result = draw("tap_nothing", tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "tap_nothing.gds").exists()
