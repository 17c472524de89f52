import json
from pathlib import Path

import numpy as np
import pytest

from benches import lane_bench, make_counts, make_presets, preset_reuse, slice_setup, spice
from model import counts, fir, presets

STORED = {"pre2": [2, False], "pre1": [12, True], "post1": [0, False], "post2": [19, True], "main": 51,
          "tau2_ui": -0.05, "S": 4.4}


def candidate(tau2, total, pre1=10, post2=18, family=1):
    return {"pre2": (2, False), "pre1": (pre1, True), "post1": (1, False), "post2": (post2, True),
            "main": 84 - 2 - pre1 - 1 - post2, "tau2_ui": tau2, "S": total, "family": family}


def figures(eye, width=0.8):
    return {"eye_mvppd": {corner: eye for corner in counts.CORNERS},
            "eye_width_ui": {corner: width for corner in counts.CORNERS}}


def passing(code):
    return True, figures(100.0)


# FAMILIES

def rc_pulses(tau=200e-12, step=0.5e-12, length=6e-9):
    """Per-unit pulse of every tap through a first-order channel, the cursor at the end of the bit."""
    time = np.arange(0.0, length, step)
    a = np.exp(-fir.UI / tau)
    volts = np.where(time < fir.UI, 1 - np.exp(-time / tau), (1 - a) * np.exp(-(time - fir.UI) / tau)) / fir.UNITS
    return {tap: (time, volts) for tap in range(5)}, a


def test_family_three_cancels_a_first_order_tail_with_pre2_main_and_post2():
    # pre2, main and post2 sit T apart at their T/2 places, so main c and post2 -a c zero every
    # sample T apart after the cursor at tau2 0: S = (1 + a) / (1 - a) exactly.
    pulses, a = rc_pulses()
    tau2, sums, coefficients = presets.family_sweep(pulses, 3, count=5)
    centre = int(np.flatnonzero(np.isclose(tau2, 0.0))[0])
    assert coefficients[centre] == pytest.approx([0, 0, 1 / (1 - a), 0, -a / (1 - a)], abs=1e-9)
    assert sums[centre] == pytest.approx((1 + a) / (1 - a), rel=1e-9)
    assert not coefficients[:, [1, 3]].any()


def test_family_four_holds_pre1_and_post1_and_family_one_does_not():
    pulses, _ = rc_pulses()
    _, _, four = presets.family_sweep(pulses, 4, count=5)
    _, _, one = presets.family_sweep(pulses, 1, count=5)
    assert not four[:, [1, 3]].any()
    assert np.abs(one[:, [1, 3]]).max() > 1e-3


def test_families_differ_by_target():
    # Family 2 (T target) and family 1 (T/2 target) on the same taps give other sets.
    pulses, _ = rc_pulses()
    _, sums_one, _ = presets.family_sweep(pulses, 1, count=5)
    _, sums_two, _ = presets.family_sweep(pulses, 2, count=5)
    assert not np.allclose(sums_one, sums_two)


def test_an_unknown_family_raises():
    pulses, _ = rc_pulses()
    with pytest.raises(ValueError):
        presets.family_sweep(pulses, 5, count=5)
    with pytest.raises(ValueError):
        presets.candidates([0.0], [1.0], np.array([[0, 0, 1.0, 0, 0]]), family=0)


# CANDIDATES

def test_candidates_keep_the_sets_that_fit_the_ranges():
    rows = np.array([[0.02, -0.14, 0.5, 0.0, -0.2],     # fits
                     [0.3, -0.1, 0.4, 0.0, -0.2],       # pre2 needs 25 units
                     [0.02, -0.14, -0.5, 0.0, -0.2]])   # main negative
    sums = np.abs(rows).sum(axis=1)
    found = presets.candidates([-0.1, 0.0, 0.1], sums, rows, family=2)
    assert len(found) == 1
    assert found[0]["tau2_ui"] == -0.1 and found[0]["S"] == pytest.approx(sums[0]) and found[0]["family"] == 2
    assert fir.weights(found[0]).tolist() == [2, -14, 48, 0, -20]


def test_candidates_refuse_unlike_lengths():
    with pytest.raises(ValueError):
        presets.candidates([0.0, 0.1], [1.0], np.zeros((1, 5)))


# ADMISSION

