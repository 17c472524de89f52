import pytest

from benches import spice

EXTRACTED = """* tap_main, extracted by Magic
.global vdd
.subckt tap_main de do ck ckb outp outn vdd vss
X0 y de eh vdd sg13_lv_pmos w=4.8u l=0.13u
Cw0 outp 0 1.2e-14
.ends tap_main
"""
SCHEMATIC = """.subckt tap_main de do ck ckb outp outn vdd vss
xepd y de eh vdd sg13_lv_pmos w=4.8u l=0.13u
.ends
"""
OTHER = """* sign_swap, extracted by Magic
.subckt sign_swap d db s q vdd vss
.ends sign_swap
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_extracted_cell_is_found():
    assert spice.extracted_cells("* The cells of bench lane\n" + EXTRACTED + SCHEMATIC.replace("tap_main", "sign_swap")) == {"tap_main"}


def test_schematic_alone_is_not_extracted():
    assert spice.extracted_cells(SCHEMATIC) == set()


def test_comment_of_another_cell_does_not_count():
    mislabelled = OTHER.replace(".subckt sign_swap", ".subckt tap_main")
    assert spice.extracted_cells(mislabelled) == set()


def test_netlist_with_extracted_block_passes(tmp_path):
    path = write(tmp_path, "cells.spice", "* The cells of bench lane\n" + EXTRACTED + OTHER)
    assert spice.require_extracted(["tap_main"], path) == ["sign_swap", "tap_main"]


def test_netlist_with_schematic_block_fails(tmp_path):
    path = write(tmp_path, "cells.spice", "* The cells of bench lane\n" + OTHER + SCHEMATIC)
    with pytest.raises(spice.SimulationError, match="no extracted tap_main"):
        spice.require_extracted(["tap_main"], path)


def test_included_extraction_is_followed(tmp_path):
    write(tmp_path, "tap_main.spice", EXTRACTED)
    path = write(tmp_path, "cells.spice", '.include "tap_main.spice"\n' + SCHEMATIC.replace("tap_main", "sign_swap"))
    assert spice.require_extracted(["tap_main"], path) == ["tap_main"]


def test_missing_include_fails(tmp_path):
    path = write(tmp_path, "cells.spice", '.include "gone.spice"\n')
    with pytest.raises(spice.SimulationError, match="missing file"):
        spice.require_extracted(["tap_main"], path)


def test_missing_or_empty_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(spice.SimulationError, match="unset"):
        spice.require_extracted(["tap_main"])
    with pytest.raises(spice.SimulationError, match="missing netlist"):
        spice.require_extracted(["tap_main"], tmp_path / "none.spice")
    with pytest.raises(spice.SimulationError, match="no extracted"):
        spice.require_extracted(["tap_main"], write(tmp_path, "empty.spice", ""))


# DRAWN BLOCKS
def test_drawn_blocks_agree_across_makefile_and_slice_configurations():
    import re
    import tomllib

    makefile = (spice.ROOT / "Makefile").read_text()
    listed = re.search(r"(?m)^DRAWN := (.+)$", makefile).group(1).split()
    assert sorted(listed) == sorted(spice.DRAWN)
    for name in ("orcfirdriver", "lane_trained"):
        config = tomllib.loads((spice.ROOT / "signoff" / f"{name}.toml").read_text())
        laid_out = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
        assert sorted(laid_out) == sorted(spice.DRAWN), name
        for cell in spice.DRAWN:
            assert cell in config["library"]["cells"], name
