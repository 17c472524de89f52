import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from model import budget, compare, eye_mismatch, fir

UI = fir.UI
SPACING = UI / 2
CHANNEL = "long"
# The last floor lies just above the 108 mVppd that both aggressors take at their worst phase at
# slow, so a set that meets it keeps its eye open with crosstalk.
FLOORS_MVPPD = (60.0, 100.0, 110.0)
SEED = 20261
ITERATIONS = 150        # generations
POPULATION = 12         # members a searched weight


# WEIGHTS
# Two spaces are searched. In "free" the five weights are any whose magnitudes sum to 84 with main
# positive, so another tap can carry the cursor. In "ranges" every side tap keeps its code range
# and main takes the rest, which is never under 8 units because the ranges sum to 76.

SPACES = ("free", "ranges")
SIDES = tuple(index for index in range(len(fir.TAP_NAMES)) if index != fir.MAIN)


def bounds(space):
    if space == "free":
        return [(0.0, 1.0) if index == fir.MAIN else (-1.0, 1.0) for index in range(len(fir.TAP_NAMES))]
    if space == "ranges":
        return [(-fir.MAGNITUDE_LIMIT[fir.TAP_NAMES[index]], fir.MAGNITUDE_LIMIT[fir.TAP_NAMES[index]])
                for index in SIDES]
    raise ValueError(f"unknown weight space {space!r}, not one of {SPACES}")


def weights_of(point, space, units=fir.UNITS):
    """Signed units of the five taps from a search point, None when main is not positive. A free
    point is scaled so that its magnitudes sum to units; a ranges point holds the side taps' units."""
    point = np.asarray(point, dtype=float)
    size = len(fir.TAP_NAMES) if space == "free" else len(SIDES)
    bounds(space)
    if point.shape != (size,) or not np.all(np.isfinite(point)):
        raise ValueError(f"a {space} search point holds {size} finite values")
    if space == "ranges":
        weights = np.insert(point, fir.MAIN, units - np.abs(point).sum())
    else:
        total = float(np.abs(point).sum())
        weights = units * point / total if total > 0 else point
    return weights if weights[fir.MAIN] > 0 else None


