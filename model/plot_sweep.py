import argparse
import sys
from pathlib import Path

import numpy as np

from model import eye_model, fir

UI = fir.UI
CHANNELS = ("long", "short")
ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "plots" / "tau2_sweep.png"


# INPUTS

def transistor_pulses():
    """Far-end pulses of every tap on both channels, from the rising and falling tap edges simulated at
    the corner with the code set of each channel's mode applied."""
    try:
        from benches import lane_bench, spice
        from model import edges
    except ImportError as error:
        raise SystemExit(f"cannot build the sweep from transistor pulses: {error}")
    corner = spice.corner_name()
    folder = ROOT / "build" / "model" / "sweep"
    codes, trim = lane_bench.corner_codes(folder)
    responses = lane_bench.far_end_pulses(folder, codes, trim)
    far = {name: edges.pulses(responses[name][1]) for name in CHANNELS}
    return far, spice.corner()["vdd"], f"model, fed by transistor tap edges at the {corner} corner"


def run_pulses(run, corner):
    """Far-end pulses of every tap on both channels from the tap edges of one model bench run at the
    corner (a signoff run folder or the model bench's own folder)."""
    from benches import spice
    from model import compare, edges, plot_compare

    found = compare.run_far_edges(plot_compare.model_folder(run, corner), corner)
    far = {name: edges.pulses(found[name][3]) for name in CHANNELS}
    return far, spice.corner(corner)["vdd"], f"model, fed by the transistor tap edges of the model run in {run} at {corner}"


def ideal_driver_pulses():
    """Stand-in for the transistor pulses: a one-UI pad pulse of 1.2 V full scale per 84 units,
    with 50 ps edges, the same for every tap, through the channel model."""
    time = np.arange(0.0, 3e-9, 1e-12)
    edge, start = 50e-12, 100e-12
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - UI) / edge, 0, 1)
    pad = {index: (time, 1.2 / fir.UNITS * (rise - fall)) for index in range(len(fir.TAP_NAMES))}
    far = {name: fir.far_end_taps(name, pad) for name in CHANNELS}
    return far, 1.2, "model, fed by ideal driver pulses (1.2 Vppd at the pad, 50 ps edges), not transistors"


# SWEEPS

def sweeps(far):
    """S of the T/2 set and of the T-spaced set, for full-scale taps (84 units)."""
    scaled = fir.full_scale(far)
    half = fir.sweep(fir.half_baud_set(scaled), UI, UI / 2, fir.HALF_BAUD_WINDOW)
    baud = fir.sweep(fir.baud_set(scaled), UI, UI, fir.BAUD_WINDOW)
    chosen = fir.choose(*half)
    return half, baud, chosen


def plot(results, caption, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import FuncFormatter

    plain = FuncFormatter(lambda value, _: f"{value:g}" if f"{value:g}"[0] in "1235" else "")

    figure, axes = plt.subplots(1, len(results), figsize=(7.5, 3.0), dpi=100)
    for axis, (name, (half, baud, chosen)) in zip(np.atleast_1d(axes), results.items()):
        axis.plot(half[0], half[1], label="T/2 taps, edge target")
        axis.plot(baud[0], baud[1], "--", label="T taps, Kronecker target")
        axis.plot([chosen["tau2_ui"]], [chosen["S"]], "o", color="black", label="chosen codes")
        axis.set_title(f"{name} channel", fontsize=9)
        axis.set_xlabel("tau2 (UI)", fontsize=8)
        axis.set_ylabel("S = sum |c_n| (1/V)", fontsize=8)
        axis.tick_params(labelsize=7, which="both")
        axis.set_yscale("log")
        axis.yaxis.set_major_formatter(plain)
        axis.yaxis.set_minor_formatter(plain)
        axis.grid(alpha=0.3, which="both")
    np.atleast_1d(axes)[0].legend(fontsize=7)
    figure.suptitle(f"S against tau2 ({caption})", fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def report(results, far, vdd):
    for name, (half, baud, chosen) in results.items():
        print(f"{name}: T/2 smallest S {half[1].min():.4g} 1/V at {half[0][np.argmin(half[1])]:+.4f} UI, "
              f"T smallest S {baud[1].min():.4g} 1/V at {baud[0][np.argmin(baud[1])]:+.4f} UI")
        taps = " ".join(f"{tap}={'-' if chosen[tap][1] else '+'}{chosen[tap][0]}"
                        for tap in ("pre2", "pre1", "post1", "post2"))
        print(f"{name}: codes at tau2 {chosen['tau2_ui']:+.4f} UI, S {chosen['S']:.4g} 1/V: "
              f"{taps} main={chosen['main']}")
        alone, crossed = eye_model.mode_eyes(name, far[name], chosen, vdd)
        print(f"{name}: peak-distortion eye {alone * 1e3:.1f} mVppd, {crossed * 1e3:.1f} mVppd with both aggressors")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--ideal-driver", action="store_true", help="ideal pad pulses instead of transistor pulses")
    parser.add_argument("--run", help="take the tap edges of this model bench run instead of simulating them")
    parser.add_argument("--corner", default="tt", help="corner of the run's edges, with --run")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    options = parser.parse_args(argv)

    if options.ideal_driver:
        far, vdd, caption = ideal_driver_pulses()
    elif options.run:
        far, vdd, caption = run_pulses(options.run, options.corner)
    else:
        far, vdd, caption = transistor_pulses()
    results = {name: sweeps(far[name]) for name in CHANNELS}
    report(results, far, vdd)
    plot(results, caption, options.output)
    print(f"wrote {options.output}")


if __name__ == "__main__":
    sys.exit(main())