def admitted(offered, judge=passing, **options):
    found, refused = presets.admit(STORED, offered, judge, **options)
    return ([(code["family"], code["tau2_ui"]) for code in found],
            [(code["family"], code["tau2_ui"], reason) for code, reason, _ in refused])


def test_family_one_alone_takes_rising_s_in_either_order():
    offered = [candidate(0.2, 5.0, pre1=9), candidate(0.1, 4.6, pre1=8), candidate(0.3, 4.8, pre1=7)]
    assert admitted({1: offered})[0] == [(1, -0.05), (1, 0.1), (1, 0.3), (1, 0.2)]
    assert admitted({1: offered[::-1]})[0] == [(1, -0.05), (1, 0.1), (1, 0.3), (1, 0.2)]


def test_fill_order_leaders_first_then_one_of_each_family_in_turn():
    # A table of 6: preset 0, the smallest-S set of families 2, 3 and 4, then one further point of
    # family 1 and one of family 2 before the table is full; family 3's second point and family 1's
    # third find no room. The table is ordered by family, each in the order taken.
    offered = {1: [candidate(0.2, 4.9, pre1=1), candidate(0.3, 5.0, pre1=2)],
               2: [candidate(0.1, 4.0, pre1=3, family=2), candidate(0.2, 4.1, pre1=4, family=2)],
               3: [candidate(-0.2, 3.6, pre1=5, family=3), candidate(-0.3, 3.5, pre1=6, family=3)],
               4: [candidate(0.4, 3.4, pre1=7, family=4)]}
    taken, _ = admitted(offered, limit=6)
    assert taken == [(1, -0.05), (1, 0.2), (2, 0.1), (2, 0.2), (3, -0.3), (4, 0.4)]
    assert admitted({family: offered[family][::-1] for family in (4, 3, 2, 1)}, limit=6)[0] == taken


def test_each_family_gets_its_leader_before_any_further_point():
    offered = {1: [candidate(0.1 * index, 4.9 + 0.01 * index, pre1=index) for index in range(1, 9)],
               3: [candidate(0.0, 3.6, pre1=10, family=3)]}
    taken, _ = admitted(offered, limit=3)
    assert taken == [(1, -0.05), (1, 0.1), (3, 0.0)]


def test_spacing_holds_within_a_family_only():
    # Family 3's set lies at preset 0's tau2 and enters; family 1's candidate 0.0125 UI from preset 0
    # is rejected, and one 0.05 UI from it is taken.
    offered = {1: [candidate(-0.0375, 4.5, pre1=8), candidate(0.0, 4.6, pre1=7)],
               3: [candidate(-0.05, 3.6, pre1=5, family=3), candidate(-0.0375, 3.7, pre1=4, family=3)]}
    taken, refused = admitted(offered)
    assert taken == [(1, -0.05), (1, 0.0), (3, -0.05)]
    assert [(family, tau2) for family, tau2, _ in refused] == [(1, -0.0375), (3, -0.0375)]


def test_admission_skips_codes_already_taken_in_any_family():
    same = dict(candidate(0.2, 4.5, family=2), **{name: STORED[name] for name in presets.CODE_KEYS})
    taken, refused = admitted({2: [same, candidate(0.3, 4.6, family=2)]})
    assert taken == [(1, -0.05), (2, 0.3)]
    assert refused == [(2, 0.2, "codes of a preset")]
    again = candidate(0.4, 3.0, family=3)
    taken, refused = admitted({2: [candidate(0.3, 4.6, family=2)], 3: [dict(again, **{
        name: candidate(0.3, 4.6)[name] for name in presets.CODE_KEYS})]})
    assert taken == [(1, -0.05), (2, 0.3)] and refused[0][2] == "codes of a preset"


def test_a_family_leader_is_its_smallest_admitted_set():
    def judge(code):
        eye = 60.0 if code["tau2_ui"] == 0.1 else 90.0
        return presets.meets("long", figures(eye)), figures(eye)

    found, refused = presets.admit(STORED, {2: [candidate(0.1, 4.5, family=2),
                                                candidate(0.2, 4.6, pre1=8, family=2)]}, judge)
    assert [(code["family"], code["tau2_ui"]) for code in found] == [(1, -0.05), (2, 0.2)]
    assert refused[0][1] == "eye" and refused[0][2]["eye_mvppd"]["slow"] == 60.0
    assert found[1]["eye_mvppd"]["tt"] == 90.0


