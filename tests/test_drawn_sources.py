import json
import re
import shutil

import pytest

from benches import spice
from model import counts

LEVELS = spice.ROOT / "circuits" / "levels"


# STORED SETS AGAINST THE DRAWN BLOCKS
@pytest.mark.parametrize("stored", [spice.ROOT / "model" / "codes.json", counts.PRESETS_FILE],
                         ids=["codes", "presets"])
def test_stored_sets_were_solved_on_the_drawn_blocks_as_they_are(stored):
    assert json.loads(stored.read_text())["drawn_sources_sha256"] == spice.drawn_digest()


def copy_sources(root):
    for path in spice.drawn_sources():
        target = root / path.relative_to(spice.ROOT)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(path, target)


def test_digest_follows_a_changed_size(tmp_path):
    copy_sources(tmp_path)
    before = spice.drawn_digest(tmp_path)
    assert before == spice.drawn_digest()
    schematic = tmp_path / "circuits" / "tap_main.spice"
    schematic.write_text(schematic.read_text().replace("w=30u", "w=31u", 1))
    assert spice.drawn_digest(tmp_path) != before


def test_digest_follows_a_changed_drawing_script(tmp_path):
    copy_sources(tmp_path)
    before = spice.drawn_digest(tmp_path)
    script = next(path for path in spice.drawn_sources(tmp_path) if path.parent.name == "layout")
    script.write_text(script.read_text() + "\n")
    assert spice.drawn_digest(tmp_path) != before


def test_missing_source_fails(tmp_path):
    copy_sources(tmp_path)
    (tmp_path / "circuits" / f"{spice.DRAWN[0]}.spice").unlink()
    with pytest.raises(spice.SimulationError, match="missing source"):
        spice.drawn_digest(tmp_path)


# EACH TAP AND CLOCK BUFFER ON ITS OWN CELL
def instances(text):
    """{instance: cell} of the subcircuit calls in a netlist text."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            cell = next(word for word in reversed(words) if "=" not in word)
            found[words[0].lower()] = cell
    return found


def test_retimer_puts_each_tap_on_its_cell():
    cells = instances((LEVELS / "tap_retimer.spice").read_text())
    assert {name: cells[name] for name in ("xm0", "xm1", "xm2", "xm3", "xm4")} == {
        "xm0": "tap_side", "xm1": "tap_side", "xm2": "tap_main", "xm3": "tap_side", "xm4": "tap_post2"}


def test_every_clock_buffer_is_clk_buf():
    cells = {**instances((LEVELS / "tx_slice.spice").read_text()), **instances((LEVELS / "ser_8to2.spice").read_text())}
    buffers = {name: cell for name, cell in cells.items() if name.startswith(("xbuffer", "xck"))}
    assert len(buffers) == 6
    assert set(buffers.values()) == {"clk_buf"}


def test_driver_bench_puts_each_tap_on_its_cell(monkeypatch, tmp_path):
    from benches import driver_pulse

    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    codes = {"pre2": (2, True), "pre1": (6, True), "post1": (15, True), "post2": (9, True), "main": 52}
    text = driver_pulse.deck(0, driver_pulse.applied_codes(codes), {"zpu": 20, "zpd": 20}, "full", tmp_path)
    cells = instances(text)
    assert {name: cells[name] for name in ("xmux0", "xmux1", "xmux2", "xmux3", "xmux4")} == {
        "xmux0": "tap_side", "xmux1": "tap_side", "xmux2": "tap_main", "xmux3": "tap_side", "xmux4": "tap_post2"}
    assert {cell for name, cell in cells.items() if name.startswith("xbuffer")} == {"clk_buf"}


def test_instances_reads_the_cell_past_parameters():
    assert instances("xa 1 2 3 cell w=1\n* xb comment\nXC 4 5 other\n") == {"xa": "cell", "xc": "other"}
