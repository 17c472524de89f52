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
PRESETS_FILE = ROOT / "model/presets.json"
COUNTS_FILE = ROOT / "model/train_counts.json"
BENCH = ["tb/tb_logic_bench.sv"]
TRAIN_BENCH = ["tb/bc_far_end.sv", "tb/tb_train_bench.sv"]
RESET_BENCH = ["tb/bc_far_end.sv", "tb/tb_logic_reset.sv"]
MODES = ("long", "short")

# Every case the bench must open and close; one that does not close counts as a failure.
CASES = (["setup"] + [f"corner_{name}" for name in CORNERS]
         + ["beyond_below", "beyond_above", "pd_below", "pd_above", "pu_below", "pu_above",
            "inside_low_r", "inside_high_r", "valid_never", "valid_stops_in_pullup", "mode_change",
            "prbs"])
TRAIN_CASES = (["train_setup"] + [f"train_{corner}_{mode}" for corner in CORNERS for mode in MODES]
               + ["late", "stale", "fail", "fail_edge", "silent", "too_late", "stops_answering", "tie",
                  "mode_change", "restart", "before_ready"]
               + [f"{name}_{corner}" for corner in CORNERS
                  for name in ("late_answer_restart", "mode_change_in_window", "other_tag")]
               + [f"verify_fail_{corner}_{mode}_{kind}" for corner in CORNERS for mode in MODES
                  for kind in ("first", "tie")]
               + [f"verify_{name}_{corner}" for corner in CORNERS
                  for name in ("other_bit_timeout", "other_bit_answer", "timeout", "second_timeout",
                               "mode_change_second", "fail_preset0")]
               + ["verify_mode_change", "valid_stuck", "eight_presets", "one_preset"])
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
    # ZQ_JOBS caps the runs at once on a shared machine.
    jobs = os.environ.get("ZQ_JOBS", str(len(CORNERS)))
    if not jobs.isdigit() or int(jobs) < 1:
        raise SystemExit(f"ZQ_JOBS is {jobs!r}, not a whole number of runs")
    with ThreadPoolExecutor(max_workers=min(len(CORNERS), int(jobs))) as pool:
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


# COUNT TABLES

def _count(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= 0xFFFF:
        raise ValueError(f"{where}: {value!r} is not a 16-bit count")
    return value


def read_tables(presets_file=PRESETS_FILE, counts_file=COUNTS_FILE, codes_file=CODES_FILE):
    """{corner: {mode: (reference count, [(code set, count, verify count), ...])}}; raises ValueError on
    a missing or garbled file."""
    from model import codes_rtl

    files = {}
    for name, path in (("presets", presets_file), ("counts", counts_file), ("codes", codes_file)):
        path = Path(path)
        if not path.is_file():
            raise ValueError(f"no {name} file {path}")
        try:
            files[name] = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path} is not JSON: {error}") from None
    presets, counts = files["presets"], files["counts"]
    codes_rtl.check_presets(presets, files["codes"])
    if not isinstance(counts, dict) or not isinstance(counts.get("generated_by"), str):
        raise ValueError("the count table names no generator")
    if counts.get("window_bits") != presets["window_bits"]:
        raise ValueError(f"the count table's window_bits {counts.get('window_bits')!r} is not the presets' "
                         f"{presets['window_bits']}")
    corners = counts.get("corners")
    if not isinstance(corners, dict):
        raise ValueError("the count table has no corners")
    tables = {}
    for corner in CORNERS:
        if not isinstance(corners.get(corner), dict):
            raise ValueError(f"the count table has no corner {corner}")
        tables[corner] = {}
        for mode in MODES:
            sets = presets[f"{mode}_mode"]["presets"]
            found = {}
            for key in (mode, f"{mode}_verify"):
                values = corners[corner].get(key)
                if not isinstance(values, list) or len(values) != len(sets):
                    raise ValueError(f"{corner}.{key}: {len(sets)} counts wanted, one a preset")
                found[key] = [_count(value, f"{corner}.{key}[{index}]") for index, value in enumerate(values)]
            tables[corner][mode] = (presets[f"{mode}_mode"]["verify_reference_count"],
                                    list(zip(sets, found[mode], found[f"{mode}_verify"])))
    return tables


def write_table(table, path):
    """The testbench's count table of one corner (see tb/tb_train_bench.sv)."""
    lines = []
    for mode in MODES:
        reference, entries = table[mode]
        lines.append(f"{len(entries)} {reference}")
        for codes, count, verify in entries:
            fields = [f"{codes[tap][0]} {int(codes[tap][1])}" for tap in ("pre2", "pre1", "post1", "post2")]
            lines.append(" ".join(fields + [str(count), str(verify)]))
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def expected_pick(reference, counts, verify_counts):
    """(preset, train_fail) at the end of training. The smallest count is kept (the lower index on a
    tie) and verified. A verify count above the reference sets train_fail, and preset 0 is then
    loaded if its own verify count is smaller than the kept preset's."""
    if len(counts) != len(verify_counts) or not counts:
        raise ValueError("one count and one verify count a preset wanted")
    best = min(range(len(counts)), key=lambda index: (counts[index], index))
    if verify_counts[best] <= reference:
        return best, False
    return (0 if verify_counts[0] < verify_counts[best] else best), True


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



