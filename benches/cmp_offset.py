import argparse
import math
import os
import re
import statistics
import sys
from pathlib import Path

from benches import spice, zcal_bench, zq_sweep

FIGURES = ("offset_lo_mv", "offset_hi_mv", "cmp_offset_mv", "decision_ns", "cpu_s")
SPREAD = ("offset_lo_mv", "offset_hi_mv", "cmp_offset_mv")
LINE = re.compile(r"^(\w+) = (\S+)$")


def figures(params, cpu_s):
    """Offsets at both common modes, the larger of the two, the decision time and the run's CPU time."""
    lo, hi = params["offset_lo_v"] * 1e3, params["offset_hi_v"] * 1e3
    return {"offset_lo_mv": lo, "offset_hi_mv": hi, "cmp_offset_mv": zcal_bench.larger_magnitude(lo, hi),
            "decision_ns": params["decision_ns"], "cpu_s": cpu_s}


# SPREAD OVER SAMPLES

def read_run(log):
    """Figures printed by one run of this bench; raises ValueError if any is missing or garbled."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = LINE.match(line.strip())
        if match and match[1] in FIGURES:
            value = float(match[2])
            if not math.isfinite(value):
                raise ValueError(f"{log}: {match[1]} is {match[2]}")
            found[match[1]] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"{log} prints no {', '.join(missing)}")
    return found


def spread(values):
    """Mean, sample sigma and the band of mean plus or minus 3 sigma."""
    values = [float(value) for value in values]
    if len(values) < 2 or not all(map(math.isfinite, values)):
        raise ValueError("a spread needs at least two finite values")
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    return {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma}


def collect(folder):
    """Runs of this bench under a signoff spec folder, grouped by corner: {corner: [figures, ...]}."""
    runs = sorted(Path(folder).glob("cmp_offset/*_sample_*/command.log"))
    if not runs:
        raise ValueError(f"no sampled runs of cmp_offset under {folder}")
    groups = {}
    for log in runs:
        corner = log.parent.name.rsplit("_sample_", 1)[0]
        groups.setdefault(corner, []).append(read_run(log))
    return groups


def summary(folder):
    lines = []
    for corner, runs in collect(folder).items():
        lines.append(f"{corner}: {len(runs)} samples, {sum(run['cpu_s'] for run in runs):.0f} CPU-s, "
                     f"decision {max(run['decision_ns'] for run in runs):.3f} ns at most")
        for name in SPREAD:
            found = spread(run[name] for run in runs)
            lines.append(f"  {name}: mean {found['mean']:+.3f}, sigma {found['sigma']:.3f}, "
                         f"3 sigma band {found['low']:+.3f} to {found['high']:+.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Comparator offset with its selector and reference at both common "
                                                 "modes, or the spread of a sampled signoff run of this bench.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(spice.ROOT / "build" / "cmp_offset")))
    parser.add_argument("--summary", metavar="SPEC_FOLDER", help="print mean, sigma and band of the runs there")
    args = parser.parse_args(argv)
    if args.summary:
        print(summary(args.summary))
        return 0
    params = zq_sweep.measure(Path(args.folder).resolve())
    for name, value in figures(params, spice.cpu_seconds()).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
