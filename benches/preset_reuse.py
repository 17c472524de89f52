import argparse
import hashlib
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import driver_pulse, make_codes, slice_setup, spice
from model import compare, counts, edges, fir, presets

UI = fir.UI
FOLDER = spice.ROOT / "build" / "preset_reuse"
TIMING_LIMIT_PS = 10.0
FIGURES = ("count", "eye_mvppd", "eye_width_ui", "peak_eye_mvppd")
GENERATED_BY = ("make preset_reuse (benches/preset_reuse.py): every preset's own tap responses and tap timing "
                "against the reused responses of preset 0, drawn blocks as extracted")
OUTPUT_STAGE = ("circuits/code_bus.spice", "circuits/levels/sst_driver.spice",
                *(f"circuits/seg_select{weight}.spice" for weight in (1, 2, 4, 8, 16)),
                *(f"circuits/sst_unit{weight}.spice" for weight in (1, 2, 4, 8, 16)))


def output_stage_digest(root=spice.ROOT):
    """SHA-256 of the output stage's leaves, which set every tap's pad timing."""
    digest = hashlib.sha256()
    for name in OUTPUT_STAGE:
        path = Path(root) / name
        if not path.is_file():
            raise spice.SimulationError(f"missing output stage source {path}")
        digest.update(name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


# TABLE

def load_presets(path):
    """The preset table of both modes; a missing or garbled table raises."""
    return counts.read_presets(path)


def check_preset0(table, stored):
    """Preset 0 of each mode must be the set that tx_logic loads, since its responses are the ones reused."""
    for mode in counts.MODES:
        first = table[f"{mode}_mode"]["presets"][0]
        if not presets.same_codes(first, stored[mode]):
            raise SystemExit(f"tx_logic loads {presets.code_text(stored[mode])} in {mode} mode, not preset 0 "
                             f"({presets.code_text(first)}); run make rtl_codes")


# RUNS

def preset_folder(folder, mode, index):
    return Path(folder) / f"{mode}_preset{index}"


def simulate(table, trim, jobs, folder=FOLDER, model=True):
    """Own model edges and timing edges of every preset, at most jobs simulations at once.

    The model edges keep the zero-tap rule of applied_codes, so a tap at zero still has a response.
    The timing runs load each preset exactly as training does and simulate only the taps it drives.
    Each tap is its own call of run_taps, because run_taps starts every tap it is given at once.
    Returns {(mode, index): {tap: (responses, shaped, step)}} of the timing runs; the model edges
    stay in each preset's folder.
    """
    codes = [(mode, index, code) for mode in counts.MODES for index, code in enumerate(table[f"{mode}_mode"]["presets"])]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        model_runs = [pool.submit(driver_pulse.run_taps, preset_folder(folder, mode, index) / "edges",
                                  driver_pulse.applied_codes(code), trim, "model", (tap,))
                      for mode, index, code in codes if model for tap in driver_pulse.TAPS]
        timing_runs = {}
        for mode, index, code in codes:
            loaded = driver_pulse.loaded_codes(code)
            for tap in driver_pulse.driven_taps(loaded):
                timing_runs[(mode, index, tap)] = pool.submit(driver_pulse.run_taps,
                                                              preset_folder(folder, mode, index) / "timing", loaded,
                                                              trim, "full", (tap,))
        for run in model_runs:
            run.result()
        found = {}
        for (mode, index, tap), run in timing_runs.items():
            found.setdefault((mode, index), {})[tap] = run.result()[tap]
    return found


def preset_edges(folder, code, corner):
    """Pad edges of one preset read back from its run folder; a folder without them raises."""
    return compare.run_edges(Path(folder) / "edges", code, corner)


# TAP TIMING

def timing(found):
    """tap_skew and pulse_width_error of one code set (ps) over the taps it drives, with the edge and
    pulse that set them and the taps that drive no unit."""
    if driver_pulse.MAIN not in found:
        raise ValueError("a timing run without main")
    _, _, errors, widths = driver_pulse.timing_figures(found)
    edge = max(errors, key=lambda key: abs(errors[key]))
    pulse = max(widths, key=lambda key: abs(widths[key] - driver_pulse.WIDTH_TARGET))
    return {"not_driven": [name for tap, name in driver_pulse.TAPS.items() if tap not in found],
            "tap_skew_ps": abs(errors[edge]) * 1e12,
            "skew_edge": f"{driver_pulse.TAPS[edge[0]]} {edge[1]}", "skew_ps": errors[edge] * 1e12,
            "pulse_width_error_ps": abs(widths[pulse] - driver_pulse.WIDTH_TARGET) * 1e12,
            "width_pulse": f"{driver_pulse.TAPS[pulse[0]]} {pulse[1]}", "width_ps": widths[pulse] * 1e12}


# COMPARISON

def mode_context(mode, far, vdd, victim, aggressors, entry, sigma_v):
    """What every set of one mode is judged against: the window's bits, the crosstalk pulses at the
    bench phase, both aggressors' worst-phase cost, and the table's threshold and noise."""
    time, pulses = counts.crosstalk_pulses(mode, far, vdd)
    return {"victim": victim, "aggressors": aggressors, "crosstalk_time": time, "crosstalk": pulses,
            "worst_crosstalk_v": compare.worst_crosstalk(mode, far, vdd),
            "threshold_v": entry["threshold_mv"] * 1e-3, "sigma_v": sigma_v}


def set_figures(far, weights, context):
    """Three-phase count, window eye and width, and peak-distortion eye of one set of weights on
    far-end edges."""
    samples = counts.window(far, weights, context["victim"], context["crosstalk_time"], context["crosstalk"],
                            context["aggressors"])
    peak = compare.set_figures(far, weights, context["worst_crosstalk_v"], UI / 2)
    return {"count": counts.window_count(samples, context["threshold_v"], context["sigma_v"]),
            "eye_mvppd": 1e3 * samples.height_v, "eye_width_ui": samples.width_ui,
            "peak_eye_mvppd": peak["eye_mvppd"]}


def reuse_error(reused, own):
    """Each figure with the reused responses less that with the preset's own."""
    return {key: reused[key] - own[key] for key in FIGURES}


def largest_error(rows, key):
    """The row whose error of reuse in key is largest in magnitude, and that error with its sign; the
    first such row on a tie."""
    if not rows:
        raise ValueError("no presets to compare")
    row = max(rows, key=lambda row: abs(row["error"][key]))
    return row, row["error"][key]


def picks(rows, mode):
    """Preset that the smallest count picks in a mode, with the reused and with the own responses."""
    chosen = [row for row in rows if row["mode"] == mode]
    if not chosen or [row["preset"] for row in chosen] != list(range(len(chosen))):
        raise ValueError(f"the {mode} presets are missing or out of order")
    return {source: counts.pick([row[source]["count"] for row in chosen]) for source in ("reused", "own")}


# REPORT

def timing_text(taps):
    idle = f"; {', '.join(taps['not_driven'])} not driven" if taps["not_driven"] else ""
    return (f"tap_skew {taps['tap_skew_ps']:.2f} ps ({taps['skew_edge']}), "
            f"pulse_width_error {taps['pulse_width_error_ps']:.2f} ps ({taps['width_pulse']}){idle}")


def row_text(row):
    head = f"{row['mode']} preset {row['preset']} (family {row['family']}, {row['codes']}): "
    if "own" not in row:
        return head + timing_text(row["timing"])
    own, reused = row["own"], row["reused"]
    return (head + f"count {reused['count']} reused, {own['count']} own; "
            f"window eye {reused['eye_mvppd']:.1f} / {own['eye_mvppd']:.1f} mVppd, "
            f"{reused['eye_width_ui']:.3f} / {own['eye_width_ui']:.3f} UI; "
            f"peak-distortion eye {reused['peak_eye_mvppd']:.1f} / {own['peak_eye_mvppd']:.1f} mVppd; "
            + timing_text(row["timing"]))


def summary(rows, timing_only=False):
    found = {"timing_over_limit": []}
    if not timing_only:
        found["largest_error"], found["picks"] = {}, {}
        for key in FIGURES:
            row, error = largest_error(rows, key)
            found["largest_error"][key] = {"mode": row["mode"], "preset": row["preset"], "error": error}
        for mode in counts.MODES:
            found["picks"][mode] = picks(rows, mode)
    for row in rows:
        for key in ("tap_skew_ps", "pulse_width_error_ps"):
            if row["timing"][key] > TIMING_LIMIT_PS:
                found["timing_over_limit"].append({"mode": row["mode"], "preset": row["preset"], "figure": key,
                                                   "value": row["timing"][key]})
    return found


def print_summary(found):
    units = {"count": "", "eye_mvppd": " mVppd", "eye_width_ui": " UI", "peak_eye_mvppd": " mVppd"}
    for key, entry in found.get("largest_error", {}).items():
        print(f"largest error of reuse in {key}: {entry['error']:+.4g}{units[key]} "
              f"({entry['mode']} preset {entry['preset']})")
    for mode, chosen in found.get("picks", {}).items():
        change = "changes" if chosen["own"] != chosen["reused"] else "holds"
        print(f"{mode} pick: preset {chosen['reused']} reused, preset {chosen['own']} own, so the pick {change}")
    for entry in found["timing_over_limit"]:
        print(f"{entry['mode']} preset {entry['preset']}: {entry['figure']} {entry['value']:.2f} over "
              f"{TIMING_LIMIT_PS:g} ps")


def committed_counts(table, corner, path=counts.TABLE_FILE):
    """Counts of the committed table at this corner, which must hold every preset of the table."""
    lengths = {mode: len(table[f"{mode}_mode"]["presets"]) for mode in counts.MODES}
    return counts.read_table(path, corner, lengths)


def table_diff(rows, committed):
    """Largest difference between the reused counts and the committed ones."""
    found = {mode: [row["reused"]["count"] for row in rows if row["mode"] == mode] for mode in counts.MODES}
    return counts.table_diff(found, committed)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Error of reusing preset 0's tap responses for every preset.")
    parser.add_argument("extracted", help="folder of the extracted drawn blocks")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--timing-only", action="store_true",
                        help="tap timing alone, without the model edges and the reuse figures")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise SystemExit("--jobs must be at least 1")
    corner = spice.corner_name()
    table = load_presets(counts.PRESETS_FILE)

    # NETLIST AND TRIM
    FOLDER.mkdir(parents=True, exist_ok=True)
    os.environ["SIGNOFF_NETLIST"] = str(make_codes.extracted_netlist(FOLDER, args.extracted))
    spice.require_extracted()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        os.environ.pop(name, None)
    setup = slice_setup.calibrated(FOLDER / "setup")
    trim = setup["trim"]
    check_preset0(table, setup["codes"])
    print(f"{corner}: trim zpu {trim['zpu']}, zpd {trim['zpd']}, presets long "
          f"{len(table['long_mode']['presets'])}, short {len(table['short_mode']['presets'])}")

    # SIMULATIONS
    found = simulate(table, trim, args.jobs, model=not args.timing_only)

    # FIGURES
    vdd = spice.corner()["vdd"]
    victim, aggressors = counts.window_patterns()
    sigma = table["noise_mv_rms"] * 1e-3
    rows = []
    for mode in counts.MODES:
        entry = table[f"{mode}_mode"]
        if not args.timing_only:
            far = {index: edges.far_end_edges(mode, preset_edges(preset_folder(FOLDER, mode, index), code, corner))
                   for index, code in enumerate(entry["presets"])}
            context = mode_context(mode, far[0], vdd, victim, aggressors, entry, sigma)
        for index, code in enumerate(entry["presets"]):
            row = {"mode": mode, "preset": index, "family": code["family"], "codes": presets.code_text(code),
                   "code": presets.code_entry(code), "timing": timing(found[(mode, index)])}
            if not args.timing_only:
                weights = fir.weights(code)
                row["reused"] = set_figures(far[0], weights, context)
                row["own"] = set_figures(far[index], weights, context)
                row["error"] = reuse_error(row["reused"], row["own"])
            rows.append(row)
            print(row_text(row), flush=True)

    # SUMMARY
    totals = summary(rows, args.timing_only)
    print_summary(totals)
    result = {"generated_by": GENERATED_BY, "corner": corner, "presets_generated_by": table["generated_by"],
              "timing_only": args.timing_only, "drawn_sources_sha256": spice.drawn_digest(),
              "output_stage_sha256": output_stage_digest(), "trim": trim, "jobs": args.jobs,
              "threshold_mv": {mode: table[f"{mode}_mode"]["threshold_mv"] for mode in counts.MODES},
              "noise_mv_rms": table["noise_mv_rms"], "rows": rows, **totals, "cpu_s": spice.cpu_seconds()}
    path = FOLDER / "summary.json"
    path.write_text(json.dumps(result, indent=1) + "\n")
    print(f"wrote {path}")
    if args.timing_only:
        print(f"cpu_s = {result['cpu_s']:.0f}")
        return 0

    # COMMITTED COUNT TABLE
    # Read once the summary is written, so that a stale table stops the run without losing it.
    result["table_diff"] = table_diff(rows, committed_counts(table, corner))
    path.write_text(json.dumps(result, indent=1) + "\n")
    print(f"reused counts against the committed count table at {corner}: largest difference {result['table_diff']}")
    print(f"cpu_s = {result['cpu_s']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