def test_the_stored_set_enters_whatever_its_eye_as_family_one():
    found, _ = presets.admit(STORED, {}, lambda code: (False, figures(10.0)))
    assert len(found) == 1 and found[0]["eye_mvppd"]["slow"] == 10.0 and found[0]["family"] == 1


# TAP TIMING AT ADMISSION

CASES = Path(__file__).parent / "cases"


def timing_summary():
    return json.loads((CASES / "preset_timing_summary.json").read_text())


def timed(offered, summary=None, mode="long"):
    rows = presets.timing_rows(summary or timing_summary(), mode)
    found, refused = presets.admit(STORED, offered, passing, timing=lambda code: presets.timing_reason(code, rows))
    return [code["tau2_ui"] for code in found], [(code["tau2_ui"], reason) for code, reason, _ in refused]


def test_a_set_over_ten_ps_is_refused_and_one_under_is_admitted():
    # Candidates pre1 10 (tap_skew 10.1 ps), 9 (both 9.9 ps) and 8 (pulse_width_error 10.1 ps).
    offered = {1: [candidate(0.1, 4.5, pre1=10), candidate(0.2, 4.6, pre1=9), candidate(0.3, 4.7, pre1=8)]}
    for order in (offered[1], offered[1][::-1]):
        taken, refused = timed({1: order})
        assert taken == [-0.05, 0.2]
        assert sorted(refused) == [(0.1, "tap timing at slow: tap_skew 10.10 ps over 10 ps"),
                                   (0.3, "tap timing at slow: pulse_width_error 10.10 ps over 10 ps")]


def test_a_set_without_figures_is_refused():
    taken, refused = timed({2: [candidate(0.1, 4.5, pre1=7, family=2)]})
    assert taken == [-0.05]
    assert refused == [(0.1, "no tap timing at slow in the reuse run")]


def test_figures_of_the_other_mode_do_not_admit():
    taken, refused = timed({1: [candidate(0.2, 4.6, pre1=9)]}, mode="short")
    assert taken == [-0.05] and refused[0][1] == "tap timing at slow: tap_skew 11.00 ps, pulse_width_error 11.00 ps over 10 ps"


def test_the_stored_set_is_not_judged_on_the_reuse_run():
    # Preset 0's own row is over 10 ps; the driver bench judges it.
    taken, _ = timed({})
    assert taken == [-0.05]


@pytest.mark.parametrize("garble", ["no rows", "no code", "no figure", "text figure", "negative", "mode"])
def test_garbled_timing_summary_raises(garble):
    summary = timing_summary()
    row = summary["rows"][1]
    if garble == "no rows":
        summary["rows"] = []
    elif garble == "no code":
        del row["code"]
    elif garble == "no figure":
        del row["timing"]["pulse_width_error_ps"]
    elif garble == "text figure":
        row["timing"]["tap_skew_ps"] = "fast"
    elif garble == "negative":
        row["timing"]["tap_skew_ps"] = float("nan")
    else:
        row["mode"] = "medium"
    with pytest.raises(ValueError):
        presets.timing_rows(summary, "long")


def test_make_presets_reads_only_a_current_slow_summary(tmp_path):
    path = tmp_path / "summary.json"
    with pytest.raises(SystemExit):
        make_presets.read_timing(path)
    path.write_text("{\"corner\": \"slow\", ")
    with pytest.raises(ValueError):
        make_presets.read_timing(path)
    summary = dict(timing_summary(), drawn_sources_sha256=spice.drawn_digest(),
                   output_stage_sha256=preset_reuse.output_stage_digest())
    path.write_text(json.dumps(summary))
    assert len(make_presets.read_timing(path)["rows"]) == 5
    path.write_text(json.dumps(dict(summary, corner="tt")))
    with pytest.raises(ValueError):
        make_presets.read_timing(path)
    path.write_text(json.dumps(dict(summary, output_stage_sha256="0" * 64)))
    with pytest.raises(SystemExit):
        make_presets.read_timing(path)
    del summary["rows"][2]["code"]
    path.write_text(json.dumps(summary))
    with pytest.raises(ValueError):
        make_presets.read_timing(path)


