import json
import os
import sys
from pathlib import Path

import numpy as np

from benches import lane_bench, make_codes, preset_reuse, slice_setup, spice
from model import compare, counts, edges, fir, presets

FOLDER = spice.ROOT / "build" / "presets"
TIMING_FILE = preset_reuse.FOLDER / "summary.json"
GENERATED_BY = ("make presets (benches/make_presets.py): a tt tau2 sweep of each of the four preset families on "
                "transistor tap edges with the drawn blocks as extracted and the stored set of each mode applied, "
                "presets admitted on the model's 4096-bit PRBS15 window eye with both aggressors at the bench phase "
                "(long: eye at slow, width at tt, slow and fast; short: both at all three), three-phase counts, and each "
                "mode's verify threshold (half its limit eye) with the reference count of preset 0's slow window "
                "scaled to the limit eye")


# CORNER RESPONSES

def corner_context(corner, stored, reuse=False):
    """Far-end edges of both modes at a corner, simulated with the stored sets and the corner's trim,
    and the crosstalk pulses of both aggressors.

    The modes are simulated one after the other, five tap runs at a time. With reuse set, the pad
    edges of an earlier run in the same folder are read back instead (compare.run_edges refuses
    edges simulated with another code set)."""
    os.environ["SIGNOFF_CORNER"] = corner
    folder = FOLDER / corner
    if reuse:
        responses = {}
        for mode in lane_bench.MODES:
            pad = compare.run_edges(folder / f"edges_{mode}", stored[mode], corner)
            responses[mode] = (pad, edges.far_end_edges(mode, pad))
        print(f"{corner}: pad edges read back from {folder}")
    else:
        setup = slice_setup.calibrated(folder / "setup")
        for mode in lane_bench.MODES:
            if not presets.same_codes(setup["codes"][mode], stored[mode]):
                raise SystemExit(f"tx_logic loads {presets.code_text(setup['codes'][mode])} in {mode} mode at "
                                 f"{corner}, not the stored {presets.code_text(stored[mode])}; run make rtl_codes")
        responses = {}
        for mode in lane_bench.MODES:
            responses.update(lane_bench.far_end_pulses(folder, stored, setup["trim"], channels=(mode,)))
        print(f"{corner}: trim zpu {setup['trim']['zpu']}, zpd {setup['trim']['zpd']}, "
              f"cpu_s {spice.cpu_seconds():.0f}")
    vdd = spice.corner()["vdd"]
    context = {}
    for mode, (_, far) in responses.items():
        time, pulses = counts.crosstalk_pulses(mode, far, vdd)
        context[mode] = {"far": far, "crosstalk_time": time, "crosstalk": pulses}
    return context


class Judge:
    """Window eye of a code set at every corner, kept for the counts."""

    def __init__(self, mode, contexts, victim, aggressors):
        self.mode = mode
        self.contexts = contexts
        self.victim = victim
        self.aggressors = aggressors
        self.windows = {}

    def window(self, code, corner):
        key = (tuple(fir.weights(code).astype(int)), corner)
        if key not in self.windows:
            context = self.contexts[corner][self.mode]
            self.windows[key] = counts.window(context["far"], fir.weights(code), self.victim,
                                              context["crosstalk_time"], context["crosstalk"], self.aggressors)
        return self.windows[key]

    def __call__(self, code):
        found = {corner: self.window(code, corner) for corner in self.contexts}
        figures = {"eye_mvppd": {corner: 1e3 * window.height_v for corner, window in found.items()},
                   "eye_width_ui": {corner: window.width_ui for corner, window in found.items()}}
        return presets.meets(self.mode, figures), figures


# TAP TIMING

