import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from benches import logic_bench, logic_run

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/logic" / f"bench_tests_{os.getpid()}"
HAND = json.loads((ROOT / "tests/cases/zq_params_hand.json").read_text())


def hand_files(folder):
    folder.mkdir(parents=True, exist_ok=True)
    return {name: logic_run.write_figures(HAND[name], folder / f"zq_figures_{name}.txt")
            for name in logic_bench.CORNERS}


def clean_output():
    lines = []
    for name in logic_bench.CASES:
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


# RUNS ON THE HAND-WRITTEN FIGURES
def test_bench_passes_on_hand_figures(capsys):
    folder = RUNS / "clean"
    failures, printed = logic_bench.run(folder, hand_files(folder))
    assert failures == 0
    assert printed["cal_fail_flagged"] == 2
    assert printed["reset_unknowns"] == 0
    assert {f"zpd_code_{name}" for name in logic_bench.CORNERS} <= set(printed)


def test_bench_counts_a_missing_corner():
    folder = RUNS / "missing"
    files = hand_files(folder)
    del files["slow"]
    failures, printed = logic_bench.run(folder, files)
    assert failures >= 1 and "zpd_code_slow" not in printed


def test_planted_fault_is_caught(monkeypatch):
    """The committed fault patch, applied to a copy of the RTL, makes the bench fail."""
    copy = RUNS / "fault_copy"
    if copy.exists():
        shutil.rmtree(copy)
    for part in ("rtl", "tb", "tests/faults"):
        shutil.copytree(ROOT / part, copy / part)
    patches = sorted((ROOT / "tests/faults").glob("logic_*.patch"))
    assert patches
    for patch in patches:
        assert "deliberate test bug" in patch.read_text().splitlines()[0]
        done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    monkeypatch.setattr(logic_run, "ROOT", copy)
    folder = RUNS / "fault"
    failures, _ = logic_bench.run(folder, hand_files(folder))
    assert failures > 0
