import numpy as np
import pytest

from benches import devices, lane_bench, slice_setup, sources, spice

UI = lane_bench.UI
PINS = ([f"{tap}_m{b}" for tap in ("pre2", "pre1", "post1") for b in range(4)] + [f"post2_m{b}" for b in range(5)]
        + [f"{tap}_s" for tap in ("pre2", "pre1", "post1", "post2")]
        + [f"{side}{b}" for side in ("zpu", "zpd") for b in range(6)] + ["oe", "cal_en", "cal_pu", "cal_ck"])
SCHEMATIC = ".subckt tap_main de do ck ckb outp outn vdd vss\n.ends\n"


def extracted_stand_in(cell):
    """An empty subcircuit of a drawn cell under the comment that signoff writes above an extraction."""
    ports = (spice.ROOT / "circuits" / f"{cell}.spice").read_text().split("\n", 1)[0].split()[2:]
    return f"* {cell}, extracted by Magic\n.subckt {cell} {' '.join(ports)}\n.ends {cell}\n"


EXTRACTED = "".join(extracted_stand_in(cell) for cell in spice.DRAWN)


def leaves(*left_out):
    return "".join(f'.include "{spice.ROOT / "circuits" / (leaf + ".spice")}"\n' for leaf in spice.LEAVES
                   if leaf not in tuple(spice.DRAWN) + left_out)


