import json
import re
import sys
from pathlib import Path

from model import counts

GENERATED_BY = ("make counts (benches/make_counts.py): model bench at tt, slow and fast (signoff sim "
                "signoff/orcfirdriver.toml model --corner tt,slow,fast), the expected three-phase count of every "
                "preset (best instant and 0.1 UI either side) over the 4096-bit PRBS15 window with both aggressors "
                "at the bench phase, at the mode's ranking threshold and at its verify threshold (long_verify, short_verify)")
FIGURE = re.compile(r"^(long|short)_preset(\d+)_(count|verify_count) = (\S+)$", re.M)
KEYS = tuple(key for mode in counts.MODES for key in (mode, f"{mode}_verify"))


def corner_counts(folder, figures=None):
    """{corner: {mode: [count, ...], mode_verify: [count, ...]}} from the counts.json that each model run wrote in its folder,
    checked against the counts the run printed where it printed any. figures, a dict, gets the
    preset figures that each run wrote beside its counts, by corner."""
    found = {}
    for path in sorted(Path(folder).rglob("counts.json")):
        try:
            entry = json.loads(path.read_text())
            corner, values = entry["corner"], entry["counts"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise ValueError(f"{path} is not a corner's counts: {error}") from None
        if corner in found:
            raise ValueError(f"two runs in {folder} hold counts at {corner}")
        if not isinstance(values, dict) or set(values) != set(KEYS):
            raise ValueError(f"{path} does not hold the ranking and verify counts of both modes")
        for key in KEYS:
            if not values[key] or any(isinstance(count, bool) or not isinstance(count, int) for count in values[key]):
                raise ValueError(f"{path}: {key} counts are not whole numbers")
        for mode in counts.MODES:
            if len(values[mode]) != len(values[f"{mode}_verify"]):
                raise ValueError(f"{path} holds {len(values[mode])} {mode} counts and "
                                 f"{len(values[mode + '_verify'])} verify counts")
        printed = printed_counts(path.parent.parent)
        if printed and printed != values:
            raise ValueError(f"the counts printed at {corner} differ from {path}")
        found[corner] = values
        if figures is not None:
            figures[corner] = entry.get("figures", {})
    missing = [corner for corner in counts.CORNERS if corner not in found]
    if missing:
        raise ValueError(f"no model run in {folder} holds counts at {', '.join(missing)}")
    return found


def printed_counts(folder):
    """{mode: [count, ...], mode_verify: [count, ...]} that the run's own log printed, or {} if it
    printed none."""
    found = {}
    for log in sorted(Path(folder).glob("*.log")):
        for mode, index, kind, value in FIGURE.findall(log.read_text(errors="replace")):
            key = mode if kind == "count" else f"{mode}_verify"
            found.setdefault(key, {})[int(index)] = int(float(value))
    return {mode: [values[index] for index in sorted(values)] for mode, values in found.items()}


def table_text(found):
    table = {"generated_by": GENERATED_BY, "window_bits": counts.WINDOW_BITS,
             "corners": {corner: found[corner] for corner in counts.CORNERS}}
    return json.dumps(table, indent=1) + "\n"


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m benches.make_counts SIGNOFF_OUT_FOLDER")
    figures = {}
    found = corner_counts(argv[1], figures)
    stored = counts.read_presets()
    for corner, values in found.items():
        for mode in counts.MODES:
            if len(values[mode]) != len(stored[f"{mode}_mode"]["presets"]):
                raise SystemExit(f"{corner}: {len(values[mode])} {mode} counts for "
                                 f"{len(stored[f'{mode}_mode']['presets'])} presets; run make counts on this table")
    counts.TABLE_FILE.write_text(table_text(found))
    for corner in counts.CORNERS:
        for mode in counts.MODES:
            chosen = counts.pick(found[corner][mode])
            print(f"{corner} {mode}: counts {found[corner][mode]}, pick {chosen}, verify counts "
                  f"{found[corner][mode + '_verify']}, the pick's {found[corner][mode + '_verify'][chosen]} against "
                  f"the reference {stored[f'{mode}_mode']['verify_reference_count']}")
    for line in figure_lines(figures, stored):
        print(line)
    print(f"wrote {counts.TABLE_FILE}")


FIGURE_COLUMNS = (("cursor_less_isi_mvppd", "eye no xtalk", "{:.1f}"), ("eye_mvppd", "eye xtalk", "{:.1f}"),
                  ("edge_spread_ui", "spread", "{:.3f}"), ("timing_margin_ui", "margin", "{:.3f}"),
                  ("sum_abs", "S", "{:.3f}"), ("count", "count", "{:.0f}"),
                  ("verify_count", "verify", "{:.0f}"))


def figure_lines(figures, stored):
    """Each preset's figures at each corner from the model runs, as text lines."""
    lines = []
    for corner in counts.CORNERS:
        found = figures.get(corner, {})
        for mode in counts.MODES:
            lines.append(f"{corner} {mode}: " + ", ".join(label for _, label, _ in FIGURE_COLUMNS)
                         + f"; pick {found.get(f'{mode}_train_preset', '?')}")
            for index, code in enumerate(stored[f"{mode}_mode"]["presets"]):
                values = [found.get(f"{mode}_preset{index}_{key}") for key, _, _ in FIGURE_COLUMNS]
                text = ", ".join("-" if value is None else form.format(value)
                                 for value, (_, _, form) in zip(values, FIGURE_COLUMNS))
                lines.append(f"  {index} (family {code['family']}): {text}")
    return lines


if __name__ == "__main__":
    sys.exit(main(sys.argv))
