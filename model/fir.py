import numpy as np

from model import eye_model

UI = 400e-12
UNITS = 84
MAIN_FIXED = 8
TAP_NAMES = ("pre2", "pre1", "main", "post1", "post2")
MAIN = 2
MAGNITUDE_LIMIT = {"pre2": 15, "pre1": 15, "post1": 15, "post2": 31}
MAGNITUDE_BITS = {"pre2": 4, "pre1": 4, "post1": 4, "post2": 5}
HALF_BAUD_WINDOW = (4, 8)   # samples before and after the cursor, T/2 apart
BAUD_WINDOW = (2, 4)        # samples before and after the cursor, T apart


class CodeRangeError(ValueError):
    pass


# PULSE CHECKS

def _checked(pulse, index):
    if pulse is None:
        raise ValueError(f"pulse of tap {index} is missing")
    try:
        time, volts = pulse
    except (TypeError, ValueError):
        raise ValueError(f"pulse of tap {index} is not a (time, volts) pair") from None
    time, volts, _ = eye_model.checked_pulse(time, volts, f"pulse of tap {index}")

    # A pulse per unit of weight rises from idle; an inverted one means swapped legs.
    peak = volts.max()
    if peak <= 0 or -volts.min() > peak:
        raise ValueError(f"pulse of tap {index} has no positive peak")
    return time, volts


def checked_pulses(pulses, main=MAIN):
    if pulses is None or len(pulses) == 0:
        raise ValueError("no tap pulses given")
    if not 0 <= main < len(pulses):
        raise ValueError(f"main tap {main} is outside the {len(pulses)} taps given")
    return [_checked(pulse, index) for index, pulse in enumerate(pulses)]


def tap_set(time, volts, tap_spacing):
    """Tap n of the set is row n of volts delayed by n tap spacings."""
    time = np.asarray(time, dtype=float)
    if np.ndim(volts) == 1:
        raise ValueError("tap_set needs one pulse per tap; repeat a shared pulse explicitly")
    return [(time + index * tap_spacing, np.asarray(row, dtype=float)) for index, row in enumerate(volts)]


def peak_time(time, volts):
    top = np.flatnonzero(volts >= volts.max() - 1e-9 * abs(volts.max()))

    # Take the centre of a flat top, so an ideal channel's rect peaks mid-bit.
    return 0.5 * (time[top[0]] + time[top[-1]])


def _sample(time, volts, at, index):
    if np.any(at > time[-1]):
        raise ValueError(f"pulse of tap {index} ends before the last target sample")
    return np.interp(at, time, volts, left=0.0)


# SOLVER

def target(ui, spacing, window):
    before, after = window
    if before < 0 or after < 0:
        raise ValueError("window counts must not be negative")
    offsets = np.arange(-before, after + 1)
    values = np.zeros(offsets.size)
    values[offsets == 0] = 1.0
    if np.isclose(spacing, ui / 2, rtol=1e-6, atol=0):
        values[np.abs(offsets) == 1] = 0.5
    elif not np.isclose(spacing, ui, rtol=1e-6, atol=0):
        raise ValueError("target sampling must be T/2 or T")
    return offsets, values


def weighted(taps, count, main=MAIN):
    """Boolean mask of the taps that carry weight, from None (every tap) or a sequence of tap
    indices; main must be among them."""
    mask = np.zeros(count, dtype=bool)
    if taps is None:
        mask[:] = True
        return mask
    indices = [int(index) for index in taps]
    if not indices or any(not 0 <= index < count for index in indices) or len(set(indices)) != len(indices):
        raise ValueError(f"taps {list(taps)} are not distinct taps of the {count} given")
    if main not in indices:
        raise ValueError("the main tap must carry weight")
    mask[indices] = True
    return mask