def checked_run(folder, sources, top, arguments, cases, label):
    """Compile and run one self-checking testbench: (misses, figures). A bench that does not run
    clean counts as one miss, and so does every failed check and every case left unclosed."""
    failures = 0
    try:
        image = logic_run.compile_bench(folder, sources, top)
        text = logic_run.run_image(image, arguments)
    except logic_run.LogicError as error:
        print(f"# {label} did not run clean: {error}")
        text = str(error)
        failures += 1
    for line in text.splitlines():
        if line.startswith("check ") and " FAIL" in line:
            print(f"# {line}")
    problems, unclosed, figures = count_bench(text, cases)
    for name in unclosed:
        print(f"# case {name} did not run to its end")
    return failures + problems, figures

def wanted_picks(tables, train_mode):
    """{figure: preset} that the rule gives the cases trained on a corner's own table. The late
    answer case trains the mode train_mode, and the mode change case the other one; a mode of one
    preset gets a written second preset in the late answer case, so that case is left out."""
    wanted = {}
    for corner in CORNERS:
        if corner not in tables:
            continue
        picks = {}
        for mode in MODES:
            reference, entries = tables[corner][mode]
            picks[mode] = (expected_pick(reference, [count for _, count, _ in entries],
                                         [verify for _, _, verify in entries])[0], len(entries))
            wanted[f"train_{corner}_{mode}_preset"] = picks[mode][0]
            # The verify fail cases move the best preset's verify count over the reference and
            # preset 0's below it or level with it. Where preset 0 has the smallest count, it is
            # moved above the next smallest.
            best = min(range(len(entries)), key=lambda index: (entries[index][1], index))
            if best == 0 and len(entries) > 1:
                best = min(range(1, len(entries)), key=lambda index: (entries[index][1], index))
            wanted[f"verify_fail_{corner}_{mode}_first_preset"] = 0
            wanted[f"verify_fail_{corner}_{mode}_tie_preset"] = best
        # preset 0 moved to the smallest count, its verify failed
        wanted[f"verify_fail_preset0_{corner}_preset"] = 0
        trained, other = MODES[train_mode], MODES[1 - train_mode]
        if picks[trained][1] > 1:
            wanted[f"late_answer_restart_{corner}_preset"] = picks[trained][0]
        wanted[f"mode_change_in_window_{corner}_preset"] = picks[other][0]
    return wanted


def check_picks(tables, figures):
    """Failures of the testbench's picks against the rule computed here from the same tables."""
    failures = 0
    for corner in CORNERS:
        if corner not in tables:
            print(f"# no count table of {corner}")
            failures += 1
    if figures.get("train_mode") not in (0, 1):
        print(f"# the training bench printed no train_mode ({figures.get('train_mode')})")
        return failures + 1
    for name, wanted in wanted_picks(tables, figures["train_mode"]).items():
        if figures.get(name) != wanted:
            print(f"# {name} = {figures.get(name)}, the rule gives {wanted}")
            failures += 1
    return failures


def run(folder, files, tables=None, cases=CASES, train_cases=TRAIN_CASES):
    """Run the benches; returns failures and the figures to print.

    tables is read_tables()'s result, or the error that reading the count tables raised."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = {name: Path(path).resolve() for name, path in files.items()}
    failures = 0
    printed = {}

    # MAIN BENCH
    arguments = [f"+figures_{name}={path}" for name, path in files.items()]
    arguments.append(f"+expect={expected_codes(folder / 'expected_codes.txt')}")
    problems, figures = checked_run(folder, BENCH, "tb_logic_bench", arguments, cases, "logic bench")
    failures += problems
    printed.update({key: value for key, value in figures.items()
                    if key.startswith(("zpd_code_", "zpu_code_", "cal_word_clocks_")) or key == "checks"
                    or key == "cal_fail_flagged" or key.endswith("_word_clocks")})

    # TRAINING BENCH
    if isinstance(tables, dict):
        arguments = [f"+table_{corner}={write_table(tables[corner], folder / f'count_table_{corner}.txt')}"
                     for corner in CORNERS if corner in tables]
    else:
        print(f"# no count tables: {tables}")
        failures += 1
        arguments = []
    if "tt" in files:
        arguments.append(f"+figures={files['tt']}")
    problems, figures = checked_run(folder, TRAIN_BENCH, "tb_train_bench", arguments, train_cases, "training bench")
    failures += problems
    printed["train_checks"] = figures.get("checks", 0)
    printed.update({key: value for key, value in figures.items() if key.endswith("_preset")})
    if isinstance(tables, dict):
        failures += check_picks(tables, figures)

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
    parser.add_argument("--presets", default=str(PRESETS_FILE), help="preset file (model/presets.json)")
    parser.add_argument("--counts", default=str(COUNTS_FILE), help="count table (model/train_counts.json)")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve() if args.folder else run_folder()
    folder.mkdir(parents=True, exist_ok=True)

    # A missing or garbled table is a failure of the bench, never a skipped case
    try:
        tables = read_tables(args.presets, args.counts)
        print(f"# count tables from {args.counts}, presets from {args.presets}")
    except ValueError as error:
        tables = error

    files, errors = corner_figures(folder, args.figures)
    failures, printed = run(folder, files, tables)
    for name, value in printed.items():
        print(f"{name} = {value}")
    print(f"failures = {failures}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    if errors:
        print(f"# transistor runs failed at {', '.join(errors)}")
        return 1
    if not isinstance(tables, dict):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
