import argparse
import json
import os
import re
import sys
from pathlib import Path

from benches import logic_run, spice

ROOT = logic_run.ROOT
CORNERS = ("tt", "slow", "fast")
HAND_FIGURES = ROOT / "tests/cases/zq_params_hand.json"
CODES_FILE = ROOT / "model/codes.json"
BENCH = ["tb/tb_logic_bench.sv"]
RESET_BENCH = ["tb/tb_logic_reset.sv"]

# Every case the bench must open and close; one that does not close counts as a failure.
CASES = (["setup"] + [f"corner_{name}" for name in CORNERS]
         + ["beyond_below", "beyond_above", "pd_below", "pd_above", "pu_below", "pu_above",
            "inside_low_r", "inside_high_r", "valid_never", "valid_stops_in_pullup", "mode_change",
            "prbs"])
RESET_STARTS = ("x", "ones", "zeros", "alternate")

FIGURE = re.compile(r"^(\w+) = (-?\d+)$", re.M)


def run_folder():
    base = os.environ.get("SIGNOFF_DIR")
    folder = Path(base) / "logic" if base else ROOT / "build" / "logic" / "bench"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# INPUTS

def corner_figures(folder, source):
    """{corner: figures file} for the corners whose figures could be had, and the errors."""
    from concurrent.futures import ThreadPoolExecutor

    hand = json.loads(HAND_FIGURES.read_text()) if source == "hand" else None

    def figures(name):
        if hand is not None:
            params = hand[name]
        else:
            from benches import zq_sweep
            params = zq_sweep.measure(folder / f"zq_{name}", corner=name)
        return logic_run.write_figures(params, folder / f"zq_figures_{name}.txt")

    # The three corners are simulated side by side, because a planted fault reruns this bench alone.
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        pending = {name: pool.submit(figures, name) for name in CORNERS}
    files, errors = {}, {}
    for name, future in pending.items():
        try:
            files[name] = future.result()
            print(f"# {name}: figures from {'hand-written test input' if hand else 'zq_sweep'}")
        except Exception as error:           # counted: the corner's case cannot run
            errors[name] = f"{type(error).__name__}: {error}"
            print(f"# {name}: no figures: {errors[name]}")
    return files, errors


def expected_codes(path):
    """The stored code sets for the bench: magnitude and sign of each tap, long then short."""
    stored = json.loads(CODES_FILE.read_text())
    numbers = []
    for mode in ("long_mode", "short_mode"):
        for tap in ("pre2", "pre1", "post1", "post2"):
            magnitude, negative = stored[mode][tap]
            numbers.append(f"{int(magnitude)} {int(bool(negative))}")
    Path(path).write_text("\n".join(numbers) + "\n")
    return path


# COUNTING

def count_bench(text, cases=CASES):
    """Failures of the bench's output: FAIL lines, cases not closed, a missing end."""
    fails = len(re.findall(r"^check \S+ FAIL", text, re.M))
    passes = len(re.findall(r"^check \S+ pass", text, re.M))
    unclosed = [name for name in cases if f"case {name} end" not in text.splitlines()]
    finished = "bench done" in text.splitlines()
    figures = {name: int(value) for name, value in FIGURE.findall(text)}
    problems = fails + len(unclosed) + (0 if finished else 1)
    if finished and figures.get("bench_failures") != fails:
        problems += 1                          # the bench's own tally disagrees with its lines
    if passes + fails == 0:
        problems += 1
    return problems, unclosed, figures


def count_reset(text):
    """reset_unknowns and failures of the reset test."""
    lines = text.splitlines()
    figures = {name: int(value) for name, value in FIGURE.findall(text)}
    problems = 0
    for start in RESET_STARTS:
        if f"reset_unknowns_{start}" not in figures:
            problems += 1
    problems += figures.get("reset_not_ready", 1)
    if "reset test done" not in lines or "reset_unknowns" not in figures:
        problems += 1
    elif figures["reset_unknowns"] != sum(figures.get(f"reset_unknowns_{s}", 0) for s in RESET_STARTS):
        problems += 1
    return problems, figures


def run(folder, files, cases=CASES):
    """Run both benches; returns failures and the figures to print."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = {name: Path(path).resolve() for name, path in files.items()}
    failures = 0
    printed = {}

    # MAIN BENCH
    arguments = [f"+figures_{name}={path}" for name, path in files.items()]
    arguments.append(f"+expect={expected_codes(folder / 'expected_codes.txt')}")
    try:
        image = logic_run.compile_bench(folder, BENCH, "tb_logic_bench")
        text = logic_run.run_image(image, arguments)
    except logic_run.LogicError as error:
        print(f"# logic bench did not run clean: {error}")
        text = str(error)
        failures += 1
    for line in text.splitlines():
        if line.startswith("check ") and " FAIL" in line:
            print(f"# {line}")
    problems, unclosed, figures = count_bench(text, cases)
    failures += problems
    for name in unclosed:
        print(f"# case {name} did not run to its end")
    printed.update({key: value for key, value in figures.items()
                    if key.startswith(("zpd_code_", "zpu_code_", "cal_word_clocks_")) or key == "checks"
                    or key == "cal_fail_flagged" or key.endswith("_word_clocks")})

    # RESET TEST
    arguments = [f"+figures={files['tt']}"] if "tt" in files else []
    try:
        image = logic_run.compile_bench(folder, RESET_BENCH, "tb_logic_reset")
        text = logic_run.run_image(image, arguments)
    except logic_run.LogicError as error:
        print(f"# reset test did not run clean: {error}")
        text = str(error)
        failures += 1
    problems, figures = count_reset(text)
    failures += problems
    if "reset_unknowns" in figures and problems == 0:
        printed["reset_unknowns"] = figures["reset_unknowns"]
        for start in RESET_STARTS:
            printed[f"reset_unknowns_{start}"] = figures[f"reset_unknowns_{start}"]
    return failures, printed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--figures", choices=["zq", "hand"], default="zq")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve() if args.folder else run_folder()
    folder.mkdir(parents=True, exist_ok=True)

    files, errors = corner_figures(folder, args.figures)
    failures, printed = run(folder, files)
    for name, value in printed.items():
        print(f"{name} = {value}")
    print(f"failures = {failures}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    if errors:
        print(f"# transistor runs failed at {', '.join(errors)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
