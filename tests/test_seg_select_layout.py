import ast
import os
import re
import subprocess

import klayout.db as db
import pytest

WEIGHTS = (1, 2, 4, 8, 16)
PORTS = {"tap", "main", "tapn", "mainn", "sel", "selb", "gp", "gn", "vdd", "vss"}
TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")


def layout_tables():
    """SELECTS and SELECT_DEVICES read from the drawing script without running it."""
    tree = ast.parse(open("layout/output_stage.py").read())
    tables = {}
    for node in tree.body:
        if isinstance(node, ast.Assign) and isinstance(node.targets[0], ast.Name):
            if node.targets[0].id in ("SELECTS", "SELECT_DEVICES"):
                tables[node.targets[0].id] = ast.literal_eval(node.value)
    return tables["SELECTS"], tables["SELECT_DEVICES"]


def schematic_sizes(text):
    """{device: (ng, total width in nm)} of a select's transistors, failing on a line without ng."""
    sizes = {}
    for line in text.splitlines():
        if re.match(r"x\w+ .*sg13_lv_[np]mos", line):
            match = re.search(r"w=([\d.]+)u l=0\.13u ng=(\d+)", line)
            assert match, f"no w or ng: {line}"
            sizes[line.split()[0]] = (int(match.group(2)), round(float(match.group(1)) * 1000))
    return sizes


def drawn_sizes(weight):
    selects, devices = layout_tables()
    sizes = {}
    for column, names in devices.items():
        fingers, *widths = selects[weight][column]
        for name, width in zip(names, widths):
            sizes[name] = (fingers, fingers * width)
    return sizes


@pytest.mark.parametrize("weight", WEIGHTS)
def test_table_agrees_with_schematic(weight):
    text = open(f"circuits/seg_select{weight}.spice").read()
    assert schematic_sizes(text) == drawn_sizes(weight)
    assert "cparasitic" not in text


def test_table_keeps_the_data_skews():
    # The txp half's tap pmos is wider than the txn half's and its nmos narrower, at every weight.
    for weight in WEIGHTS:
        sizes = drawn_sizes(weight)
        assert sizes["xtpd"][1] > sizes["xtpdn"][1]
        assert sizes["xtnd"][1] < sizes["xtndn"][1]
        assert sizes["xmpd"][1] < sizes["xmpdn"][1]


def test_size_reader_refuses_a_device_without_fingers():
    with pytest.raises(AssertionError):
        schematic_sizes("xtpd tph tapn vdd vdd sg13_lv_pmos w=2.035u l=0.13u\n")


def test_seg_select1_ports_on_metal_and_edges(tmp_path):
    environment = dict(os.environ, KLAYOUT_PATH=TECH, OUTPUT_STAGE_GDS_DIR=str(tmp_path))
    subprocess.run(["klayout", "-zz", "-n", "sg13g2", "-rd", "cell=seg_select1", "-r", "layout/output_stage.py"],
                   env=environment, check=True, capture_output=True)
    layout = db.Layout()
    layout.read(str(tmp_path / "seg_select1.gds"))
    top = layout.top_cell()
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                assert (info.layer, info.datatype) in {(8, 25), (10, 25), (30, 25)}
                labels[shape.text.string] = shape.text.x
    assert set(labels) == PORTS
    width = top.bbox().width()
    assert all(labels[name] < width / 4 for name in ("tap", "main", "tapn", "mainn", "sel", "selb"))
    assert all(labels[name] > 3 * width / 4 for name in ("gp", "gn"))