def start_point(weights, space):
    """The search point of a weight set."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (len(fir.TAP_NAMES),) or not weights[fir.MAIN] > 0:
        raise ValueError("a starting set needs five weights with main positive")
    if space == "free":
        return weights / np.abs(weights).max()
    point = weights[list(SIDES)]
    if any(abs(value) > high for value, (_, high) in zip(point, bounds(space))):
        raise ValueError("a starting set lies outside the code ranges")
    return point


# OBJECTIVE

def checked_floor(floor):
    if isinstance(floor, bool) or not isinstance(floor, (int, float)) or not math.isfinite(floor) or floor < 0:
        raise ValueError(f"the eye floor must be a finite height of at least 0 V, not {floor!r}")
    return float(floor)


def spread_at_best(far_edges, weights):
    """Eye without crosstalk (V) and the edge spread (UI) at the eye's best instant, as the stretch
    figure takes it."""
    instants, heights, _ = budget.eye_scan(far_edges, weights, UI, SPACING)
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        return float(heights[best]), None
    return float(heights[best]), budget.edge_spread(far_edges, weights, instants[best], UI, SPACING) / UI


def objective(far_edges, floor, point, space="free"):
    """Edge spread (UI, at most 1) of a set whose eye without crosstalk is open and at least floor (V);
    2 plus the shortfall in V for any other set, so the search is led towards the floor."""
    weights = weights_of(point, space)
    if weights is None:
        return 10.0
    height, spread = spread_at_best(far_edges, weights)
    if spread is None or height < floor:
        return 2.0 + floor - min(height, floor)
    return float(spread)


# SEARCH

def search(far_edges, floor, crosstalk, space="free", starts=(), iterations=ITERATIONS, population=POPULATION,
           seed=SEED):
    """Least edge spread over continuous weights of the five T/2 taps in a space whose eye without
    crosstalk is at least floor (V), by differential evolution from a fixed seed, with the given
    weight sets among its first members.

    Returns {"floor_v", "space", "met", "weights", "figures", "evaluations"}. When no set met the
    floor, met is False and the weights and figures are those of the set nearest to it, which bound
    nothing."""
    floor = checked_floor(floor)
    for count in (iterations, population):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError("iterations and population are whole numbers of at least 1")
    limits = np.array(bounds(space))
    members = population * len(limits)
    if len(starts) > members:
        raise ValueError("more starting sets than members of the population")
    initial = np.random.default_rng(seed).uniform(limits[:, 0], limits[:, 1], size=(members, len(limits)))
    for row, start in enumerate(starts):
        initial[row] = start_point(start, space)
    result = differential_evolution(lambda point: objective(far_edges, floor, point, space), limits,
                                    maxiter=iterations, popsize=population, init=initial, tol=0, atol=0,
                                    polish=False, rng=np.random.default_rng(seed), workers=1)
    weights = weights_of(result.x, space)
    figures = compare.set_figures(far_edges, weights, crosstalk, SPACING) if weights is not None else None
    return {"floor_v": floor, "space": space, "met": weights is not None and result.fun <= 1.0,
            "weights": weights, "figures": figures, "evaluations": int(result.nfev)}


def run_bound(run, corner="slow", floors_mvppd=FLOORS_MVPPD, spaces=SPACES, iterations=ITERATIONS,
              population=POPULATION, seed=SEED):
    """The search in each space at each floor on the long channel's edges of a model run, seeded
    with the stored set and every preset of the long mode."""
    from benches import spice
    from model import counts, plot_compare

    code, _, _, far = compare.run_far_edges(plot_compare.model_folder(run, corner), corner, (CHANNEL,))[CHANNEL]
    crosstalk = compare.worst_crosstalk(CHANNEL, far, spice.corner(corner)["vdd"])
    starts = [fir.weights(code)] + [fir.weights(preset) for preset in
                                    counts.read_presets()[f"{CHANNEL}_mode"]["presets"]]
    return [search(far, 1e-3 * floor, crosstalk, space, starts, iterations, population, seed)
            for space in spaces for floor in floors_mvppd]


# REPORT

def rst_table(results):
    header = ("weights", "floor (mVppd)", "weights (pre2, pre1, main, post1, post2)", "edge spread (UI)",
              "eye, no crosstalk (mVppd)", "eye, both aggressors (mVppd)", "timing margin (UI)")
    lines = []
    for found in results:
        floor = f"{1e3 * found['floor_v']:.0f}"
        if not found["met"]:
            lines.append((found["space"], floor, "no set meets the floor", "none", "", "", ""))
            continue
        figures = found["figures"]
        lines.append((found["space"], floor, ", ".join(f"{value:+.1f}" for value in found["weights"]),
                      f"{figures['edge_spread_ui']:.3f}", f"{figures['cursor_less_isi_mvppd']:.1f}",
                      f"{figures['eye_mvppd']:.1f}", f"{figures['timing_margin_ui']:.3f}"))
    return eye_mismatch.simple_table(header, lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Least long-channel edge spread of five T/2 taps over "
                                                 "continuous weights, under a floor on the eye without crosstalk.")
    parser.add_argument("run", type=Path, help="folder of a model run (signoff sim ... model --out RUN)")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--floor", type=float, action="append", help="eye floor in mVppd, once for each")
    parser.add_argument("--space", choices=SPACES, action="append", help="weight space, once for each")
    parser.add_argument("--iterations", type=int, default=ITERATIONS)
    parser.add_argument("--population", type=int, default=POPULATION)
    parser.add_argument("--seed", type=int, default=SEED)
    options = parser.parse_args(argv)

    floors = tuple(options.floor) if options.floor else FLOORS_MVPPD
    spaces = tuple(options.space) if options.space else SPACES
    results = run_bound(options.run, options.corner, floors, spaces, options.iterations, options.population,
                        options.seed)
    print(f"model run {options.run}, {options.corner} corner, long channel, differential evolution: seed "
          f"{options.seed}, {options.iterations} generations, {options.population} members a weight searched, "
          f"{sum(found['evaluations'] for found in results)} sets judged")
    print("weights: free = any five with magnitudes summing to 84 and main positive; "
          "ranges = side taps within their code ranges, main the rest")
    print(rst_table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
