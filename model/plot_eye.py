import argparse
import json
import sys
from pathlib import Path

import numpy as np

from benches import spice

ROOT = Path(__file__).resolve().parent.parent
UI = 400e-12
TITLES = {
    "long": "Long channel, both aggressors, {corner} corner\n"
            "transistor lane, extracted drawn blocks (lane bench), {bits} bits compared",
    "short": "Short channel, both aggressors, short-mode codes, {corner} corner\n"
             "transistor lane, short channel, extracted drawn blocks\n"
             "lane_short bench, {bits} bits compared",
}


def folded(time, volts, ui, t_first, count):
    """Traces of two UI each, centred on the bit boundaries from t_first."""
    span = np.linspace(-ui, ui, 201)
    traces = [np.interp(t_first + k * ui + span, time, volts) for k in range(1, count - 1)]
    return span, np.array(traces)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="lane run folder holding far.txt and alignment.json")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--channel", choices=sorted(TITLES), default="long")
    parser.add_argument("--output", type=Path)
    options = parser.parse_args(argv)
    if options.output is None:
        stem = "lane_eye" if options.channel == "long" else "lane_short_eye"
        options.output = ROOT / "doc" / "plots" / f"{stem}_{options.corner}.png"

    time, (far, _) = spice.read_wrdata(options.folder / "far.txt", 2)
    alignment = json.loads((options.folder / "alignment.json").read_text())
    span, traces = folded(time, far, UI, alignment["t_first"], alignment["compared"])

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(4.5, 3.0), dpi=100)
    for trace in traces:
        axis.plot(span / UI, trace * 1e3, color="tab:blue", alpha=0.15, linewidth=0.7)
    axis.set_xlabel("time (UI)", fontsize=8)
    axis.set_ylabel("far-end differential (mV)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.set_title(TITLES[options.channel].format(corner=options.corner, bits=alignment["compared"]), fontsize=7)
    figure.tight_layout()
    options.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.output)
    plt.close(figure)
    print(f"wrote {options.output}")


if __name__ == "__main__":
    sys.exit(main())