def test_make_presets_refuses_unknown_options():
    with pytest.raises(SystemExit):
        make_presets.main(["make_presets", "build/extracted", "--timing"])
    with pytest.raises(SystemExit):
        make_presets.main(["make_presets", "build/extracted", "--reuse", "--reuse"])


def test_admission_stops_at_eight_presets():
    offered = {1: [candidate(-0.5 + 0.1 * index, 4.5 + 0.01 * index, pre1=index) for index in range(12)]}
    taken, _ = admitted(offered)
    assert len(taken) == 8
    assert [tau2 for _, tau2 in taken[1:]] == pytest.approx([-0.5, -0.4, -0.3, -0.2, -0.1, 0.0, 0.1], abs=1e-12)


def test_admission_refuses_an_unknown_family_or_a_stored_set_without_tau2():
    with pytest.raises(ValueError):
        presets.admit(STORED, {5: [candidate(0.1, 4.5)]}, passing)
    with pytest.raises(ValueError):
        presets.admit({key: value for key, value in STORED.items() if key != "tau2_ui"}, {}, passing)


@pytest.mark.parametrize("mode, eye, width, expected", [
    ("long", 75.0, 0.5, True), ("long", 74.9, 0.9, False), ("long", 90.0, 0.49, False),
    ("short", 250.0, 0.5, True), ("short", 249.0, 0.8, False), ("short", 300.0, 0.45, False)])
def test_admission_eye_and_width(mode, eye, width, expected):
    assert presets.meets(mode, figures(eye, width)) is expected


def test_long_eye_is_judged_at_slow_and_widths_at_every_corner():
    found = figures(100.0)
    found["eye_mvppd"]["fast"] = 70.0
    found["eye_mvppd"]["tt"] = 70.0
    assert presets.meets("long", found)
    assert not presets.meets("short", dict(found, eye_mvppd={corner: 300.0 if corner != "tt" else 249.0
                                                              for corner in counts.CORNERS}))
    found["eye_mvppd"]["slow"] = 74.0
    assert not presets.meets("long", found)
    found = figures(100.0)
    found["eye_width_ui"]["tt"] = 0.4
    assert not presets.meets("long", found)
    with pytest.raises(ValueError):
        presets.meets("long", {"eye_mvppd": {"tt": 100.0}, "eye_width_ui": {"tt": 0.8}})


# GENERATOR

