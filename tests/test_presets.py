import json

import numpy as np
import pytest

from benches import lane_bench, make_counts, make_presets, slice_setup
from model import counts, fir, presets

STORED = {"pre2": [2, False], "pre1": [12, True], "post1": [0, False], "post2": [19, True], "main": 51,
          "tau2_ui": -0.05, "S": 4.4}


def candidate(tau2, total, pre1=10, post2=18):
    return {"pre2": (2, False), "pre1": (pre1, True), "post1": (1, False), "post2": (post2, True),
            "main": 84 - 2 - pre1 - 1 - post2, "tau2_ui": tau2, "S": total}


def figures(eye, width=0.8):
    return {"eye_mvppd": {corner: eye for corner in counts.CORNERS},
            "eye_width_ui": {corner: width for corner in counts.CORNERS}}


def passing(code):
    return True, figures(100.0)


# CANDIDATES

def test_candidates_keep_the_sets_that_fit_the_ranges():
    rows = np.array([[0.02, -0.14, 0.5, 0.0, -0.2],     # fits
                     [0.3, -0.1, 0.4, 0.0, -0.2],       # pre2 needs 25 units
                     [0.02, -0.14, -0.5, 0.0, -0.2]])   # main negative
    sums = np.abs(rows).sum(axis=1)
    found = presets.candidates([-0.1, 0.0, 0.1], sums, rows)
    assert len(found) == 1
    assert found[0]["tau2_ui"] == -0.1 and found[0]["S"] == pytest.approx(sums[0])
    assert fir.weights(found[0]).tolist() == [2, -14, 48, 0, -20]


def test_candidates_refuse_unlike_lengths():
    with pytest.raises(ValueError):
        presets.candidates([0.0, 0.1], [1.0], np.zeros((1, 5)))


# ADMISSION

def admitted_tau2(offered, judge=passing, **options):
    found, refused = presets.admit(STORED, offered, judge, **options)
    return [code["tau2_ui"] for code in found], [(code["tau2_ui"], reason) for code, reason, _ in refused]


def test_admission_takes_rising_s_in_either_order():
    offered = [candidate(0.2, 5.0, pre1=9), candidate(0.1, 4.6, pre1=8), candidate(0.3, 4.8, pre1=7)]
    assert admitted_tau2(offered)[0] == [-0.05, 0.1, 0.3, 0.2]
    assert admitted_tau2(offered[::-1])[0] == [-0.05, 0.1, 0.3, 0.2]


def test_admission_keeps_presets_0_05_ui_apart():
    offered = [candidate(-0.0125, 4.5, pre1=8), candidate(0.0, 4.6, pre1=7), candidate(-0.1, 4.7, pre1=6),
               candidate(0.0375, 4.8, pre1=5)]
    taken, refused = admitted_tau2(offered)
    assert taken == [-0.05, 0.0, -0.1]
    assert [tau2 for tau2, _ in refused] == [-0.0125, 0.0375]
    assert admitted_tau2(offered[::-1])[0] == taken


def test_admission_skips_codes_already_taken():
    same = dict(candidate(0.2, 4.5), **{name: STORED[name] for name in ("pre2", "pre1", "post1", "post2", "main")})
    taken, refused = admitted_tau2([same, candidate(0.3, 4.6)])
    assert taken == [-0.05, 0.3]
    assert refused == [(0.2, "codes of a preset")]


def test_admission_rejects_a_small_eye_and_keeps_its_figures():
    def judge(code):
        eye = 60.0 if code["tau2_ui"] == 0.1 else 90.0
        return presets.meets("long", figures(eye)), figures(eye)

    found, refused = presets.admit(STORED, [candidate(0.1, 4.5), candidate(0.2, 4.6, pre1=8)], judge)
    assert [code["tau2_ui"] for code in found] == [-0.05, 0.2]
    assert refused[0][1] == "eye" and refused[0][2]["eye_mvppd"]["slow"] == 60.0
    assert found[1]["eye_mvppd"]["tt"] == 90.0


def test_the_stored_set_enters_whatever_its_eye():
    found, _ = presets.admit(STORED, [], lambda code: (False, figures(10.0)))
    assert len(found) == 1 and found[0]["eye_mvppd"]["slow"] == 10.0


