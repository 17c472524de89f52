import shutil
from pathlib import Path

import pytest

from benches import flow_bench

# Test input: report excerpts typed in the format of the flow's final stage (not flow output)
CASES = Path(__file__).resolve().parent / "cases" / "flow"
CORNERS = (CASES / "corners.rpt").read_text()


def run_folder(tmp_path, skip=()):
    """A finished run's folder, built from the excerpts, with the files in skip left out."""
    files = {"reports": {"6_finish_corners.rpt": "corners.rpt"},
             "logs": {"5_2_route.log": "route.log", "5_2_route.json": "route.json"},
             "results": {"6_final.sdc": "final.sdc"}}
    for kind, names in files.items():
        folder = tmp_path / kind / flow_bench.STAGE_PATH
        folder.mkdir(parents=True, exist_ok=True)
        for name, case in names.items():
            if name not in skip:
                shutil.copy(CASES / case, folder / name)
    return tmp_path


def write(work, kind, name, text):
    (work / kind / flow_bench.STAGE_PATH / name).write_text(text)


# SLACKS

def test_worst_slack_of_each_side_and_corner():
    slacks = flow_bench.worst_slacks(CORNERS)
    assert slacks[("max", "slow")] == pytest.approx(0.79)      # worst path second
    assert slacks[("min", "slow")] == pytest.approx(0.13)      # worst path first
    assert slacks[("max", "fast")] == pytest.approx(1.25)      # worst path second
    assert slacks[("min", "fast")] == pytest.approx(-0.04)     # violated, stays negative


def test_sessions_with_one_corner_name_none_in_their_paths():
    bare = "\n".join(line for line in CORNERS.splitlines() if not line.startswith("Corner:"))
    assert flow_bench.worst_slacks(bare) == flow_bench.worst_slacks(CORNERS)


def test_order_of_sections_does_not_matter():
    sections = CORNERS.split("\n==========================================================================\n")
    turned = "\n==========================================================================\n".join(
        [sections[0]] + sections[:0:-1])
    assert flow_bench.worst_slacks(turned) == flow_bench.worst_slacks(CORNERS)


def test_missing_corner_fails():
    cut = CORNERS.index("finish report_checks -path_delay max -corner fast")
    with pytest.raises(flow_bench.FlowError, match="corner fast"):
        flow_bench.worst_slacks(CORNERS[:cut])


def test_garbled_slack_fails():
    garbled = CORNERS.replace("           0.47   slack (MET)", "           0.4?7   slack (MET)")
    assert garbled != CORNERS
    with pytest.raises(flow_bench.FlowError, match="unreadable"):
        flow_bench.worst_slacks(garbled)


def test_path_of_the_other_corner_fails():
    swapped = CORNERS.replace("Path Type: min\nCorner: slow", "Path Type: min\nCorner: fast", 1)
    with pytest.raises(flow_bench.FlowError, match="under the slow section"):
        flow_bench.worst_slacks(swapped)


def test_verdict_against_sign_fails():
    wrong = CORNERS.replace("-0.04   slack (VIOLATED)", "0.04   slack (VIOLATED)")
    with pytest.raises(flow_bench.FlowError, match="disagree"):
        flow_bench.worst_slacks(wrong)


def test_section_without_paths_fails():
    empty = ("finish report_checks -path_delay max -corner slow\nNo paths found.\n"
             + CORNERS[CORNERS.index("=====", 10):])
    with pytest.raises(flow_bench.FlowError, match="no path"):
        flow_bench.worst_slacks(empty)


# ROUTE

def test_route_violations_after_the_last_iteration():
    text = (CASES / "route.log").read_text()
    assert flow_bench.route_violations(text) == 0
    assert flow_bench.route_violations(text.replace("violations = 0.", "violations = 3.")) == 3


def test_route_log_without_count_fails():
    with pytest.raises(flow_bench.FlowError, match="no violation count"):
        flow_bench.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_garbled_route_count_fails():
    text = (CASES / "route.log").read_text().replace("violations = 0.", "violations = O.")
    with pytest.raises(flow_bench.FlowError, match="unreadable"):
        flow_bench.route_violations(text)


# WHOLE RUN

def test_figures_of_a_run(tmp_path):
    found = flow_bench.figures(run_folder(tmp_path))
    assert found == {"route_violations": 0,
                     "setup_slack_slow_ns": pytest.approx(0.79), "hold_slack_slow_ns": pytest.approx(0.13),
                     "setup_slack_fast_ns": pytest.approx(1.25), "hold_slack_fast_ns": pytest.approx(-0.04)}


@pytest.mark.parametrize("name", ["6_finish_corners.rpt", "5_2_route.log", "5_2_route.json", "6_final.sdc"])
def test_missing_file_fails(tmp_path, name):
    with pytest.raises(flow_bench.FlowError, match="missing"):
        flow_bench.figures(run_folder(tmp_path, skip=[name]))


def test_constraints_without_derate_fail(tmp_path):
    work = run_folder(tmp_path)
    write(work, "results", "6_final.sdc", (CASES / "final.sdc").read_text().replace("-late 1.0500", "-late 1.0000"))
    with pytest.raises(flow_bench.FlowError, match="derate"):
        flow_bench.figures(work)


def test_metrics_against_log_fail(tmp_path):
    work = run_folder(tmp_path)
    write(work, "logs", "5_2_route.json", '{"detailedroute__route__drc_errors": 2}')
    with pytest.raises(flow_bench.FlowError, match="disagree"):
        flow_bench.figures(work)


def test_bench_prints_no_figure_on_failure(tmp_path, capsys):
    work = run_folder(tmp_path, skip=["6_finish_corners.rpt"])
    assert flow_bench.main(["--read", str(work)]) == 1
    assert " = " not in capsys.readouterr().out


def test_bench_prints_five_figures(tmp_path, capsys):
    assert flow_bench.main(["--read", str(run_folder(tmp_path))]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert lines == ["route_violations = 0", "setup_slack_slow_ns = 0.790", "hold_slack_slow_ns = 0.130",
                     "setup_slack_fast_ns = 1.250", "hold_slack_fast_ns = -0.040"]
