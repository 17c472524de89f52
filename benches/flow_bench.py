"""Runs tx_logic through the kit's OpenROAD flow and prints the figures of its final reports.

python3 -m benches.flow_bench               run the flow into $SIGNOFF_DIR/flow (build/flow by hand)
python3 -m benches.flow_bench --read DIR    only read the reports of a finished run in DIR
"""
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run_flow.sh"
STAGE_PATH = Path("ihp-sg13g2") / "tx_logic" / "base"
CORNERS = ("slow", "fast")
SIDES = {"max": "setup", "min": "hold"}

SECTION = re.compile(r"^finish report_checks -path_delay (\S+) -corner (\S+)\s*$", re.M)
CORNER_LINE = re.compile(r"^Corner:\s*(\S+)\s*$")
SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATIONS = re.compile(r"Number of violations = (\S+?)\.?\s*$", re.M)
DERATES = (re.compile(r"^set_timing_derate\b.*-early\b.*\b0\.95\d*\s*$", re.M),
           re.compile(r"^set_timing_derate\b.*-late\b.*\b1\.05\d*\s*$", re.M))


class FlowError(Exception):
    pass


def run_folder():
    base = os.environ.get("SIGNOFF_DIR")
    return Path(base) / "flow" if base else ROOT / "build" / "flow"


# READING

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise FlowError(f"empty report {path}")
    return text


def worst_slacks(text):
    """{(side, corner): worst slack in ns} from report_checks sections, one per side and corner."""
    headers = list(SECTION.finditer(text))
    found = {}
    for index, header in enumerate(headers):
        side, corner = header.group(1), header.group(2)
        if side not in SIDES:
            raise FlowError(f"unknown path side {side!r}")
        end = headers[index + 1].start() if index + 1 < len(headers) else len(text)
        body = text[header.end():end]
        slacks = []
        path_corner = None
        for line in body.splitlines():
            named = CORNER_LINE.match(line)
            if named:
                path_corner = named.group(1)
                continue
            if "slack (" not in line:
                continue
            matched = SLACK_LINE.match(line)
            if not matched:
                raise FlowError(f"unreadable slack line {line.strip()!r}")
            try:
                value = float(matched.group(1))
            except ValueError:
                raise FlowError(f"unreadable slack line {line.strip()!r}") from None
            # A session with one corner names none in its paths
            if path_corner not in (None, corner):
                raise FlowError(f"a path of corner {path_corner} under the {corner} section")
            if (value < 0) != (matched.group(2) == "VIOLATED"):
                raise FlowError(f"slack and verdict disagree in {line.strip()!r}")
            slacks.append(value)
            path_corner = None
        if not slacks:
            raise FlowError(f"no path in the {side} section of corner {corner}")
        if (side, corner) in found:
            raise FlowError(f"two {side} sections of corner {corner}")
        found[(side, corner)] = min(slacks)
    for corner in CORNERS:
        for side in SIDES:
            if (side, corner) not in found:
                raise FlowError(f"no {side} paths of corner {corner}")
    return found


def route_violations(text):
    """Violations left after the last iteration of the detailed router."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise FlowError("the route log gives no violation count")
    try:
        return int(counts[-1])
    except ValueError:
        raise FlowError(f"unreadable violation count {counts[-1]!r}") from None


def route_metric(text):
    """The router's violation count in the flow's metrics of the route step."""
    try:
        metrics = json.loads(text)
        return int(metrics["detailedroute__route__drc_errors"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"route metrics unreadable: {error}") from None


def check_derates(text):
    for pattern in DERATES:
        if not pattern.search(text):
            raise FlowError("the final constraints lack the 5 % early and late derates")


def figures(work):
    """The five figures of a finished run in the flow folder work."""
    work = Path(work)
    logs = work / "logs" / STAGE_PATH
    reports = work / "reports" / STAGE_PATH
    results = work / "results" / STAGE_PATH

    check_derates(read_text(results / "6_final.sdc"))
    slacks = worst_slacks(read_text(reports / "6_finish_corners.rpt"))
    violations = route_violations(read_text(logs / "5_2_route.log"))
    if route_metric(read_text(logs / "5_2_route.json")) != violations:
        raise FlowError("the route log and its metrics disagree on the violation count")

    found = {"route_violations": violations}
    for corner in CORNERS:
        for side, kind in SIDES.items():
            found[f"{kind}_slack_{corner}_ns"] = slacks[(side, corner)]
    return found


# RUNNING

def run_flow(work):
    work.mkdir(parents=True, exist_ok=True)
    done = subprocess.run([str(SCRIPT), str(work)], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise FlowError(f"the flow stopped (exit {done.returncode}): {done.stderr.strip()[-2000:]}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--read", metavar="DIR", help="read a finished run instead of running the flow")
    args = parser.parse_args(argv)

    try:
        if args.read:
            work = Path(args.read).resolve()
        else:
            work = run_folder().resolve()
            run_flow(work)
        found = figures(work)
    except FlowError as error:
        print(f"# flow bench failed: {error}")
        return 1

    print(f"# flow run in {work}")
    for name, value in found.items():
        print(f"{name} = {value}" if name == "route_violations" else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
