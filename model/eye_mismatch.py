import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from model import compare, counts, fir

UI = fir.UI
MODES = ("long", "short")
KINDS = ("rise", "fall")
DRAWS = 64
SEED = 20260
FIGURES = (("cursor_less_isi_mvppd", "eye, no crosstalk (mVppd)", 1),
           ("eye_mvppd", "eye, both aggressors (mVppd)", 1),
           ("timing_margin_ui", "timing margin (UI)", 3),
           ("edge_spread_ui", "edge spread (UI)", 3))

# Rms of one tap edge under mismatch, from the 64 samples of make tap_timing_mismatch at tt (design
# notes, Tap timing under mismatch): 4.5 to 5.0 ps for a side tap's edges, of which the middle is
# taken, and about 2.5 ps for main's.
SIDE_EDGE_SIGMA = 4.75e-12
MAIN_EDGE_SIGMA = 2.5e-12


# SIGMAS

def recorded_sigmas():
    """{mode: (5, 2) array} of the recorded edge sigmas (s), rise and fall of every tap."""
    taps = np.array([MAIN_EDGE_SIGMA if index == fir.MAIN else SIDE_EDGE_SIGMA for index in range(len(fir.TAP_NAMES))])
    return {mode: np.repeat(taps[:, None], len(KINDS), axis=1) for mode in MODES}


def read_sigmas(path):
    """{mode: (5, 2) array} of edge sigmas (s) from the file that make tap_timing_mismatch writes;
    raises on a missing or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"missing sigma file {path}; run make tap_timing_mismatch")
    try:
        stored = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from None
    table = stored.get("sigma_ps") if isinstance(stored, dict) else None
    if not isinstance(table, dict):
        raise ValueError(f"{path} holds no sigma_ps table")
    found = {}
    for mode in MODES:
        entry = table.get(mode)
        if not isinstance(entry, dict):
            raise ValueError(f"{path} has no {mode} sigmas")
        values = np.empty((len(fir.TAP_NAMES), len(KINDS)))
        for index, tap in enumerate(fir.TAP_NAMES):
            for column, kind in enumerate(KINDS):
                value = entry.get(tap, {}).get(kind) if isinstance(entry.get(tap), dict) else None
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                        or value < 0:
                    raise ValueError(f"{path}: the {mode} sigma of {tap} {kind} is {value!r}")
                values[index, column] = 1e-12 * value
        found[mode] = values
    return found


# DRAWS

def shifted(time, volts, offset):
    """A response moved later by offset (s), held at its first and last values beyond the record."""
    volts = np.asarray(volts, dtype=float)
    if offset == 0:
        return volts.copy()
    return np.interp(np.asarray(time, dtype=float) - offset, time, volts, left=volts[0], right=volts[-1])


def moved_edges(far_edges, offsets):
    """Far-end edges with tap n's rise moved by offsets[n, 0] and its fall by offsets[n, 1]."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (len(fir.TAP_NAMES), len(KINDS)) or not np.all(np.isfinite(offsets)):
        raise ValueError("one finite offset is needed for the rise and the fall of each tap")
    moved = {}
    for index in range(len(fir.TAP_NAMES)):
        entry = far_edges.get(index, far_edges.get(fir.TAP_NAMES[index]))
        if not isinstance(entry, dict):
            raise ValueError(f"edges of tap {index} are missing")
        moved[index] = {}
        for column, kind in enumerate(KINDS):
            time, volts = entry[kind]
            moved[index][kind] = (time, shifted(time, volts, offsets[index, column]))
    return moved


