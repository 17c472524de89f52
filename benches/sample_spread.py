import argparse
import json
import math
import re
import statistics
import sys
from pathlib import Path

SAMPLE = re.compile(r"_sample_(\d+)$")
EDGE_MODES = ("long", "short")
EDGE_TAPS = ("pre2", "pre1", "main", "post1", "post2")
EDGE_KINDS = {"rise": "rise_de", "fall": "fall_do"}     # the driver bench's edges that the model takes
ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|failed!|simulation\(s\) aborted")


def read_run(path, names):
    """{name: value} of the figures that one run printed as 'name = value', each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"missing run log {path}")
    text = path.read_text(errors="replace")
    found = ERROR.search(text)
    if found:
        raise ValueError(f"{path}: the run reported '{found.group(0).strip()}'")
    figures = {}
    for name in names:
        values = re.findall(rf"(?m)^{re.escape(name)} = (\S+)[ \t]*$", text)
        if len(values) != 1:
            raise ValueError(f"{path}: {name} is printed {len(values)} times, not once")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise ValueError(f"{path}: {name} = {values[0]} is not a number") from None
        if not math.isfinite(figures[name]):
            raise ValueError(f"{path}: {name} is not finite")
    return figures


def read_samples(folder, count, names, log="run.log"):
    """{sample: figures} of the runs sample 1 to count in a bench's run folder, every one present."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"missing run folder {folder}")
    runs = {}
    for place in folder.iterdir():
        match = SAMPLE.search(place.name)
        if match:
            runs[int(match.group(1))] = place / log
    wanted = set(range(1, count + 1))
    if set(runs) != wanted:
        missing = sorted(wanted - set(runs))
        extra = sorted(set(runs) - wanted)
        raise ValueError(f"{folder} holds samples {sorted(runs)[:3]}...: missing {missing[:5]}, unexpected {extra[:5]}")
    return {sample: read_run(path, names) for sample, path in sorted(runs.items())}


def spread(samples, names, limit=None):
    """Mean and sigma of each figure, its value of largest magnitude with the sample, and with a
    limit the count of samples whose magnitude lies beyond it."""
    if len(samples) < 2:
        raise ValueError("a spread needs two samples or more")
    figures = {"samples": len(samples)}
    for name in names:
        values = {sample: run[name] for sample, run in samples.items()}
        figures[f"{name}_mean"] = statistics.fmean(values.values())
        figures[f"{name}_sigma"] = statistics.stdev(values.values())
        sample, value = max(values.items(), key=lambda item: abs(item[1]))
        figures[f"{name}_worst"] = value
        figures[f"{name}_worst_sample"] = sample
        if limit is not None:
            figures[f"{name}_over_limit"] = sum(abs(value) > limit for value in values.values())
    return figures


def edge_names():
    """Slot errors that the driver bench prints for the edges that the model takes."""
    return [f"{mode}_{tap}_{edge}_ps" for mode in EDGE_MODES for tap in EDGE_TAPS for edge in EDGE_KINDS.values()]


def edge_sigmas(samples):
    """{mode: {tap: {"rise": ps, "fall": ps}}}, the sigma of each edge's slot error over the samples."""
    if len(samples) < 2:
        raise ValueError("a sigma needs two samples or more")
    return {mode: {tap: {kind: statistics.stdev(run[f"{mode}_{tap}_{edge}_ps"] for run in samples.values())
                         for kind, edge in EDGE_KINDS.items()}
                   for tap in EDGE_TAPS}
            for mode in EDGE_MODES}


def write_edge_sigmas(path, samples, folder):
    """The edge sigmas as the JSON file that model.eye_mismatch reads."""
    stored = {"generated_by": f"make tap_timing_mismatch (benches/sample_spread.py --edge-sigmas): sigma of the "
                              f"slot error of every tap's rise_de and fall_do edge at the pad over the "
                              f"{len(samples)} mismatch samples of the driver bench in {folder}",
              "samples": len(samples),
              "sigma_ps": edge_sigmas(samples)}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(stored, indent=1) + "\n")


def read_cpu(path):
    """User plus system seconds from a file written by /usr/bin/time -f '%U %S'."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"missing CPU time file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")
    words = lines[-1].split()
    try:
        user, system = (float(word) for word in words)
    except ValueError:
        raise ValueError(f"{path}: '{lines[-1]}' is not user and system seconds") from None
    return user + system


def main(argv=None):
    parser = argparse.ArgumentParser(description="Spread of a bench's printed figures over mismatch samples.")
    parser.add_argument("folder", help="run folder of the bench, holding CORNER_sample_N folders")
    parser.add_argument("--figure", action="append", required=True, help="a printed figure, once for each")
    parser.add_argument("--samples", type=int, default=64)
    parser.add_argument("--log", default="run.log", help="log of each run (command.log for a command bench)")
    parser.add_argument("--limit", type=float, help="count the samples whose magnitude lies beyond this")
    parser.add_argument("--cpu", help="output of /usr/bin/time -f '%%U %%S' for the runs")
    parser.add_argument("--edge-sigmas", help="write the sigma of each tap edge of the driver bench to this JSON file")
    args = parser.parse_args(argv)
    names = list(args.figure)
    if args.edge_sigmas:
        names += [name for name in edge_names() if name not in names]
    samples = read_samples(args.folder, args.samples, names, args.log)
    figures = spread(samples, args.figure, args.limit)
    if args.cpu:
        figures["cpu_s"] = read_cpu(args.cpu)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    if args.edge_sigmas:
        write_edge_sigmas(args.edge_sigmas, samples, args.folder)
        print(f"wrote {args.edge_sigmas}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