def test_generator_refuses_edges_without_the_stored_set(monkeypatch, tmp_path):
    other = dict(STORED, pre1=[11, True], main=52)
    monkeypatch.setattr(make_presets, "FOLDER", tmp_path)
    monkeypatch.setattr(slice_setup, "calibrated", lambda folder, corner=None: {
        "codes": {"long": other, "short": STORED}, "trim": {"zpu": 26, "zpd": 24}})
    monkeypatch.setattr(lane_bench, "far_end_pulses", lambda *arguments: pytest.fail("edges were simulated"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(SystemExit):
        make_presets.corner_context("tt", {"long": STORED, "short": STORED})


def test_stored_form_keeps_the_admitted_eye_and_family():
    entry = presets.stored_form({**candidate(0.1, 4.5, family=3), **figures(88.0)})
    assert entry["slow_eye_mvppd"] == 88.0 and entry["pre1"] == [10, True] and entry["main"] == 53
    assert (entry["family"], entry["tau2_ui"], entry["S"]) == (3, 0.1, 4.5)


# COMMITTED TABLES

def test_committed_presets_start_with_the_stored_sets():
    stored = counts.read_presets()
    codes = json.loads(lane_bench.CODES_FILE.read_text())
    for mode in counts.MODES:
        first = stored[f"{mode}_mode"]["presets"][0]
        assert presets.same_codes(first, codes[f"{mode}_mode"]), mode
        table = stored[f"{mode}_mode"]["presets"]
        assert first["family"] == 1
        assert [code["family"] for code in table] == sorted(code["family"] for code in table)
        for family in presets.FAMILIES:
            spacing = [code["tau2_ui"] for code in table if code["family"] == family]
            assert all(abs(a - b) >= 0.05 - 1e-9 for index, a in enumerate(spacing) for b in spacing[:index])
        assert len({tuple(fir.weights(code)) for code in table}) == len(table)
        for code in table:
            if presets.FAMILIES[code["family"]]["taps"] is not None:
                assert code["pre1"] == [0, False] and code["post1"] == [0, False]


def test_committed_count_table_fits_the_presets():
    stored = counts.read_presets()
    lengths = {mode: len(stored[f"{mode}_mode"]["presets"]) for mode in counts.MODES}
    for corner in counts.CORNERS:
        counts.read_table(counts.TABLE_FILE, corner, lengths)
        counts.read_table(counts.TABLE_FILE, corner, lengths, verify=True)


# COUNT TABLE FROM THE MODEL RUNS

def run(folder, corner, values, log=None):
    folder.mkdir(parents=True)
    (folder / "model").mkdir()
    (folder / "model" / "counts.json").write_text(json.dumps({"corner": corner, "counts": values}))
    if log is not None:
        (folder / "run.log").write_text(log)


def values(long=(3, 1), short=(2,), long_verify=(30, 10), short_verify=(20,)):
    return {"long": list(long), "long_verify": list(long_verify), "short": list(short),
            "short_verify": list(short_verify)}


def test_count_table_from_three_runs(tmp_path):
    for corner in counts.CORNERS:
        run(tmp_path / corner, corner, values(),
            "long_preset0_count = 3\nlong_preset1_count = 1\nshort_preset0_count = 2\n"
            "long_preset0_verify_count = 30\nlong_preset1_verify_count = 10\nshort_preset0_verify_count = 20\n")
    found = make_counts.corner_counts(tmp_path)
    assert found == {corner: values() for corner in counts.CORNERS}
    assert json.loads(make_counts.table_text(found))["corners"]["slow"] == values()


def test_count_table_refuses_a_printed_verify_count_of_its_own(tmp_path):
    for corner in counts.CORNERS:
        run(tmp_path / corner, corner, values(), "long_preset1_verify_count = 11\n" if corner == "slow" else None)
    with pytest.raises(ValueError):
        make_counts.corner_counts(tmp_path)


@pytest.mark.parametrize("entry", [
    {"long": [3, 1], "short": [2]},                                     # no verify counts
    values(long_verify=(30,)),                                          # one verify count short
    dict(values(), short_verify=[2.5]),
    dict(values(), extra=[1])])
def test_count_table_refuses_runs_without_their_verify_counts(tmp_path, entry):
    for corner in counts.CORNERS:
        run(tmp_path / corner, corner, entry if corner == "fast" else values())
    with pytest.raises(ValueError):
        make_counts.corner_counts(tmp_path)


def test_count_runs_hand_over_their_preset_figures(tmp_path):
    for corner in counts.CORNERS:
        folder = tmp_path / corner
        run(folder, corner, values())
        entry = json.loads((folder / "model" / "counts.json").read_text())
        entry["figures"] = {"long_preset1_eye_mvppd": 81.25, "long_preset1_count": 1, "long_train_preset": 1,
                            "long_preset1_verify_count": 10}
        (folder / "model" / "counts.json").write_text(json.dumps(entry))
    figures = {}
    make_counts.corner_counts(tmp_path, figures)
    assert figures["slow"]["long_preset1_eye_mvppd"] == 81.25
    table = {f"{mode}_mode": {"presets": [dict(STORED, family=1), dict(STORED, family=3)][:2 if mode == "long" else 1]}
             for mode in counts.MODES}
    lines = make_counts.figure_lines(figures, table)
    assert "slow long: eye no xtalk, eye xtalk, spread, margin, S, count, verify; pick 1" in lines
    assert "  1 (family 3): -, 81.2, -, -, -, 1, 10" in lines


def test_count_table_refuses_a_missing_corner_or_a_printed_difference(tmp_path):
    one = values(long=(3,), long_verify=(30,))
    run(tmp_path / "tt", "tt", one)
    run(tmp_path / "slow", "slow", one)
    with pytest.raises(ValueError):
        make_counts.corner_counts(tmp_path)
    run(tmp_path / "fast", "fast", one, "long_preset0_count = 4\nshort_preset0_count = 2\n")
    with pytest.raises(ValueError):
        make_counts.corner_counts(tmp_path)


def test_count_table_refuses_a_garbled_run(tmp_path):
    for corner in counts.CORNERS:
        run(tmp_path / corner, corner, values())
    (tmp_path / "fast" / "model" / "counts.json").write_text("{")
    with pytest.raises(ValueError):
        make_counts.corner_counts(tmp_path)
