import re
from pathlib import Path

import numpy as np

from model import budget, edges, fir, presets

UI = fir.UI
# Tap spacing of each set. The three-tap set runs on the driver's own taps at their T/2 places, with
# pre1 and post1 at 0, so its weighted taps are T apart.
SETS = {"half_baud": UI / 2, "baud": UI, "three_tap": UI / 2}
THREE_TAP_FAMILY = 3
MODE_OF = {"long": "long_mode", "short": "short_mode"}


# SOLVES

def full_scale_pulses(far_edges, ui=UI):
    return fir.full_scale(edges.pulses(far_edges, ui))


def half_baud_sum(far_edges, tau2_ui, ui=UI):
    """S of the T/2 solve at the given tau2, on the pulses of these edges."""
    if not np.isfinite(tau2_ui):
        raise ValueError("tau2 of the T/2 set is not finite")
    taps = fir.half_baud_set(full_scale_pulses(far_edges, ui), ui)
    return fir.solve(taps, ui, ui / 2, tau2_ui * ui, fir.HALF_BAUD_WINDOW)[1]


def baud_codes(far_edges, ui=UI, count=81, span=(-0.5, 0.5)):
    """Smallest-S T-spaced set that fits the code ranges, with its tau2 and S."""
    taps = fir.baud_set(full_scale_pulses(far_edges, ui), ui)
    return fir.choose(*fir.sweep(taps, ui, ui, fir.BAUD_WINDOW, count, span))


def three_tap_codes(far_edges, ui=UI, count=81, span=(-0.5, 0.5)):
    """Smallest-S set of preset family 3 that fits the code ranges, with its tau2 and S: the T target
    on pre2, main and post2 at their T/2 places (T apart), pre1 and post1 at 0 units."""
    return fir.choose(*presets.family_sweep(edges.pulses(far_edges, ui), THREE_TAP_FAMILY, ui, count, span))


# FIGURES OF ONE SET

def worst_crosstalk(channel_name, far_edges, vdd, ui=UI):
    """Cost of both aggressors, each at its own worst phase (V)."""
    time = far_edges[fir.MAIN]["rise"][0]
    return sum(float(cost.max()) for cost in budget.aggressor_costs(channel_name, time, vdd, ui).values())


def set_figures(far_edges, weights, crosstalk, tap_spacing, ui=UI):
    """Eye without and with crosstalk (both aggressors at their worst phase), edge spread and the
    1e-12 timing margin of one code set, its taps tap_spacing apart."""
    if not np.isfinite(crosstalk) or crosstalk < 0:
        raise ValueError("the crosstalk cost must be a finite figure of at least 0 V")
    instants, heights, _ = budget.eye_scan(far_edges, weights, ui, tap_spacing)
    best = int(np.argmax(heights))
    width, _ = budget.open_width(instants, heights - crosstalk)
    return {"cursor_less_isi_mvppd": 1e3 * float(heights[best]),
            "eye_mvppd": 1e3 * float(heights[best] - crosstalk),
            "edge_spread_ui": budget.edge_spread(far_edges, weights, instants[best], ui, tap_spacing) / ui,
            "timing_margin_ui": (width - budget.rj_width()) / ui}


def comparison(channel_name, far_edges, code, tau2_ui, vdd, ui=UI):
    """The stored T/2 set (code, solved at tau2_ui) against the smallest-S T-spaced five-tap set
    (a stand-in: the driver has no taps 2T from main) and the smallest-S three-tap set that the
    driver does drive (preset family 3), all on these edges, as figures named with the set in front.
    Returns the figures and {set: code set} of the two solved sets."""
    crosstalk = worst_crosstalk(channel_name, far_edges, vdd, ui)
    solved = {"baud": baud_codes(far_edges, ui), "three_tap": three_tap_codes(far_edges, ui)}
    figures = {}
    for name, chosen, total in (("half_baud", code, half_baud_sum(far_edges, tau2_ui, ui)),
                                ("baud", solved["baud"], solved["baud"]["S"]),
                                ("three_tap", solved["three_tap"], solved["three_tap"]["S"])):
        found = set_figures(far_edges, fir.weights(chosen), crosstalk, SETS[name], ui)
        figures.update({f"{name}_{key}": value for key, value in found.items()})
        figures[f"{name}_sum_abs"] = total
    for name in solved:
        figures[f"{name}_tau2_ui"] = solved[name]["tau2_ui"]
        for tap, units in zip(fir.TAP_NAMES, fir.weights(solved[name])):
            figures[f"{name}_{tap}_units"] = float(units)
    return figures, solved


# EDGES OF A MODEL RUN

MAGNITUDE_PIN = re.compile(r"^r((?:pre2|pre1|post1|post2)_m\d) \1 (vdd|vss) 50$", re.M)


def applied_in_deck(text):
    """Magnitude of each side tap as the deck of a tap-edge run sets its pins."""
    found = {}
    for pin, level in MAGNITUDE_PIN.findall(text):
        name, bit = pin.split("_m")
        found.setdefault(name, 0)
        found[name] += (level == "vdd") << int(bit)
    if sorted(found) != sorted(set(fir.MAGNITUDE_LIMIT)):
        raise ValueError("the deck does not set the magnitude pins of every side tap")
    return found


def run_edges(folder, code, corner):
    """Pad edges of the five taps that one model run simulated for a code set, read back from its
    run folder (folder/CORNER/tapN/pad.txt and edges.sp), in the form of driver_pulse.tap_edges.

    The deck of every tap must apply exactly the code set given, so edges of another set raise.
    """
    from benches import driver_pulse, spice

    applied = driver_pulse.applied_codes(code)
    _, edge_times, _, _, hold = driver_pulse.schedule("model")
    found = {}
    for tap, name in driver_pulse.TAPS.items():
        place = Path(folder) / corner / f"tap{tap}"
        deck = place / "edges.sp"
        if not deck.is_file():
            raise spice.SimulationError(f"missing deck {deck}")
        magnitudes = applied_in_deck(deck.read_text())
        wanted = {other: units for other, (units, _) in applied.items() if other != "main"}
        if magnitudes != wanted:
            raise ValueError(f"{deck} applies {magnitudes}, not the code set given ({wanted})")
        time, (volts,) = spice.read_wrdata(place / "pad.txt", 1)
        units, negative = applied[name]
        scale = (-1 if negative else 1) / units
        pair = {}
        for kind, edge in (("rise", "rise_de"), ("fall", "fall_do")):
            grid, values = driver_pulse.record(time, volts, edge_times[edge], hold)
            pair[kind] = (grid, scale * values)
        found[tap] = pair
    edges.checked_edges(found)
    return found


def run_far_edges(model_folder, corner, channels=tuple(MODE_OF)):
    """{channel: (stored code set, its tau2, pad edges, far-end edges)} of a model run folder
    (the folder named model, holding edges_long and edges_short), with the stored set of each mode."""
    from benches import lane_bench

    result = {}
    for name in channels:
        stored = lane_bench.register_codes(MODE_OF[name])
        code = {tap: stored[tap] for tap in fir.TAP_NAMES}
        pad = run_edges(Path(model_folder) / f"edges_{name}", code, corner)
        result[name] = (code, float(stored["tau2_ui"]), pad, edges.far_end_edges(name, pad))
    return result
