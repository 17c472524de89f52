import json
import os
from pathlib import Path

import pytest

from benches import logic_bench, logic_run
from model import codes_rtl

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/logic" / f"bench_tests_{os.getpid()}"
HAND = json.loads((ROOT / "tests/cases/zq_params_hand.json").read_text())
PRESETS = ROOT / "tests/cases/presets_stand_in.json"
COUNTS = ROOT / "tests/cases/train_counts_stand_in.json"


def tables():
    return logic_bench.read_tables(PRESETS, COUNTS)


@pytest.fixture(autouse=True)
def stand_in_rtl(monkeypatch):
    """tx_logic built with the stand-in's preset tables, which the stand-in count tables pair with."""
    folder = RUNS / "stand_in_rtl"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tx_presets.svh").write_text(codes_rtl.generate_presets(PRESETS))
    monkeypatch.setattr(logic_run, "INCLUDE_DIRS", [folder])


def hand_files(folder):
    folder.mkdir(parents=True, exist_ok=True)
    return {name: logic_run.write_figures(HAND[name], folder / f"zq_figures_{name}.txt")
            for name in logic_bench.CORNERS}


def clean_output(cases=logic_bench.CASES):
    lines = []
    for name in cases:
        lines += [f"case {name} begin", f"check {name}.a pass", f"case {name} end"]
    return "\n".join(lines + ["bench_failures = 0", "bench done"]) + "\n"


# COUNTING
def test_clean_output_counts_nothing():
    problems, unclosed, _ = logic_bench.count_bench(clean_output())
    assert problems == 0 and unclosed == []


@pytest.mark.parametrize("change, failures", [
    (lambda text: text.replace("check prbs.a pass", "check prbs.a FAIL: x").replace(
        "bench_failures = 0", "bench_failures = 1"), 1),
    (lambda text: text.replace("case prbs end\n", ""), 1),                 # case not closed
    (lambda text: text.replace("bench done\n", ""), 1),                    # no end
    (lambda text: text.split("case corner_slow begin")[0], 15),            # crash part-way
    (lambda text: text.replace("bench_failures = 0", "bench_failures = 3"), 1),
    (lambda text: "", len(logic_bench.CASES) + 2),
    (lambda text: "garbage\n" * 10, len(logic_bench.CASES) + 2),
])
def test_missing_or_failed_checks_count(change, failures):
    problems, _, _ = logic_bench.count_bench(change(clean_output()))
    assert problems == failures


def test_reset_counting():
    starts = logic_bench.RESET_STARTS
    good = "".join(f"reset_unknowns_{s} = 0\n" for s in starts)
    good += "reset_unknowns = 0\nreset_not_ready = 0\nreset test done\n"
    assert logic_bench.count_reset(good) == (0, logic_bench.count_reset(good)[1])
    assert logic_bench.count_reset(good.replace("reset test done\n", ""))[0] == 1
    assert logic_bench.count_reset(good.replace("reset_not_ready = 0", "reset_not_ready = 2"))[0] == 2
    assert logic_bench.count_reset(good.replace("reset_unknowns = 0", "reset_unknowns = 5"))[0] == 1
    assert logic_bench.count_reset("")[0] >= len(starts) + 2


def test_clean_training_output_counts_nothing():
    problems, unclosed, _ = logic_bench.count_bench(clean_output(logic_bench.TRAIN_CASES), logic_bench.TRAIN_CASES)
    assert problems == 0 and unclosed == []
    cut = clean_output(logic_bench.TRAIN_CASES).replace("case tie end\n", "")
    assert logic_bench.count_bench(cut, logic_bench.TRAIN_CASES)[0] == 1


