import argparse
import math
import re
import statistics
import sys
from pathlib import Path

SAMPLE = re.compile(r"_sample_(\d+)$")
SIGNED = ("crossing_rise_ps", "crossing_fall_ps")
WORST = "crossing_ps"
ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|failed!|simulation\(s\) aborted")


def read_run(path):
    """The crossing figures that one run of the clk_buf bench printed, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"missing run log {path}")
    text = path.read_text(errors="replace")
    found = ERROR.search(text)
    if found:
        raise ValueError(f"{path}: ngspice reported '{found.group(0).strip()}'")
    figures = {}
    for name in (*SIGNED, WORST):
        values = re.findall(rf"(?m)^{name} = (\S+)[ \t]*$", text)
        if len(values) != 1:
            raise ValueError(f"{path}: {name} is printed {len(values)} times, not once")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise ValueError(f"{path}: {name} = {values[0]} is not a number") from None
        if not math.isfinite(figures[name]):
            raise ValueError(f"{path}: {name} is not finite")
    if figures[WORST] < 0:
        raise ValueError(f"{path}: {WORST} is negative")
    return figures


def read_samples(folder, count):
    """{sample: figures} of the runs sample 1 to count in the bench's run folder, every one present."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"missing run folder {folder}")
    runs = {}
    for place in folder.iterdir():
        match = SAMPLE.search(place.name)
        if match:
            runs[int(match.group(1))] = place / "run.log"
    wanted = set(range(1, count + 1))
    if set(runs) != wanted:
        missing = sorted(wanted - set(runs))
        extra = sorted(set(runs) - wanted)
        raise ValueError(f"{folder} holds samples {sorted(runs)[:3]}...: missing {missing[:5]}, unexpected {extra[:5]}")
    return {sample: read_run(path) for sample, path in sorted(runs.items())}


def spread(samples):
    """Mean and sigma of each signed crossing, and the worst magnitude with its sample."""
    if len(samples) < 2:
        raise ValueError("a spread needs two samples or more")
    figures = {"samples": len(samples)}
    for name in SIGNED:
        values = [run[name] for run in samples.values()]
        figures[f"{name}_mean"] = statistics.fmean(values)
        figures[f"{name}_sigma"] = statistics.stdev(values)
    sample, run = max(samples.items(), key=lambda item: item[1][WORST])
    figures[f"{WORST}_worst"] = run[WORST]
    figures["worst_sample"] = sample
    return figures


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
    parser = argparse.ArgumentParser(description="Spread of the clk_buf crossing over mismatch samples.")
    parser.add_argument("folder", help="run folder of the clk_buf bench")
    parser.add_argument("--samples", type=int, default=64)
    parser.add_argument("--cpu", help="output of /usr/bin/time -f '%%U %%S' for the runs")
    args = parser.parse_args(argv)
    figures = spread(read_samples(args.folder, args.samples))
    if args.cpu:
        figures["cpu_s"] = read_cpu(args.cpu)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
