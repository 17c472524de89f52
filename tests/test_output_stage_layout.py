import os
import re
import subprocess
from pathlib import Path

import pytest

from tests.test_layouts import TECH, assert_ports_on_metal, top_labels

ROOT = Path(__file__).resolve().parents[1]
WEIGHTS = (1, 2, 4, 8, 16)
UNIT_PORTS = {"gp", "gn", "oe", "oeb", "padp", "padn", "vdd", "vss"} | {f"cpu{k}" for k in range(6)} \
    | {f"zpd{k}" for k in range(6)}


def unit_table():
    """UNITS from the UNIT CELLS region of the drawing script, without klayout."""
    text = (ROOT / "layout" / "output_stage.py").read_text()
    start = text.index("# UNIT CELLS")
    namespace = {}
    exec(text[start:text.index("# ------", start)], namespace)
    return namespace["UNITS"]


def schematic_sizes(text):
    """{device: (total width, fingers, length)} of the MOS and {device: (width, length)} of the rppd, in nm."""
    sizes = {}
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0].startswith("x"):
            continue
        values = dict(re.fullmatch(r"(\w+)=([\d.]+)u?", field).groups() for field in fields if "=" in field)
        nanometres = {key: round(float(value) * 1000) for key, value in values.items() if key in ("w", "l")}
        if "rppd" in fields:
            sizes[fields[0]] = (nanometres["w"], nanometres["l"])
        else:
            sizes[fields[0]] = (nanometres["w"], int(values.get("ng", 1)), nanometres["l"])
    return sizes


def mismatches(table, sizes):
    """Devices whose drawn size is not the schematic's (width within 1 %, fingers and length exact)."""
    found = list(set(table) ^ set(sizes))
    for name in set(table) & set(sizes):
        drawn, wanted = table[name], sizes[name]
        if len(drawn) == 3:
            drawn = (drawn[0] * drawn[1],) + drawn[1:]
        if abs(drawn[0] - wanted[0]) > 0.01 * wanted[0] or drawn[1:] != wanted[1:]:
            found.append(name)
    return sorted(found)


@pytest.mark.parametrize("weight", WEIGHTS)
def test_size_table_is_the_schematic(weight):
    sizes = schematic_sizes((ROOT / "circuits" / f"sst_unit{weight}.spice").read_text())
    assert len(sizes) == 56
    assert mismatches(unit_table()[weight], sizes) == []


def test_size_check_sees_a_changed_or_missing_device():
    sizes = schematic_sizes((ROOT / "circuits" / "sst_unit4.spice").read_text())
    table = dict(unit_table()[4])
    table["xnc0"] = (500, 1, 9600)
    table["xppb"] = (980, 2, 130)
    del table["xrn5"]
    assert mismatches(table, sizes) == ["xnc0", "xppb", "xrn5"]


@pytest.mark.parametrize("weight", WEIGHTS)
def test_unit_builds_with_every_port_on_metal(tmp_path, weight):
    environment = dict(os.environ, KLAYOUT_PATH=TECH, OUTPUT_STAGE_GDS_DIR=str(tmp_path))
    result = subprocess.run(["klayout", "-zz", "-n", "sg13g2", "-rd", f"cell=sst_unit{weight}", "-r",
                             "layout/output_stage.py"], env=environment, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    name, labels = top_labels(tmp_path / f"sst_unit{weight}.gds")
    assert name == f"sst_unit{weight}"
    assert_ports_on_metal(labels, UNIT_PORTS)