def solve(pulses, ui, spacing, tau2, window, main=MAIN, taps=None):
    """Coefficients that meet the target with the cursor held at exactly 1, and S = sum |c_n|.

    taps names the taps that carry weight (every tap when None); the others are held at 0 and the
    target is met with the rest.
    """
    pulses = checked_pulses(pulses, main)
    mask = weighted(taps, len(pulses), main)
    offsets, wanted = target(ui, spacing, window)
    cursor = peak_time(*pulses[main]) + tau2
    at = cursor + offsets * spacing
    matrix = np.column_stack([_sample(time, volts, at, index)
                              for index, (time, volts) in enumerate(pulses) if mask[index]])

    # Constrained least squares
    # The cursor row is an equality. The rest is solved in its null space, so a channel
    # that the taps cannot equalise exactly still keeps the cursor at 1.
    row = matrix[offsets == 0][0]
    norm = row @ row
    if norm <= 0:
        raise ValueError("every tap is zero at the cursor")
    particular = row / norm
    _, _, vectors = np.linalg.svd(row[None, :])
    null = vectors[1:].T
    others = offsets != 0
    if null.shape[1] and others.any():
        residual = wanted[others] - matrix[others] @ particular
        weights, *_ = np.linalg.lstsq(matrix[others] @ null, residual, rcond=None)
        solved = particular + null @ weights
    else:
        solved = particular
    coefficients = np.zeros(len(pulses))
    coefficients[mask] = solved
    return coefficients, float(np.abs(coefficients).sum())


def sweep(pulses, ui, spacing, window, count=81, span=(-0.5, 0.5), main=MAIN, taps=None):
    """S over a fixed tau2 grid; returns tau2 in UI, S and the coefficients of each point. taps
    names the taps that carry weight, as in solve."""
    if count < 2:
        raise ValueError("a sweep needs at least 2 points")
    pulses = checked_pulses(pulses, main)
    tau2_ui = np.linspace(span[0], span[1], count)
    sums = np.empty(count)
    coefficients = np.empty((count, len(pulses)))
    for index, offset in enumerate(tau2_ui):
        coefficients[index], sums[index] = solve(pulses, ui, spacing, offset * ui, window, main, taps)
    return tau2_ui, sums, coefficients


# TAP CODES

def codes(coefficients, S):
    """Signed unit counts of the five taps, scaled to 84 units; raises CodeRangeError if they do not fit."""
    coefficients = np.asarray(coefficients, dtype=float)
    if coefficients.shape != (len(TAP_NAMES),) or not np.all(np.isfinite(coefficients)):
        raise ValueError("codes need five finite coefficients")
    if not np.isfinite(S) or S <= 0 or not np.isclose(S, np.abs(coefficients).sum(), rtol=1e-9):
        raise ValueError("S must be the sum of the coefficient magnitudes")
    if coefficients[MAIN] <= 0:
        raise CodeRangeError("the main tap is not positive")

    scaled = coefficients * UNITS / S
    result = {}
    for index, name in enumerate(TAP_NAMES):
        if index == MAIN:
            continue
        magnitude = int(round(abs(scaled[index])))
        if magnitude > MAGNITUDE_LIMIT[name]:
            raise CodeRangeError(f"{name} needs {magnitude} units, more than {MAGNITUDE_LIMIT[name]}")
        result[name] = (magnitude, bool(magnitude and scaled[index] < 0))
    result["main"] = UNITS - sum(magnitude for magnitude, _ in result.values())
    if result["main"] < MAIN_FIXED:
        raise CodeRangeError(f"main keeps only {result['main']} units")
    return result


def choose(tau2_ui, sums, coefficients):
    """Codes of the smallest S whose scaled and rounded set fits the ranges."""
    tau2_ui = np.asarray(tau2_ui, dtype=float)
    sums = np.asarray(sums, dtype=float)
    coefficients = np.asarray(coefficients, dtype=float)
    if sums.size == 0 or tau2_ui.shape != sums.shape or coefficients.shape != (sums.size, len(TAP_NAMES)):
        raise ValueError("sweep results are empty or of unlike lengths")
    if not (np.all(np.isfinite(sums)) and np.all(np.isfinite(tau2_ui))):
        raise ValueError("sweep results hold non-finite values")

    for index in np.argsort(sums, kind="stable"):
        try:
            result = codes(coefficients[index], sums[index])
        except CodeRangeError:
            continue
        result["tau2_ui"] = float(tau2_ui[index])
        result["S"] = float(sums[index])
        return result
    raise CodeRangeError("no tau2 of the sweep gives codes inside the ranges")