def unit_draws(count=DRAWS, seed=SEED):
    """Standard normal offsets (count, 5, 2), one for each tap edge of every draw."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError("the number of draws must be a whole number of at least 1")
    return np.random.default_rng(seed).standard_normal((count, len(fir.TAP_NAMES), len(KINDS)))


def spread_figures(far_edges, weights, crosstalk, sigmas, draws):
    """Figures of one set on nominal edges and on every draw of moved edges: {figure: (nominal,
    [draw, ...])}. Every draw scales the same unit offsets by the sigmas, so sets judged with the
    same draws see the same dies."""
    sigmas = np.asarray(sigmas, dtype=float)
    nominal = compare.set_figures(far_edges, weights, crosstalk, UI / 2)
    drawn = [compare.set_figures(moved_edges(far_edges, sigmas * unit), weights, crosstalk, UI / 2)
             for unit in draws]
    return {key: (nominal[key], [figures[key] for figures in drawn]) for key in nominal}


def summary(nominal, values):
    """Nominal, min, mean and max of a figure over the draws."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("a summary needs finite values of at least one draw")
    return float(nominal), float(values.min()), float(values.mean()), float(values.max())


# SETS OF A RUN

def kept_set(mode, corner="slow", presets_file=counts.PRESETS_FILE, table_file=counts.TABLE_FILE):
    """Index and code set of the preset that training keeps at a corner, the pick of the count table."""
    entry = counts.read_presets(presets_file)[f"{mode}_mode"]
    table = counts.read_table(table_file, corner, {mode: len(entry["presets"])})
    index = counts.pick(table[mode])
    return index, entry["presets"][index]


def mismatch_table(run, corner="slow", sigmas=None, count=DRAWS, seed=SEED, presets_file=counts.PRESETS_FILE,
                   table_file=counts.TABLE_FILE):
    """[(mode, set label, codes, {figure: summary})] for each mode's stored set and kept preset."""
    from benches import spice
    from model import plot_compare

    sigmas = sigmas or recorded_sigmas()
    vdd = spice.corner(corner)["vdd"]
    draws = unit_draws(count, seed)
    rows = []
    for mode, (code, _, _, far) in compare.run_far_edges(plot_compare.model_folder(run, corner), corner).items():
        crosstalk = compare.worst_crosstalk(mode, far, vdd)
        index, preset = kept_set(mode, corner, presets_file, table_file)
        for label, chosen in (("stored", code), (f"preset {index}", preset)):
            weights = fir.weights(chosen)
            found = spread_figures(far, weights, crosstalk, sigmas[mode], draws)
            rows.append((mode, label, weights, {key: summary(*found[key]) for key, _, _ in FIGURES}))
    return rows


# REPORT

def rst_table(rows):
    """The rows as a reStructuredText simple table, a line for each set and figure."""
    header = ("mode", "set", "codes", "figure", "nominal", "min", "mean", "max")
    lines = []
    for mode, label, weights, figures in rows:
        codes = " ".join(f"{int(value):+d}" if index != fir.MAIN and value else f"{int(value)}"
                         for index, value in enumerate(weights))
        for key, name, places in FIGURES:
            lines.append((mode, label, codes, name, *(f"{value:.{places}f}" for value in figures[key])))
    return simple_table(header, lines)


def simple_table(header, lines):
    """A reStructuredText simple table of text cells."""
    widths = [max(len(line[column]) for line in [header] + lines) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(name.ljust(width) for name, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(text + [rule])


def sigma_text(sigmas):
    return "; ".join(f"{mode} " + ", ".join(f"{tap} {1e12 * values[index, 0]:.2f}/{1e12 * values[index, 1]:.2f}"
                                            for index, tap in enumerate(fir.TAP_NAMES))
                     for mode, values in sigmas.items())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model eye of the stored and kept sets with every tap edge "
                                                 "moved by Gaussian mismatch offsets.")
    parser.add_argument("run", type=Path, help="folder of a model run (signoff sim ... model --out RUN)")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--sigmas", type=Path, help="edge sigmas written by make tap_timing_mismatch")
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--seed", type=int, default=SEED)
    options = parser.parse_args(argv)

    sigmas = read_sigmas(options.sigmas) if options.sigmas else recorded_sigmas()
    source = options.sigmas or "recorded figures (4.75 ps a side-tap edge, 2.5 ps a main edge)"
    rows = mismatch_table(options.run, options.corner, sigmas, options.draws, options.seed)
    print(f"model run {options.run}, {options.corner} corner, {options.draws} draws, seed {options.seed}")
    print(f"edge sigmas (ps, rise/fall) from {source}: {sigma_text(sigmas)}")
    print(rst_table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
