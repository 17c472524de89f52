import argparse
import os
import sys
from pathlib import Path

import numpy as np

from model import budget, fir

UI = fir.UI
ROOT = Path(__file__).resolve().parent.parent


def scan(corner, run=None):
    """Worst-case eye of the long channel at each sampling instant, with the long-mode codes of the
    corner applied to transistor tap edges simulated there, or taken from a model bench run there."""
    os.environ["SIGNOFF_CORNER"] = corner
    from benches import lane_bench, spice

    if run:
        from model import compare, plot_compare
        code, _, _, far = compare.run_far_edges(plot_compare.model_folder(run, corner), corner, ("long",))["long"]
    else:
        folder = ROOT / "build" / "model" / "bathtub" / corner
        codes, trim = lane_bench.corner_codes(folder)
        _, far = lane_bench.far_end_pulses(folder, codes, trim, channels=("long",))["long"]
        code = codes["long"]
    instants, heights, _ = budget.eye_scan(far, fir.weights(code))
    time = far[fir.MAIN]["rise"][0]
    costs = budget.aggressor_costs("long", time, spice.corner()["vdd"])
    bench = sum(np.array([budget.cost_at(time, cost, instant, budget.BENCH_DELAY) for instant in instants])
                for cost in costs.values())
    worst = sum(float(cost.max()) for cost in costs.values())
    return instants, heights, bench, worst, code


def plot(instants, heights, bench, worst, code, corner, path, source="simulated by this script"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    best = instants[int(np.argmax(heights))]
    phase = (instants - best) / UI
    rate = budget.bathtub(instants, heights - worst)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 5.0), dpi=100, sharex=True)
    upper.plot(phase, 1e3 * heights, label="no crosstalk")
    upper.plot(phase, 1e3 * (heights - bench), "--", label="both aggressors at the bench phase")
    upper.plot(phase, 1e3 * (heights - worst), ":", label="both aggressors at their worst phase")
    upper.axhline(0, color="black", linewidth=0.6)
    upper.set_ylim(bottom=min(-50, 1e3 * (heights - worst).max() - 100))
    upper.set_ylabel("worst-case eye (mVppd)", fontsize=8)
    upper.legend(fontsize=7)

    lower.semilogy(phase, rate)
    lower.axhline(budget.BER, color="black", linewidth=0.6)
    lower.set_ylim(1e-30, 1)
    lower.set_ylabel("estimated error rate", fontsize=8)
    lower.set_xlabel("sampling instant from the best (UI)", fontsize=8)
    for axis in (upper, lower):
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)

    weights = " ".join(f"{int(value):+d}" for value in fir.weights(code))
    figure.suptitle(f"Long channel, {corner} corner, long-mode codes {weights} (python3 -m model.plot_bathtub)\n"
                    "model: peak distortion over every bit pattern, rising and falling transistor tap edges\n"
                    f"{source}; rate with both aggressors at their worst phase and random\n"
                    "jitter of 1 ps rms TX and 1 ps rms clock (an estimate)", fontsize=7)
    lower.set_xlim(-0.6, 0.6)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--run", help="take the tap edges of this model bench run instead of simulating them")
    parser.add_argument("--output", type=Path, default=None)
    options = parser.parse_args(argv)
    output = options.output or ROOT / "doc" / "plots" / f"bathtub_long_{options.corner}.png"

    instants, heights, bench, worst, code = scan(options.corner, options.run)
    width, _ = budget.open_width(instants, heights - worst)
    print(f"cursor_less_isi_mvppd = {1e3 * heights.max():.6g}")
    print(f"eye_worst_mvppd = {1e3 * (heights.max() - worst):.6g}")
    print(f"timing_margin_ui = {(width - budget.rj_width()) / UI:.6g}")
    source = f"of the model run in {options.run}" if options.run else "simulated by this script"
    plot(instants, heights, bench, worst, code, options.corner, output, source)
    print(f"wrote {output}")


if __name__ == "__main__":
    sys.exit(main())