# COUNT TABLES
def test_tables_pair_each_preset_with_its_count():
    read = tables()
    counts = json.loads(COUNTS.read_text())["corners"]
    presets = json.loads(PRESETS.read_text())
    for corner in logic_bench.CORNERS:
        for mode in logic_bench.MODES:
            reference, entries = read[corner][mode]
            assert reference == presets[f"{mode}_mode"]["verify_reference_count"]
            assert [count for _, count, _ in entries] == counts[corner][mode]
            assert [verify for _, _, verify in entries] == counts[corner][f"{mode}_verify"]
            assert [codes for codes, _, _ in entries] == presets[f"{mode}_mode"]["presets"]


def test_table_file_lines():
    folder = RUNS / "table"
    folder.mkdir(parents=True, exist_ok=True)
    lines = logic_bench.write_table(tables()["slow"], folder / "t.txt").read_text().splitlines()
    assert lines[0] == "5 900" and lines[1] == "2 1 6 1 15 1 8 1 520 880"
    assert lines[6] == "3 300" and lines[9] == "1 0 0 0 2 1 9 1 88 250"
    assert len(lines) == 1 + 5 + 1 + 3


@pytest.mark.parametrize("reference, counts, verify, pick", [
    (900, [310, 280, 355], [950, 700, 990], (1, False)),
    (900, [280, 310, 355], [700, 950, 990], (0, False)),         # the same counts in another order
    (900, [355, 310, 280], [990, 950, 700], (2, False)),
    (900, [9, 5, 7, 5], [0, 10, 0, 0], (1, False)),             # tie: the lower index
    (900, [9, 5, 7, 5], [0, 901, 0, 0], (0, True)),             # failed verify, preset 0 smaller
    (900, [9, 5, 7, 5], [901, 901, 0, 0], (1, True)),           # failed verify, tie keeps the best
    (900, [9, 5, 7, 5], [902, 901, 0, 0], (1, True)),           # failed verify, preset 0 larger
    (900, [9, 5, 7, 5], [0, 900, 0, 0], (1, False)),            # equal to the reference is not above it
    (900, [1, 5, 7], [901, 0, 0], (0, True)),                   # preset 0 kept and failed
    (0, [0], [0], (0, False)),
])
def test_expected_pick(reference, counts, verify, pick):
    assert logic_bench.expected_pick(reference, counts, verify) == pick


def test_expected_pick_refuses_unpaired_counts():
    with pytest.raises(ValueError):
        logic_bench.expected_pick(900, [1, 2], [3])
    with pytest.raises(ValueError):
        logic_bench.expected_pick(900, [], [])


def _write(tmp_path, name, data):
    path = tmp_path / name
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def _counts(change):
    data = json.loads(COUNTS.read_text())
    change(data)
    return data


@pytest.mark.parametrize("counts", [
    _counts(lambda d: d["corners"].pop("fast")),                        # missing corner
    _counts(lambda d: d["corners"]["tt"].pop("short")),                 # missing mode
    _counts(lambda d: d["corners"]["slow"]["long"].pop()),              # one count short
    _counts(lambda d: d["corners"]["slow"]["long"].append(3)),          # one count over
    _counts(lambda d: d["corners"]["tt"]["long"].__setitem__(0, 65536)),
    _counts(lambda d: d["corners"]["tt"]["long"].__setitem__(0, -1)),
    _counts(lambda d: d["corners"]["tt"]["long"].__setitem__(0, 12.0)),
    _counts(lambda d: d["corners"]["tt"]["long"].__setitem__(0, True)),
    _counts(lambda d: d["corners"]["tt"].pop("long_verify")),           # missing verify counts
    _counts(lambda d: d["corners"]["fast"]["short_verify"].pop()),      # one verify count short
    _counts(lambda d: d["corners"]["slow"]["short_verify"].__setitem__(1, 65536)),
    _counts(lambda d: d["corners"]["slow"]["long_verify"].__setitem__(1, "12")),
    _counts(lambda d: d.update(window_bits=2048)),
    _counts(lambda d: d.pop("generated_by")),
    _counts(lambda d: d.pop("corners")),
    "{ not json",
    "[]",
])
def test_garbled_count_table_raises(tmp_path, counts):
    with pytest.raises(ValueError):
        logic_bench.read_tables(PRESETS, _write(tmp_path, "counts.json", counts))