def read_timing(path=TIMING_FILE):
    """The preset reuse summary that admission reads, which must come from slow and from the drawn
    blocks and output stage as they stand; a missing, stale or garbled summary raises."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"missing {path}; run make preset_reuse, or PRESETS_ARGS=--no-timing for the first pass")
    try:
        summary = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"garbled reuse summary {path}: {error}") from None
    if not isinstance(summary, dict):
        raise ValueError(f"garbled reuse summary {path}")
    if summary.get("corner") != "slow":
        raise ValueError(f"the reuse summary {path} is from {summary.get('corner')!r}, not slow")
    for key, digest in (("drawn_sources_sha256", spice.drawn_digest()),
                        ("output_stage_sha256", preset_reuse.output_stage_digest())):
        if summary.get(key) != digest:
            raise SystemExit(f"the reuse summary {path} was made on other sources ({key}); run make preset_reuse")
    for mode in lane_bench.MODES:
        presets.timing_rows(summary, mode)
    return summary


def timing_judge(summary, mode):
    """The reason a candidate of one mode is refused on its tap timing, or None."""
    rows = presets.timing_rows(summary, mode)
    return lambda code: presets.timing_reason(code, rows)


# REPORT

def eye_text(figures):
    return ", ".join(f"{corner} {figures['eye_mvppd'][corner]:.1f} mVppd {figures['eye_width_ui'][corner]:.3f} UI"
                     for corner in figures["eye_mvppd"])


def set_text(code):
    return (f"family {code['family']}, {presets.code_text(code)}, tau2 {code['tau2_ui']:+.4f} UI, "
            f"S {code['S']:.4g}")


def report(mode, admitted, refused):
    for index, code in enumerate(admitted):
        print(f"{mode} preset {index}: {set_text(code)}, {eye_text(code)}")
    for code, reason, figures in refused:
        text = f", {eye_text(figures)}" if figures else ""
        print(f"{mode} rejected ({reason}): {set_text(code)}{text}")


# TABLE

def mode_table(mode, admitted, judge):
    """Ranking threshold, verify threshold, reference count and presets of one mode, with the
    three-phase count."""
    sigma = counts.NOISE_MV_RMS * 1e-3
    threshold_mv = counts.threshold_mv([judge.window(code, corner).margins for code in admitted
                                        for corner in judge.contexts], sigma)
    threshold = threshold_mv * 1e-3
    found = {corner: [counts.window_count(judge.window(code, corner), threshold, sigma) for code in admitted]
             for corner in judge.contexts}
    verified = {corner: [counts.verify_count(judge.window(code, corner), mode, sigma) for code in admitted]
                for corner in judge.contexts}
    reference = counts.reference_count(judge.window(admitted[0], "slow"), mode, sigma)
    for corner, values in found.items():
        chosen = counts.pick(values)
        print(f"{mode} counts at {corner}: {values}, pick {chosen}, verify counts {verified[corner]}")
    print(f"{mode} ranking threshold {threshold_mv:g} mV, verify threshold {counts.VERIFY_THRESHOLD_MV[mode]:g} mV, "
          f"reference count {reference} (noise {counts.NOISE_MV_RMS} mV rms, three instants of "
          f"{counts.WINDOW_BITS} bits)")
    return {"threshold_mv": threshold_mv, "verify_threshold_mv": counts.VERIFY_THRESHOLD_MV[mode],
            "verify_reference_count": reference, "presets": [presets.stored_form(code) for code in admitted]}


def save_windows(judges):
    arrays = {}
    for mode, judge in judges.items():
        for (weights, corner), window in judge.windows.items():
            name = f"{mode}_{corner}_" + "_".join(str(value) for value in weights)
            arrays[name] = np.append(window.margins.ravel(), [window.height_v, window.width_ui])
    np.savez_compressed(FOLDER / "windows.npz", **arrays)


def family_candidates(far):
    """{family: candidates} of one mode's tt edges, each family by its own tau2 sweep."""
    pulses = edges.pulses(far)
    offered = {}
    for family, entry in presets.FAMILIES.items():
        offered[family] = presets.candidates(*presets.family_sweep(pulses, family), family=family)
        smallest = min(offered[family], key=lambda code: code["S"], default=None)
        text = set_text(smallest) if smallest else "no set fits the code ranges"
        print(f"family {family} ({entry['about']}): {len(offered[family])} points fit the ranges; "
              f"smallest S: {text}")
    return offered


def main(argv):
    options = argv[2:]
    if len(argv) < 2 or len(set(options)) != len(options) or not set(options) <= {"--reuse", "--no-timing"}:
        raise SystemExit("usage: python3 -m benches.make_presets EXTRACTED_FOLDER [--reuse] [--no-timing]")
    reuse = "--reuse" in options
    # The first pass of a regeneration has no reuse run of its own table yet. Its presets are
    # judged on their eyes alone and the table says so.
    summary = None if "--no-timing" in options else read_timing()
    if summary is None:
        print("tap timing not judged (--no-timing): run make preset_reuse and make presets again")
    FOLDER.mkdir(parents=True, exist_ok=True)
    os.environ["SIGNOFF_NETLIST"] = str(make_codes.extracted_netlist(FOLDER, argv[1]))
    spice.require_extracted()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        os.environ.pop(name, None)
    stored = {mode: lane_bench.register_codes(f"{mode}_mode") for mode in lane_bench.MODES}
    for mode, code in stored.items():
        fir.weights(code)

    # TAP EDGES AT EVERY CORNER
    contexts = {corner: corner_context(corner, stored, reuse) for corner in counts.CORNERS}
    victim, aggressors = counts.window_patterns()

    # ADMISSION ON THE TT SWEEPS OF THE FOUR FAMILIES
    table = {"generated_by": GENERATED_BY, "drawn_sources_sha256": spice.drawn_digest(),
             "window_bits": counts.WINDOW_BITS, "noise_mv_rms": counts.NOISE_MV_RMS,
             "count_phases_ui": list(counts.PHASE_OFFSETS_UI),
             "families": {str(family): entry["about"] for family, entry in presets.FAMILIES.items()},
             "tap_timing": ("not judged" if summary is None else
                            f"tap_skew and pulse_width_error at most {presets.TIMING_LIMIT_PS:g} ps at slow "
                            f"in make preset_reuse")}
    judges, admitted = {}, {}
    for mode in lane_bench.MODES:
        print(f"{mode} mode")
        offered = family_candidates(contexts["tt"][mode]["far"])
        judges[mode] = Judge(mode, contexts, victim, aggressors)
        timing = timing_judge(summary, mode) if summary else None
        admitted[mode], refused = presets.admit(stored[mode], offered, judges[mode], timing=timing)
        report(mode, admitted[mode], refused)
        if not presets.meets(mode, admitted[mode][0]):
            print(f"{mode} preset 0 (the stored set) is below the admission eye: {eye_text(admitted[mode][0])}")
    save_windows(judges)

    # COUNT MODEL
    for mode in lane_bench.MODES:
        table[f"{mode}_mode"] = mode_table(mode, admitted[mode], judges[mode])

    counts.PRESETS_FILE.write_text(json.dumps(table, indent=1) + "\n")
    counts.read_presets()
    print(f"wrote {counts.PRESETS_FILE}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