@pytest.fixture
def slow(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    return tmp_path


def pins(mode):
    return {pin: int(mode == "short" and pin.endswith("0")) for pin in PINS}


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


# PLAN

def test_long_plan_starts_three_bits_after_the_first_far_end_bit():
    _, sent, _, t_stop, run_in = lane_bench.lane_plan()
    assert (run_in, round(t_stop / UI), len(sent)) == (39, 169, 144)


def test_short_plan_has_a_shorter_run_in_and_the_same_compared_bits():
    _, sent, aggressors, t_stop, run_in = lane_bench.lane_plan("short")
    first_far = sources.tap_bit_start(0, 2) + lane_bench.PAD_DELAY + lane_bench.channel_delay("short")
    assert run_in == int(np.ceil(first_far / UI)) + lane_bench.RUN_IN_SPARE_BITS == 26
    assert round(t_stop / UI) == run_in + lane_bench.COMPARED_BITS + lane_bench.TAIL_SPARE_BITS == 156
    assert len(sent) >= lane_bench.COMPARED_BITS + lane_bench.RUN_IN_SPARE_BITS + lane_bench.TAIL_SPARE_BITS
    assert all(len(bits) * UI + sources.AGGRESSOR_T0 >= t_stop for bits in aggressors)


def test_unknown_channel_has_no_plan():
    with pytest.raises(FileNotFoundError, match="medium"):
        lane_bench.lane_plan("medium")


# DECK

def test_short_deck_runs_the_short_ladder(slow):
    byte_values, _, aggressors, t_stop, _ = lane_bench.lane_plan("short")
    deck = lane_bench.lane_deck(pins("short"), byte_values, aggressors, t_stop, "short")
    assert deck.startswith("* orcfirdriver lane, short channel, corner slow\n")
    assert f'.include "{spice.ROOT / "build" / "channel" / "short.spice"}"' in deck
    assert "\nxchannel a1p a1n txp txn a2p a2n fa1p fa1n fvp fvn fa2p fa2n channel_short\n" in deck
    assert "long" not in deck.replace(str(spice.ROOT), "")
    assert "vcode_pre2_m0 pre2_m0 0 1.14" in deck and "vcode_pre2_m1 pre2_m1 0 0" in deck


def test_long_deck_is_the_default(slow):
    byte_values, _, aggressors, t_stop, _ = lane_bench.lane_plan()
    deck = lane_bench.lane_deck(pins("long"), byte_values, aggressors, t_stop)
    assert deck == lane_bench.lane_deck(pins("long"), byte_values, aggressors, t_stop, "long")
    assert "channel_long\n" in deck and "short" not in deck.replace(str(spice.ROOT), "")


def test_deck_refuses_an_unknown_channel_or_a_missing_pin(slow):
    byte_values, _, aggressors, t_stop, _ = lane_bench.lane_plan("short")
    with pytest.raises(ValueError, match="medium"):
        lane_bench.lane_deck(pins("short"), byte_values, aggressors, t_stop, "medium")
    incomplete = pins("short")
    del incomplete["post2_m4"]
    with pytest.raises(ValueError, match="post2_m4"):
        lane_bench.lane_deck(incomplete, byte_values, aggressors, t_stop, "short")


# BENCH

def clean_far_end(folder, sent, t_stop, run_in, offset=0.37 * UI, swing=0.3, current=-10e-3):
    """NRZ at +-swing with 40 ps edges, bit 0 arriving where the plan expects it less offset, and a
    steady supply current."""
    time = np.arange(0.0, t_stop, 5e-12)
    start = (run_in - lane_bench.RUN_IN_SPARE_BITS) * UI - offset
    levels = np.where(np.asarray(sent) == 1, swing, -swing)
    corners = np.repeat(start + UI * np.arange(len(sent)), 2) + np.tile([20e-12, UI - 20e-12], len(sent))
    volts = np.interp(time, corners, np.repeat(levels, 2))
    np.savetxt(folder / "far.txt", np.column_stack([time, volts, time, np.full_like(time, current)]))


@pytest.fixture
def stand_in(slow, monkeypatch):
    netlist = slow / "cells.spice"
    netlist.write_text(EXTRACTED + leaves())
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(slice_setup, "calibrated", lambda folder, corner=None: {
        "codes": {"long": {"main": 51}, "short": {"main": 73}}, "pins": {"long": pins("long"), "short": pins("short")},
        "trim": {"zpu": 45, "zpd": 44}, "flags": {"cal_fail": 0, "cal_timeout": 0}})
    decks, compared = [], []

    def run(deck, folder, name):
        decks.append(deck)
        channel = "short" if "channel_short" in deck else "long"
        _, sent, _, t_stop, run_in = lane_bench.lane_plan(channel)
        clean_far_end(folder, sent, t_stop, run_in)
        return ""

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(lane_bench, "model_agreement", lambda *arguments: compared.append(arguments[-1]))
    return decks, compared


def test_short_lane_reads_a_clean_eye_without_the_model(stand_in, slow, capsys):
    decks, compared = stand_in
    lane_bench.main(["lane_bench", "lane_short"])
    found = figures(capsys.readouterr().out)
    assert len(decks) == 1 and "channel_short" in decks[0] and "vcode_pre2_m0 pre2_m0 0 1.14" in decks[0]
    assert (slow / "lane_short" / "far.txt").is_file()
    assert compared == []
    assert found["errors"] == 0 and found["bits"] == 128 and found["simulated_bits"] == 156
    assert found["eye_height_mvppd"] == pytest.approx(600, abs=0.5)
    assert found["eye_width_ui"] == pytest.approx(1.0, abs=1e-6)
    assert found["energy_pj_per_bit"] == pytest.approx(1.14 * 10e-3 * UI * 1e12, rel=1e-6)
    assert (found["zpu_code"], found["zpd_code"]) == (45, 44)
    assert found["mosfets"] == devices.deck_mosfets(slow / "lane_short" / "lane.sp", "tx_slice") > 400
    assert not any(name.startswith("model") or name == "eye_agreement_pct" for name in found)


def test_long_lane_still_compares_with_the_model(stand_in, capsys):
    decks, compared = stand_in
    lane_bench.main(["lane_bench", "lane"])
    found = figures(capsys.readouterr().out)
    assert "channel_long" in decks[0] and "vcode_pre2_m0 pre2_m0 0 0" in decks[0]
    assert found["simulated_bits"] == 169
    assert compared == [pytest.approx(0.6, abs=5e-4)]


def test_short_lane_counts_a_flipped_bit(stand_in, monkeypatch, capsys):
    def run(deck, folder, name):
        _, sent, _, t_stop, run_in = lane_bench.lane_plan("short")
        flipped = list(sent)
        flipped[60] = 1 - flipped[60]
        clean_far_end(folder, flipped, t_stop, run_in)
        return ""

    monkeypatch.setattr(spice, "run", run)
    lane_bench.main(["lane_bench", "lane_short"])
    assert figures(capsys.readouterr().out)["errors"] == 1


@pytest.mark.parametrize("netlist", [None, SCHEMATIC])
def test_short_lane_refuses_a_netlist_without_the_extracted_block(slow, monkeypatch, capsys, netlist):
    if netlist is not None:
        path = slow / "cells.spice"
        path.write_text(netlist)
        monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    monkeypatch.setattr(slice_setup, "calibrated", lambda *arguments, **options: pytest.fail("calibrated"))
    monkeypatch.setattr(spice, "run", lambda *arguments, **options: pytest.fail("simulated"))
    with pytest.raises(spice.SimulationError):
        lane_bench.main(["lane_bench", "lane_short"])
    assert capsys.readouterr().out == ""


def test_short_lane_stops_on_a_missing_block(stand_in, slow, monkeypatch, capsys):
    (slow / "cells.spice").write_text(EXTRACTED + leaves("sst_unit8"))
    monkeypatch.setattr(spice, "run", lambda *arguments, **options: pytest.fail("simulated"))
    with pytest.raises(spice.SimulationError, match="no subcircuit sst_unit8"):
        lane_bench.main(["lane_bench", "lane_short"])
    assert capsys.readouterr().out == ""


def test_short_lane_prints_nothing_when_the_simulation_fails(stand_in, monkeypatch, capsys):
    def run(deck, folder, name):
        raise spice.SimulationError("ngspice exited 1")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        lane_bench.main(["lane_bench", "lane_short"])
    assert capsys.readouterr().out == ""


def test_short_lane_fails_on_a_garbled_waveform(stand_in, monkeypatch):
    def run(deck, folder, name):
        (folder / "far.txt").write_text("0 0.1 0\n1e-12 0.2 0\n")
        return ""

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError, match="columns"):
        lane_bench.main(["lane_bench", "lane_short"])