def test_missing_files_raise(tmp_path):
    with pytest.raises(ValueError):
        logic_bench.read_tables(PRESETS, tmp_path / "none.json")
    with pytest.raises(ValueError):
        logic_bench.read_tables(tmp_path / "none.json", COUNTS)


def test_presets_not_starting_with_the_stored_set_raise(tmp_path):
    presets = json.loads(PRESETS.read_text())
    presets["short_mode"]["presets"].reverse()
    with pytest.raises(ValueError):
        logic_bench.read_tables(_write(tmp_path, "presets.json", presets), COUNTS)


# RUNS ON THE HAND-WRITTEN FIGURES AND TABLES
def test_bench_passes_on_hand_figures(capsys):
    folder = RUNS / "clean"
    failures, printed = logic_bench.run(folder, hand_files(folder), tables())
    assert failures == 0
    assert printed["cal_fail_flagged"] == 2
    assert printed["reset_unknowns"] == 0
    assert {f"zpd_code_{name}" for name in logic_bench.CORNERS} <= set(printed)
    # Picks of the stand-in tables: smallest counts at 1, 2, 0 (long) and 0, 1, 2 (short); the short
    # preset 1 fails its verify at slow (320 against 300), and preset 0 verifies smaller (260)
    picks = {f"train_{corner}_{mode}_preset": printed[f"train_{corner}_{mode}_preset"]
             for corner in logic_bench.CORNERS for mode in logic_bench.MODES}
    assert picks == {"train_tt_long_preset": 1, "train_slow_long_preset": 2, "train_fast_long_preset": 0,
                     "train_tt_short_preset": 0, "train_slow_short_preset": 0, "train_fast_short_preset": 2}
    # fail moves preset 1's verify count to 901, and preset 0's with it to 951, so preset 1 stays
    assert printed["fail_preset"] == 1 and printed["fail_edge_preset"] == 1 and printed["tie_preset"] == 1
    # The verify fail cases move a smallest count of preset 0 above the next smallest (tt short and
    # fast long)
    for corner, long_best, short_best in (("tt", 1, 2), ("slow", 2, 1), ("fast", 4, 2)):
        assert printed[f"verify_fail_{corner}_long_first_preset"] == 0
        assert printed[f"verify_fail_{corner}_long_tie_preset"] == long_best
        assert printed[f"verify_fail_{corner}_short_first_preset"] == 0
        assert printed[f"verify_fail_{corner}_short_tie_preset"] == short_best
        assert printed[f"verify_other_bit_answer_{corner}_preset"] == picks[f"train_{corner}_long_preset"]
        assert printed[f"verify_fail_preset0_{corner}_preset"] == 0
    # The stand-in's long mode holds more presets, so the late answer case trains it and the mode
    # change case then trains the short mode
    for corner in logic_bench.CORNERS:
        assert printed[f"late_answer_restart_{corner}_preset"] == picks[f"train_{corner}_long_preset"]
        assert printed[f"mode_change_in_window_{corner}_preset"] == picks[f"train_{corner}_short_preset"]
    assert printed["eight_presets_preset"] == 7 and printed["one_preset_preset"] == 0
    assert printed["train_checks"] > 400


def test_bench_passes_on_the_committed_presets(monkeypatch):
    """The committed preset include against model/presets.json, with hand-made counts: each mode's
    counts fall from the first preset to the last, so the last preset is kept."""
    monkeypatch.setattr(logic_run, "INCLUDE_DIRS", [])
    presets_file = ROOT / "model/presets.json"
    presets = json.loads(presets_file.read_text())
    counts = {"generated_by": "hand-made counts for a test", "window_bits": presets["window_bits"],
              "corners": {corner: {key: [10 + 3 * (len(presets[f"{mode}_mode"]["presets"]) - k) + shift
                                         for k in range(len(presets[f"{mode}_mode"]["presets"]))]
                                   for mode in logic_bench.MODES for key in (mode, f"{mode}_verify")}
                          for corner, shift in (("tt", 0), ("slow", 7), ("fast", 3))}}
    counts_file = RUNS / "committed_counts.json"
    counts_file.parent.mkdir(parents=True, exist_ok=True)
    counts_file.write_text(json.dumps(counts))
    folder = RUNS / "committed"
    failures, printed = logic_bench.run(folder, hand_files(folder), logic_bench.read_tables(presets_file, counts_file))
    assert failures == 0
    for mode in logic_bench.MODES:
        assert printed[f"train_slow_{mode}_preset"] == len(presets[f"{mode}_mode"]["presets"]) - 1