# TAP SETS

def ordered(tap_pulses):
    """Pulses of taps 0 to 4 from a list, or from a dict keyed by tap number or tap name."""
    if isinstance(tap_pulses, dict):
        found = []
        for index, name in enumerate(TAP_NAMES):
            if index in tap_pulses:
                found.append(tap_pulses[index])
            elif name in tap_pulses:
                found.append(tap_pulses[name])
            else:
                raise ValueError(f"pulse of tap {index} ({name}) is missing")
        return found
    if tap_pulses is None or len(tap_pulses) != len(TAP_NAMES):
        raise ValueError("the pulses of all five taps are needed")
    return list(tap_pulses)


def half_baud_set(tap_pulses, ui=UI):
    """Per-tap far-end pulses, each delayed by its place in the T/2 line."""
    return [None if pulse is None else (np.asarray(pulse[0], dtype=float) + index * ui / 2, pulse[1])
            for index, pulse in enumerate(ordered(tap_pulses))]


def baud_set(tap_pulses, ui=UI):
    """The T-spaced comparison set: each tap's own pulse, tap n delayed by n UI, so main sits in
    the middle. The driver has no T-spaced taps, so the T/2 taps stand in for them."""
    return [None if pulse is None else (np.asarray(pulse[0], dtype=float) + index * ui, pulse[1])
            for index, pulse in enumerate(ordered(tap_pulses))]


def full_scale(tap_pulses):
    """Per-unit pulses scaled to all 84 units, so that S comes out as 1 over the cursor in volts."""
    return [None if pulse is None else (pulse[0], UNITS * np.asarray(pulse[1], dtype=float))
            for pulse in ordered(tap_pulses)]


def choose_codes(tap_pulses, ui=UI, count=81, span=(-0.5, 0.5), window=HALF_BAUD_WINDOW):
    """Codes of one mode from the far-end pulse of each tap, per unit and not yet delayed."""
    return choose(*sweep(half_baud_set(full_scale(tap_pulses), ui), ui, ui / 2, window, count, span))


# FAR-END PULSES

def far_end_taps(channel_name, driver_pulses, record=32e-9):
    """Far-end pulse of each tap through a channel of model.channel, from driver pulses at the pad.

    The driver pulse is the pad voltage into a matched 100 Ohm load, and the channel model takes
    the open-circuit voltage behind 100 Ohm, so the pulse is doubled. Reflections off the pad
    capacitance are left out. The record is padded with idle so the channel's delay and tail fit.
    """
    from model import channel

    far = {}
    for index, pulse in enumerate(ordered(driver_pulses)):
        time, volts = _checked(pulse, index)
        if abs(volts[-1]) > 0.02 * volts.max():
            raise ValueError(f"driver pulse of tap {index} has not returned to idle by the end of its record")
        step = time[1] - time[0]
        length = max(time.size, int(np.ceil(record / step - 1e-6)))
        padded = np.zeros(length)
        padded[:volts.size] = volts
        grid = time[0] + step * np.arange(length)
        far[index] = (grid, np.asarray(channel.far_end_pulse(channel_name, grid, 2 * padded), dtype=float))
    return far


# CODE FORMS

def weights(code):
    """Signed units of taps 0 to 4 for a code set."""
    try:
        values = [code["main"] if name == "main" else
                  (-code[name][0] if code[name][1] else code[name][0]) for name in TAP_NAMES]
    except (KeyError, TypeError, IndexError):
        raise ValueError("code set is missing a tap") from None
    if sum(abs(value) for value in values) != UNITS:
        raise ValueError("code set does not use exactly 84 units")
    return np.array(values, dtype=float)


def pins(code):
    """Static levels of the tap code pins (magnitude bits and sign) of tx_slice."""
    weights(code)
    levels = {}
    for name, bits in MAGNITUDE_BITS.items():
        magnitude, negative = code[name]
        for bit in range(bits):
            levels[f"{name}_m{bit}"] = (magnitude >> bit) & 1
        levels[f"{name}_s"] = int(negative)
    return levels