def test_unknown_bench_is_refused():
    with pytest.raises(SystemExit, match="lane_short"):
        lane_bench.main(["lane_bench", "lane_medium"])


# TRAINED COUNTS

def counts_file(tmp_path, table):
    import json

    path = tmp_path / "train_counts.json"
    path.write_text(json.dumps(table))
    return path


def test_trained_counts_are_the_corner_and_mode_of_the_table(slow, tmp_path):
    table = {"corners": {"tt": {"long": [9, 8], "long_verify": [1, 2]},
                         "slow": {"long": [40, 12, 30], "long_verify": [70, 50, 60], "short": [3], "short_verify": [4]}}}
    assert lane_bench.trained_counts("long", counts_file(tmp_path, table)) == ([40, 12, 30], [70, 50, 60])
    assert lane_bench.trained_counts("short", counts_file(tmp_path, table)) == ([3], [4])


def _slow(**entry):
    return {"corners": {"slow": dict({"long": [4, 2], "long_verify": [5, 6]}, **entry)}}


@pytest.mark.parametrize("table", [{"corners": {"tt": {"long": [9], "long_verify": [9]}}},
                                   {"corners": {"slow": {"short": [1], "short_verify": [1]}}},
                                   _slow(long=[]), _slow(long=[4, -1]), _slow(long=[4, 2.5]), _slow(long="12"),
                                   {"corners": {"slow": {"long": [4, 2]}}}, _slow(long_verify=[5]),
                                   _slow(long_verify=[5, -6]), _slow(long_verify=[5, True]),
                                   {"slow": {"long": [4], "long_verify": [4]}}])
def test_trained_counts_refuse_a_table_without_the_corner_s_counts(slow, tmp_path, table):
    with pytest.raises(SystemExit):
        lane_bench.trained_counts("long", counts_file(tmp_path, table))


def test_trained_counts_refuse_a_missing_file(slow, tmp_path):
    with pytest.raises(SystemExit, match="make counts"):
        lane_bench.trained_counts("long", tmp_path / "none.json")
