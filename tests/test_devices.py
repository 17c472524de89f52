from pathlib import Path

import pytest

from benches import devices, spice

CASES = Path(__file__).resolve().parent / "cases"


def test_known_counts_through_the_hierarchy():
    assert devices.deck_mosfets(CASES / "devices_deck.sp", "inverter") == 2
    assert devices.deck_mosfets(CASES / "devices_deck.sp", "buffer") == 4
    assert devices.deck_mosfets(CASES / "devices_deck.sp", "top") == 8


def test_names_are_read_in_any_case():
    assert devices.deck_mosfets(CASES / "devices_deck.sp", "TOP") == 8


def test_title_comments_and_control_block_are_not_read():
    bodies = devices.subcircuits(devices.logical_lines(CASES / "devices_deck.sp"))
    assert sorted(bodies) == ["buffer", "inverter", "top"]
    assert all("nokit_cell" not in line for body in bodies.values() for line in body)


def test_continuation_and_spaced_expression():
    lines = devices.logical_lines(CASES / "devices_deck.sp")
    wide = next(line for line in lines if line.startswith("xwide"))
    assert wide.endswith("ng=4 m=2")
    assert devices.instance_model(wide) == "sg13_lv_pmos"
    assert devices.instance_model("xa a b sub params: w={1u * 2}") == "sub"


def test_missing_subcircuit_fails():
    with pytest.raises(spice.SimulationError, match="nokit_buffer"):
        devices.deck_mosfets(CASES / "devices_missing.sp", "top")


def test_unknown_cell_fails():
    with pytest.raises(spice.SimulationError, match="no subcircuit nokit_top"):
        devices.deck_mosfets(CASES / "devices_deck.sp", "nokit_top")


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text('* title\n.include "nokit_cells.spice"\n.end\n')
    with pytest.raises(spice.SimulationError, match="missing netlist file"):
        devices.deck_mosfets(deck, "inverter")


def test_conflicting_definitions_fail():
    with pytest.raises(spice.SimulationError, match="defined twice"):
        devices.deck_mosfets(CASES / "devices_twice.sp", "inverter")


def test_equal_definitions_are_one(tmp_path):
    deck = tmp_path / "deck.sp"
    cells = CASES / "devices_cells.spice"
    deck.write_text(f'* title\n.include "{cells}"\n.include "{cells}"\n.end\n')
    assert devices.deck_mosfets(deck, "inverter") == 2


def test_garbled_netlists_fail(tmp_path):
    texts = {
        "open": "* title\n.subckt a x y\nxn x y x x sg13_lv_nmos\n.end\n",
        "nested": "* title\n.subckt a x\n.subckt b y\n.ends\n.ends\n",
        "loop": "* title\n.subckt a x\nxself x a\n.ends\n",
        "bare": "* title\n.subckt a x\nxlonely\n.ends\n",
    }
    for name, text in texts.items():
        deck = tmp_path / f"{name}.sp"
        deck.write_text(text)
        with pytest.raises(spice.SimulationError):
            devices.deck_mosfets(deck, "a")


def test_driver_is_the_sum_of_its_blocks(tmp_path):
    # The driver's own schematics: one code bus, 18 selects and the units of every weight.
    deck = tmp_path / "driver.sp"
    deck.write_text("* driver\n" + spice.netlist() + spice.level("sst_driver") + ".end\n")
    bodies = devices.subcircuits(devices.logical_lines(deck))
    units = {weight: devices.count_mosfets(bodies, f"sst_unit{weight}") for weight in (1, 2, 4, 8, 16)}
    selects = {weight: devices.count_mosfets(bodies, f"seg_select{weight}") for weight in (1, 2, 4, 8, 16)}
    segments = {weight: units[weight] + selects[weight] for weight in units}
    expected = (devices.count_mosfets(bodies, "code_bus")
                + 4 * (segments[1] + segments[2] + segments[4] + segments[8]) + segments[8] + segments[16])
    assert devices.count_mosfets(bodies, "sst_driver") == expected
    assert units[1] == units[16] == 42