def _extra_set(k):
    codes = {"pre2": [k, False], "pre1": [2, True], "post1": [3 + k, True], "post2": [10, True],
             "tau2_ui": 0.3 + 0.05 * k, "S": 5.0 + k, "slow_eye_mvppd": 80.0}
    codes["main"] = 84 - sum(codes[tap][0] for tap in ("pre2", "pre1", "post1", "post2"))
    return codes


# Tables of other lengths with three-phase counts (up to 3 x 4096): long and short preset counts,
# the long reference count, and each corner's long and short counts (their own verify counts too)
OTHER_TABLES = {
    "eight_and_one": (8, 1, 12288, {"tt": ([12288, 9000, 12000, 7001, 12287, 7000, 8000, 12288], [300]),
                                    "slow": ([5000, 12288, 4999, 6000, 12000, 7000, 8000, 4999], [12288]),
                                    "fast": ([100, 200, 300, 400, 500, 600, 700, 99], [0])}),
    "one_and_one": (1, 1, 12288, {"tt": ([12288], [301]), "slow": ([0], [0]), "fast": ([4096], [12288])}),
}


@pytest.mark.parametrize("name", OTHER_TABLES)
def test_bench_passes_on_tables_of_other_lengths(monkeypatch, name):
    """Stand-in tables of eight and one presets, or one in each mode, with counts up to 12288."""
    long_n, short_n, long_reference, corners = OTHER_TABLES[name]
    presets = json.loads(PRESETS.read_text())
    extra = [_extra_set(k) for k in range(1, 4)]
    presets["long_mode"]["presets"] = (presets["long_mode"]["presets"] + extra)[:long_n]
    presets["short_mode"]["presets"] = presets["short_mode"]["presets"][:short_n]
    presets["long_mode"]["verify_reference_count"] = long_reference
    counts = {"generated_by": "hand-made counts for a test", "window_bits": presets["window_bits"],
              "corners": {corner: {"long": long, "long_verify": long, "short": short, "short_verify": short}
                          for corner, (long, short) in corners.items()}}
    folder = RUNS / f"other_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    presets_file = folder / "presets.json"
    counts_file = folder / "counts.json"
    presets_file.write_text(json.dumps(presets))
    counts_file.write_text(json.dumps(counts))
    (folder / "tx_presets.svh").write_text(codes_rtl.generate_presets(presets_file))
    monkeypatch.setattr(logic_run, "INCLUDE_DIRS", [folder])
    failures, printed = logic_bench.run(folder, hand_files(folder), logic_bench.read_tables(presets_file, counts_file))
    assert failures == 0
    if name == "eight_and_one":
        assert [printed[f"train_{corner}_long_preset"] for corner in logic_bench.CORNERS] == [5, 2, 7]
        assert [printed[f"late_answer_restart_{corner}_preset"] for corner in logic_bench.CORNERS] == [5, 2, 7]
        assert [printed[f"mode_change_in_window_{corner}_preset"] for corner in logic_bench.CORNERS] == [0, 0, 0]
    else:
        # A mode of one preset gets a written second preset in the late answer case
        assert [printed[f"late_answer_restart_{corner}_preset"] for corner in logic_bench.CORNERS] == [0, 0, 0]