def test_admission_stops_at_eight_presets():
    offered = [candidate(-0.5 + 0.1 * index, 4.5 + 0.01 * index, pre1=index) for index in range(12)]
    taken, _ = admitted_tau2(offered)
    assert len(taken) == 8
    assert taken[1:] == pytest.approx([-0.5, -0.4, -0.3, -0.2, -0.1, 0.0, 0.1], abs=1e-12)


@pytest.mark.parametrize("mode, eye, width, expected", [
    ("long", 75.0, 0.5, True), ("long", 74.9, 0.9, False), ("long", 90.0, 0.49, False),
    ("short", 250.0, 0.5, True), ("short", 249.0, 0.8, False), ("short", 300.0, 0.45, False)])
def test_admission_eye_and_width(mode, eye, width, expected):
    assert presets.meets(mode, figures(eye, width)) is expected


def test_admission_fails_on_one_corner():
    found = figures(100.0)
    found["eye_mvppd"]["fast"] = 70.0
    assert not presets.meets("long", found)
    found = figures(100.0)
    found["eye_width_ui"]["tt"] = 0.4
    assert not presets.meets("long", found)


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


def test_stored_form_keeps_the_admitted_eye():
    entry = presets.stored_form({**candidate(0.1, 4.5), **figures(88.0)})
    assert entry["slow_eye_mvppd"] == 88.0 and entry["pre1"] == [10, True] and entry["main"] == 53


# COMMITTED TABLES

def test_committed_presets_start_with_the_stored_sets():
    stored = counts.read_presets()
    codes = json.loads(lane_bench.CODES_FILE.read_text())
    for mode in counts.MODES:
        first = stored[f"{mode}_mode"]["presets"][0]
        assert presets.same_codes(first, codes[f"{mode}_mode"]), mode
        spacing = [code["tau2_ui"] for code in stored[f"{mode}_mode"]["presets"]]
        assert all(abs(a - b) >= 0.05 - 1e-9 for index, a in enumerate(spacing) for b in spacing[:index])


def test_committed_count_table_fits_the_presets():
    stored = counts.read_presets()
    lengths = {mode: len(stored[f"{mode}_mode"]["presets"]) for mode in counts.MODES}
    for corner in counts.CORNERS:
        counts.read_table(counts.TABLE_FILE, corner, lengths)


# COUNT TABLE FROM THE MODEL RUNS

def run(folder, corner, values, log=None):
    folder.mkdir(parents=True)
    (folder / "model").mkdir()
    (folder / "model" / "counts.json").write_text(json.dumps({"corner": corner, "counts": values}))
    if log is not None:
        (folder / "run.log").write_text(log)


def test_count_table_from_three_runs(tmp_path):
    for corner in counts.CORNERS:
        run(tmp_path / corner, corner, {"long": [3, 1], "short": [2]},
            "long_preset0_count = 3\nlong_preset1_count = 1\nshort_preset0_count = 2\n")
    found = make_counts.corner_counts(tmp_path)
    assert found == {corner: {"long": [3, 1], "short": [2]} for corner in counts.CORNERS}
    assert json.loads(make_counts.table_text(found))["corners"]["slow"] == {"long": [3, 1], "short": [2]}


def test_count_table_refuses_a_missing_corner_or_a_printed_difference(tmp_path):
    run(tmp_path / "tt", "tt", {"long": [3], "short": [2]})
    run(tmp_path / "slow", "slow", {"long": [3], "short": [2]})
    with pytest.raises(ValueError):
        make_counts.corner_counts(tmp_path)
    run(tmp_path / "fast", "fast", {"long": [3], "short": [2]}, "long_preset0_count = 4\nshort_preset0_count = 2\n")
    with pytest.raises(ValueError):
        make_counts.corner_counts(tmp_path)


def test_count_table_refuses_a_garbled_run(tmp_path):
    for corner in counts.CORNERS:
        run(tmp_path / corner, corner, {"long": [3], "short": [2]})
    (tmp_path / "fast" / "model" / "counts.json").write_text("{")
    with pytest.raises(ValueError):
        make_counts.corner_counts(tmp_path)
