import argparse
import json
import sys
from pathlib import Path

from model import counts

OUTPUT = counts.ROOT / "doc" / "plots" / "train_counts.png"
MARKERS = {"tt": "o", "slow": "s", "fast": "^"}


def read(table_file, presets_file):
    """Counts of every corner and mode from the count table, checked against the preset table."""
    stored = counts.read_presets(presets_file)
    lengths = {mode: len(stored[f"{mode}_mode"]["presets"]) for mode in counts.MODES}
    table = {corner: counts.read_table(table_file, corner, lengths) for corner in counts.CORNERS}
    return table, stored


def plot(table, stored, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(counts.MODES), figsize=(7.5, 3.5), dpi=100)
    for axis, mode in zip(axes, counts.MODES):
        for corner in counts.CORNERS:
            values = table[corner][mode]
            chosen = counts.pick(values)
            line, = axis.plot(range(len(values)), values, marker=MARKERS[corner], label=corner)
            axis.plot([chosen], [values[chosen]], marker="*", markersize=14, color=line.get_color(),
                      markeredgecolor="black", linestyle="none")
        entry = stored[f"{mode}_mode"]
        axis.set_title(f"{mode} mode, threshold {entry['threshold_mv']:g} mV", fontsize=9)
        axis.set_xlabel("preset (family)", fontsize=8)
        axis.set_ylabel(f"count, {len(counts.PHASE_OFFSETS_UI)} instants of {counts.WINDOW_BITS} bits", fontsize=8)
        axis.set_xticks(range(len(entry["presets"])))
        axis.set_xticklabels([f"{index}\n({code['family']})" for index, code in enumerate(entry["presets"])])
        axis.set_yscale("symlog", linthresh=1)
        axis.set_ylim(0, 2 * len(counts.PHASE_OFFSETS_UI) * counts.WINDOW_BITS)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle(f"Back-channel count of each preset, star the one kept (model, make counts): {counts.WINDOW_BITS}-bit "
                    f"PRBS15 window\ncounted at the best instant and 0.1 UI either side, noise "
                    f"{stored['noise_mv_rms']:g} mV rms. Families: 1 T/2 target, 2 T target,\n3 T target on pre2, "
                    f"main and post2, 4 T/2 target on those", fontsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", type=Path, default=counts.TABLE_FILE)
    parser.add_argument("--presets", type=Path, default=counts.PRESETS_FILE)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    options = parser.parse_args(argv)
    table, stored = read(options.table, options.presets)
    plot(table, stored, options.output)
    print(f"wrote {options.output} from {options.table} ({json.loads(options.table.read_text())['generated_by']})")


if __name__ == "__main__":
    sys.exit(main())
