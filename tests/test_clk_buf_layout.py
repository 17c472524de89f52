import os
import subprocess

import klayout.db as db

PORTS = {"in", "out", "outb", "vdd", "vss"}
METAL_TEXT = {(8, 25), (10, 25), (30, 25)}


def test_layout_builds_with_every_port_on_metal(tmp_path):
    gds = tmp_path / "clk_buf.gds"
    tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    environment = dict(os.environ, KLAYOUT_PATH=tech, CLK_BUF_GDS=str(gds))
    subprocess.run(["klayout", "-zz", "-n", "sg13g2", "-r", "layout/clk_buf.py"], env=environment,
                   check=True, capture_output=True)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert top.name == "clk_buf"
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text.string, set()).add((info.layer, info.datatype))
    assert set(labels) == PORTS
    for name, layers in labels.items():
        assert layers <= METAL_TEXT, name
