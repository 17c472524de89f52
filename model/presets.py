import numpy as np

from model import fir

MAX_PRESETS = 8
TAU2_SPACING_UI = 0.05
ADMIT = {"long": {"eye_mvppd": 75.0, "width_ui": 0.5}, "short": {"eye_mvppd": 250.0, "width_ui": 0.5}}
CODE_KEYS = ("pre2", "pre1", "post1", "post2", "main")


def same_codes(first, second):
    """True when two code sets select the same units with the same signs."""
    return all(first[name] == second[name] if name == "main" else list(first[name]) == list(second[name])
               for name in fir.TAP_NAMES)


def code_text(code):
    return ", ".join(f"{value:+d}" for value in fir.weights(code).astype(int))


# CANDIDATES

def candidates(tau2_ui, sums, coefficients):
    """Every point of a sweep whose set, scaled by 84/S and rounded, fits the code ranges, as a code
    set with its tau2 and S."""
    tau2_ui = np.asarray(tau2_ui, dtype=float)
    sums = np.asarray(sums, dtype=float)
    coefficients = np.asarray(coefficients, dtype=float)
    if sums.size == 0 or tau2_ui.shape != sums.shape or coefficients.shape != (sums.size, len(fir.TAP_NAMES)):
        raise ValueError("sweep results are empty or of unlike lengths")
    found = []
    for offset, total, row in zip(tau2_ui, sums, coefficients):
        try:
            code = fir.codes(row, total)
        except fir.CodeRangeError:
            continue
        code["tau2_ui"] = float(offset)
        code["S"] = float(total)
        found.append(code)
    return found


# ADMISSION

def admit(first, offered, judge, spacing=TAU2_SPACING_UI, limit=MAX_PRESETS):
    """Preset list of one mode: the stored set first, then candidates in order of rising S.

    A candidate is rejected when its tau2 lies closer than spacing to a preset already taken or when
    judge(code) returns False, and skipped when its codes equal a preset already taken. judge
    returns (passed, figures). Returns (presets, [(candidate, reason, figures)]) with the figures
    of every judged candidate kept beside it.
    """
    for key in ("tau2_ui", "S"):
        if not np.isfinite(first.get(key, np.nan)):
            raise ValueError(f"the stored set has no {key}")
    presets = [dict(first)]
    passed, figures = judge(first)
    presets[0].update(figures)
    refused = []
    for code in sorted(offered, key=lambda code: (code["S"], code["tau2_ui"])):
        if len(presets) == limit:
            break
        if any(abs(code["tau2_ui"] - taken["tau2_ui"]) < spacing - 1e-9 for taken in presets):
            refused.append((code, "tau2 within 0.05 UI of a preset", {}))
            continue
        if any(same_codes(code, taken) for taken in presets):
            refused.append((code, "codes of a preset", {}))
            continue
        passed, figures = judge(code)
        if not passed:
            refused.append((code, "eye", figures))
            continue
        presets.append({**code, **figures})
    return presets, refused


def meets(mode, figures):
    """True when the window eye passes the mode's admission at every corner judged."""
    needed = ADMIT[mode]
    return all(figures["eye_mvppd"][corner] >= needed["eye_mvppd"]
               and figures["eye_width_ui"][corner] >= needed["width_ui"] for corner in figures["eye_mvppd"])


def stored_form(code):
    """A preset as the table stores it."""
    entry = {name: [int(code[name][0]), bool(code[name][1])] for name in ("pre2", "pre1", "post1", "post2")}
    entry["main"] = int(code["main"])
    entry["tau2_ui"] = float(code["tau2_ui"])
    entry["S"] = float(code["S"])
    entry["slow_eye_mvppd"] = float(code["eye_mvppd"]["slow"])
    entry["eye_mvppd"] = {corner: float(value) for corner, value in code["eye_mvppd"].items()}
    entry["eye_width_ui"] = {corner: float(value) for corner, value in code["eye_width_ui"].items()}
    fir.weights(entry)
    return entry
