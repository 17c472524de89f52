import numpy as np

from model import fir

MAX_PRESETS = 8
TAU2_SPACING_UI = 0.05
# A long set needs its window eye at slow, the trained lane's corner (60 mVppd over 0.8, the agreement
# margin), and its width at every corner; a short set both at every corner.
ADMIT = {"long": {"eye_mvppd": 75.0, "eye_corners": ("slow",), "width_ui": 0.5},
         "short": {"eye_mvppd": 250.0, "eye_corners": None, "width_ui": 0.5}}
CODE_KEYS = ("pre2", "pre1", "post1", "post2", "main")
# Tap timing of a set at slow, as the preset reuse run measures it with the set loaded
TIMING_LIMIT_PS = 10.0
TIMING_FIGURES = ("tap_skew_ps", "pulse_width_error_ps")


def same_codes(first, second):
    """True when two code sets select the same units with the same signs."""
    return all(first[name] == second[name] if name == "main" else list(first[name]) == list(second[name])
               for name in fir.TAP_NAMES)


def code_entry(code):
    """Magnitudes, signs and main's units of a set, as the tables store them."""
    entry = {name: [int(code[name][0]), bool(code[name][1])] for name in ("pre2", "pre1", "post1", "post2")}
    entry["main"] = int(code["main"])
    return entry


def code_text(code):
    return ", ".join(f"{value:+d}" for value in fir.weights(code).astype(int))


# FAMILIES
# The free choices of the paper beside tau2: the target with its sampling interval, and the taps that
# carry weight. Every family keeps the driver's taps at their real T/2 places; families 3 and 4 hold
# pre1 and post1 at 0 units, so pre2, main and post2 (the I taps, T apart) carry the set.

I_TAPS = (0, 2, 4)
FAMILIES = {
    1: {"about": "T/2 target, five taps", "spacing": fir.UI / 2, "window": fir.HALF_BAUD_WINDOW, "taps": None},
    2: {"about": "T target, five taps", "spacing": fir.UI, "window": fir.BAUD_WINDOW, "taps": None},
    3: {"about": "T target, pre2, main and post2", "spacing": fir.UI, "window": fir.BAUD_WINDOW, "taps": I_TAPS},
    4: {"about": "T/2 target, pre2, main and post2", "spacing": fir.UI / 2, "window": fir.HALF_BAUD_WINDOW,
        "taps": I_TAPS},
}
STORED_FAMILY = 1


def family_sweep(tap_pulses, family, ui=fir.UI, count=81, span=(-0.5, 0.5)):
    """tau2 sweep of one family on per-unit far-end pulses of the five taps (not yet delayed): each
    tap at its T/2 place, the family's target, sampling and weighted taps."""
    if family not in FAMILIES:
        raise ValueError(f"no preset family {family!r}")
    entry = FAMILIES[family]
    taps = fir.half_baud_set(fir.full_scale(tap_pulses), ui)
    spacing = entry["spacing"] * ui / fir.UI
    return fir.sweep(taps, ui, spacing, entry["window"], count, span, taps=entry["taps"])


# CANDIDATES

def candidates(tau2_ui, sums, coefficients, family=STORED_FAMILY):
    """Every point of a sweep whose set, scaled by 84/S and rounded, fits the code ranges, as a code
    set with its tau2, S and family."""
    tau2_ui = np.asarray(tau2_ui, dtype=float)
    sums = np.asarray(sums, dtype=float)
    coefficients = np.asarray(coefficients, dtype=float)
    if sums.size == 0 or tau2_ui.shape != sums.shape or coefficients.shape != (sums.size, len(fir.TAP_NAMES)):
        raise ValueError("sweep results are empty or of unlike lengths")
    if family not in FAMILIES:
        raise ValueError(f"no preset family {family!r}")
    found = []
    for offset, total, row in zip(tau2_ui, sums, coefficients):
        try:
            code = fir.codes(row, total)
        except fir.CodeRangeError:
            continue
        code["tau2_ui"] = float(offset)
        code["S"] = float(total)
        code["family"] = family
        found.append(code)
    return found


# TAP TIMING

def timing_rows(summary, mode):
    """[(code, timing)] of one mode's rows of a preset reuse summary; a garbled summary raises ValueError."""
    rows = summary.get("rows") if isinstance(summary, dict) else None
    if not isinstance(rows, list) or not rows:
        raise ValueError("the reuse summary holds no rows")
    found = []
    for row in rows:
        try:
            row_mode, code, taps = row["mode"], row["code"], row["timing"]
            fir.weights(code)
            values = [float(taps[key]) for key in TIMING_FIGURES]
        except (KeyError, TypeError, ValueError, IndexError, fir.CodeRangeError) as error:
            raise ValueError(f"garbled row in the reuse summary: {error!r}") from None
        if row_mode not in ADMIT:
            raise ValueError(f"a reuse row of unknown mode {row_mode!r}")
        if not all(np.isfinite(value) and value >= 0 for value in values):
            raise ValueError(f"a reuse row of {code_text(code)} holds a figure that is not a finite delay")
        if row_mode == mode:
            found.append((code, dict(zip(TIMING_FIGURES, values))))
    return found


