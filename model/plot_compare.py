import argparse
import sys
from pathlib import Path

import numpy as np

from model import budget, compare, fir

UI = fir.UI
ROOT = Path(__file__).resolve().parent.parent
LABELS = {"half_baud": "T/2 set (stored)", "baud": "T-spaced 5-tap stand-in", "three_tap": "3-tap set (family 3)"}
STYLES = {"half_baud": "-", "baud": "--", "three_tap": "-."}
COLOURS = {"half_baud": "tab:blue", "baud": "tab:orange", "three_tap": "tab:green"}


def model_folder(run, corner):
    """The model bench's own folder inside a signoff run folder, or the run folder itself."""
    run = Path(run)
    for place in (run / "spec" / "model" / corner / "model", run):
        if (place / "edges_long").is_dir():
            return place
    raise SystemExit(f"{run} holds no model run at the {corner} corner")


def scans(run, corner):
    """Eye scans of both sets on both channels from the pad edges of one model run, with the
    figures of each set and its codes."""
    from benches import spice

    vdd = spice.corner(corner)["vdd"]
    found = {}
    for name, (code, tau2, _, far) in compare.run_far_edges(model_folder(run, corner), corner).items():
        figures, solved = compare.comparison(name, far, code, tau2, vdd)
        crosstalk = compare.worst_crosstalk(name, far, vdd)
        sets = {}
        for label, chosen in (("half_baud", code), ("baud", solved["baud"]), ("three_tap", solved["three_tap"])):
            instants, heights, _ = budget.eye_scan(far, fir.weights(chosen), UI, compare.SETS[label])
            sets[label] = (instants, heights, fir.weights(chosen))
        found[name] = (sets, crosstalk, figures)
    return found


def plot(found, run, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, len(found), figsize=(8.0, 6.0), dpi=90)
    for column, (name, (sets, crosstalk, figures)) in enumerate(found.items()):
        upper, lower = axes[0, column], axes[1, column]
        reach = 0.6
        for label, (instants, heights, weights) in sets.items():
            best = instants[int(np.argmax(heights))]
            phase = (instants - best) / UI
            units = " ".join(f"{int(value):+d}" for value in weights)
            style = dict(linestyle=STYLES[label], color=COLOURS[label])
            upper.plot(phase, 1e3 * heights, **style, label=f"{LABELS[label]}, no crosstalk")
            upper.plot(phase, 1e3 * (heights - crosstalk), **style, alpha=0.45,
                       label=f"{LABELS[label]}, both aggressors")
            margin = figures[f"{label}_timing_margin_ui"]
            lower.semilogy(phase, budget.bathtub(instants, heights - crosstalk), **style,
                           label=f"{LABELS[label]} {units}, S {figures[f'{label}_sum_abs']:.2f}, "
                                 f"margin {margin:.3f} UI")
            _, bounds = budget.open_width(instants, heights - crosstalk)
            if bounds is not None:
                reach = max(reach, max(abs(edge - best) for edge in bounds) / UI + 0.1)
        upper.axhline(0, color="black", linewidth=0.6)
        upper.set_title(f"{name} channel", fontsize=9)
        upper.set_ylabel("worst-case eye (mVppd)", fontsize=8)
        upper.legend(fontsize=6)
        lower.axhline(budget.BER, color="black", linewidth=0.6)
        lower.set_ylim(1e-30, 1)
        lower.set_ylabel("estimated error rate, both aggressors", fontsize=8)
        lower.set_xlabel("sampling instant from the best (UI)", fontsize=8)
        lower.legend(fontsize=6, loc="lower center")
        for axis in (upper, lower):
            axis.tick_params(labelsize=7)
            axis.grid(alpha=0.3)
            axis.set_xlim(-reach, reach)
    figure.suptitle(f"T/2 against T-spaced codes on the same driver, {corner} corner, tap edges of the model bench "
                    f"run in\n"
                    f"{run}\n"
                    "model: peak distortion over every bit pattern on transistor sst_driver edges, "
                    "aggressors at their worst phase;\nrate estimated with 1 ps rms TX and 1 ps rms "
                    "clock random jitter (python3 -m model.plot_compare)", fontsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="folder of a model run (signoff sim ... model --out RUN)")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--output", type=Path, default=None)
    options = parser.parse_args(argv)
    output = options.output or ROOT / "doc" / "plots" / f"t2_against_t_{options.corner}.png"

    found = scans(options.run, options.corner)
    for name, (_, _, figures) in found.items():
        for key, value in figures.items():
            print(f"{name}_{key} = {value:.6g}")
    plot(found, options.run, options.corner, output)
    print(f"wrote {output}")


if __name__ == "__main__":
    sys.exit(main())