# PICKS OF THE CASES ON A CORNER'S OWN TABLE
def test_wanted_picks_follow_the_trained_mode():
    read = tables()
    # stand-in picks: long at 1, 2, 0 and short at 0, 0 (a failed verify), 2 (tt, slow, fast)
    long_first = logic_bench.wanted_picks(read, 0)
    assert [long_first[f"late_answer_restart_{corner}_preset"] for corner in logic_bench.CORNERS] == [1, 2, 0]
    assert [long_first[f"mode_change_in_window_{corner}_preset"] for corner in logic_bench.CORNERS] == [0, 0, 2]
    short_first = logic_bench.wanted_picks(read, 1)
    assert [short_first[f"late_answer_restart_{corner}_preset"] for corner in logic_bench.CORNERS] == [0, 0, 2]
    assert [short_first[f"mode_change_in_window_{corner}_preset"] for corner in logic_bench.CORNERS] == [1, 2, 0]
    assert long_first["train_slow_long_preset"] == 2 and long_first["train_fast_short_preset"] == 2


def test_check_picks_counts_a_wrong_or_missing_pick():
    read = tables()
    figures = dict(logic_bench.wanted_picks(read, 0), train_mode=0)
    assert logic_bench.check_picks(read, figures) == 0
    assert logic_bench.check_picks(read, dict(figures, late_answer_restart_slow_preset=0)) == 1
    missing = dict(figures)
    del missing["mode_change_in_window_fast_preset"]
    assert logic_bench.check_picks(read, missing) == 1
    # the other mode's picks under train_mode 1 disagree at every corner
    assert logic_bench.check_picks(read, dict(figures, train_mode=1)) == 6
    assert logic_bench.check_picks(read, {k: v for k, v in figures.items() if k != "train_mode"}) == 1


def test_bench_counts_a_missing_corner():
    folder = RUNS / "missing"
    files = hand_files(folder)
    del files["slow"]
    failures, printed = logic_bench.run(folder, files, tables())
    assert failures >= 1 and "zpd_code_slow" not in printed


def test_bench_counts_a_missing_count_table():
    folder = RUNS / "no_table"
    failures, printed = logic_bench.run(folder, hand_files(folder), ValueError("no counts file"))
    assert failures >= len(logic_bench.TRAIN_CASES)
    assert "train_tt_long_preset" not in printed


def test_bench_counts_a_missing_corner_table():
    folder = RUNS / "no_slow_table"
    read = tables()
    del read["slow"]
    failures, _ = logic_bench.run(folder, hand_files(folder), read)
    assert failures >= 2


def test_main_fails_without_count_table(tmp_path, capsys):
    code = logic_bench.main(["--figures", "hand", "--folder", str(RUNS / "main_no_table"),
                             "--presets", str(PRESETS), "--counts", str(tmp_path / "none.json")])
    out = capsys.readouterr().out
    assert code != 0
    assert "failures = 0" not in out


PATCHES = sorted((ROOT / "tests/faults").glob("logic_*.patch")) + sorted((ROOT / "tests/faults").glob("tx_train_*.patch"))


def test_training_fault_patches_are_listed():
    assert (ROOT / "tests/faults/tx_train_largest_count.patch") in PATCHES
    assert (ROOT / "tests/faults/tx_train_any_tag.patch") in PATCHES


@pytest.mark.parametrize("jobs", ["0", "all"])
def test_zq_jobs_refuse_a_garbled_value(monkeypatch, jobs):
    monkeypatch.setenv("ZQ_JOBS", jobs)
    with pytest.raises(SystemExit):
        logic_bench.corner_figures(RUNS / "zq_jobs", "hand")


def test_zq_jobs_of_one_still_give_every_corner(monkeypatch):
    monkeypatch.setenv("ZQ_JOBS", "1")
    folder = RUNS / "zq_jobs_one"
    folder.mkdir(parents=True, exist_ok=True)
    files, errors = logic_bench.corner_figures(folder, "hand")
    assert set(files) == set(logic_bench.CORNERS) and not errors