def timing_reason(code, rows, limit_ps=TIMING_LIMIT_PS):
    """None when the set's tap timing at slow lies within limit_ps, else the reason it is refused."""
    matches = [taps for other, taps in rows if same_codes(code, other)]
    if not matches:
        return "no tap timing at slow in the reuse run"
    over = [f"{key[:-3]} {value:.2f} ps" for taps in matches for key, value in taps.items() if value > limit_ps]
    if over:
        return f"tap timing at slow: {', '.join(over)} over {limit_ps:g} ps"
    return None


# ADMISSION

def admit(first, offered, judge, spacing=TAU2_SPACING_UI, limit=MAX_PRESETS, timing=None):
    """Preset table of one mode from the stored set and each family's candidates.

    offered is {family: [candidate, ...]}. Each family's candidates are taken in order of rising S.
    A candidate is rejected when its tau2 lies closer than spacing to a preset of its own family
    already taken, when timing(code) gives a reason (tap timing, judged before the eye), or when
    judge(code) returns False, and skipped when its codes equal any preset already taken. judge
    returns (passed, figures). The stored set is judged by neither.

    Fill order: the stored set (family 1, whatever its figures), then the first admitted candidate
    (the smallest-S admitted set) of families 2, 3 and 4, then one further admitted candidate of
    each family in turn (1, 2, 3, 4, and again) while the table has room. The table is then ordered
    by family and, within a family, in the order taken, so preset 0 stays the stored set and a tie
    of counts, which keeps the lower index, keeps the T/2 set of family 1.

    Returns (presets, [(candidate, reason, figures)]) with the figures of every judged candidate.
    """
    for key in ("tau2_ui", "S"):
        if not np.isfinite(first.get(key, np.nan)):
            raise ValueError(f"the stored set has no {key}")
    unknown = [family for family in offered if family not in FAMILIES]
    if unknown:
        raise ValueError(f"no preset family {unknown[0]!r}")
    passed, figures = judge(first)
    taken = [{**first, "family": STORED_FAMILY, **figures}]
    queues = {family: sorted(offered.get(family, []), key=lambda code: (code["S"], code["tau2_ui"]))
              for family in FAMILIES}
    refused = []

    def next_admitted(family):
        queue = queues[family]
        while queue:
            code = queue.pop(0)
            if any(taken_code["family"] == family and abs(code["tau2_ui"] - taken_code["tau2_ui"]) < spacing - 1e-9
                   for taken_code in taken):
                refused.append((code, f"tau2 within {spacing:g} UI of a preset of family {family}", {}))
                continue
            if any(same_codes(code, taken_code) for taken_code in taken):
                refused.append((code, "codes of a preset", {}))
                continue
            reason = timing(code) if timing else None
            if reason:
                refused.append((code, reason, {}))
                continue
            passed, figures = judge(code)
            if not passed:
                refused.append((code, "eye", figures))
                continue
            return {**code, "family": family, **figures}
        return None

    for family in FAMILIES:
        if family != STORED_FAMILY and len(taken) < limit:
            code = next_admitted(family)
            if code is not None:
                taken.append(code)
    while len(taken) < limit and any(queues.values()):
        for family in FAMILIES:
            if len(taken) == limit:
                break
            code = next_admitted(family)
            if code is not None:
                taken.append(code)
    order = sorted(range(len(taken)), key=lambda index: (taken[index]["family"], index))
    return [taken[index] for index in order], refused


def meets(mode, figures):
    """True when the window eye passes the mode's admission: its height at the corners that the mode
    names (every corner judged when None) and its width at every corner judged."""
    needed = ADMIT[mode]
    judged = needed["eye_corners"] or tuple(figures["eye_mvppd"])
    if any(corner not in figures["eye_mvppd"] for corner in judged):
        raise ValueError(f"the admission of {mode} sets needs the eye at {', '.join(judged)}")
    return (all(figures["eye_mvppd"][corner] >= needed["eye_mvppd"] for corner in judged)
            and all(width >= needed["width_ui"] for width in figures["eye_width_ui"].values()))


def stored_form(code):
    """A preset as the table stores it."""
    entry = {name: [int(code[name][0]), bool(code[name][1])] for name in ("pre2", "pre1", "post1", "post2")}
    entry["main"] = int(code["main"])
    entry["family"] = int(code["family"])
    entry["tau2_ui"] = float(code["tau2_ui"])
    entry["S"] = float(code["S"])
    entry["slow_eye_mvppd"] = float(code["eye_mvppd"]["slow"])
    entry["eye_mvppd"] = {corner: float(value) for corner, value in code["eye_mvppd"].items()}
    entry["eye_width_ui"] = {corner: float(value) for corner, value in code["eye_width_ui"].items()}
    fir.weights(entry)
    return entry
