import numpy as np

UI = 400e-12


# INPUT CHECKS

def checked_pulse(time, volts, label):
    if time is None or volts is None:
        raise ValueError(f"{label} is missing")
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or volts.shape != time.shape or time.size < 3:
        raise ValueError(f"{label} needs matching 1-D time and volts of 3 or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise ValueError(f"{label} holds non-finite samples")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise ValueError(f"{label} is not on a uniform rising time grid")
    return time, volts, float(step.mean())


def _steps(interval, step, label):
    count = interval / step
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise ValueError(f"the {label} is not a whole number of time steps")
    return int(round(count))


def bits_checked(bits):
    if bits is None:
        raise ValueError("bit sequence is missing")
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    return bits.astype(float)


# PULSE SHAPING

def equalised_pulse(tap_pulses, weights, tap_spacing=UI / 2):
    """Sum of the per-unit tap pulses, tap n delayed by n tap spacings and scaled by its signed units."""
    if tap_pulses is None or weights is None or len(tap_pulses) != len(weights) or len(weights) == 0:
        raise ValueError("one weight is needed for each tap pulse")
    checked = []
    for index, pulse in enumerate(tap_pulses):
        try:
            time, volts = pulse
        except (TypeError, ValueError):
            raise ValueError(f"pulse of tap {index} is missing or not a (time, volts) pair") from None
        checked.append(checked_pulse(time, volts, f"pulse of tap {index}"))
    step = checked[0][2]
    start = checked[0][0][0]
    for time, _, other in checked:
        if abs(other - step) > 1e-6 * step or abs((time[0] - start) / step - round((time[0] - start) / step)) > 1e-6:
            raise ValueError("tap pulses must share one time grid")
    delay = _steps(tap_spacing, step, "tap spacing")

    offsets = [int(round((time[0] - start) / step)) + index * delay
               for index, (time, _, _) in enumerate(checked)]
    length = max(offset + volts.size for offset, (_, volts, _) in zip(offsets, checked))
    total = np.zeros(length)
    for weight, offset, (_, volts, _) in zip(weights, offsets, checked):
        total[offset:offset + volts.size] += float(weight) * volts
    return start + step * np.arange(length), total


def settled_level(time, pulse, ui=UI):
    """Far-end level of a long run of ones above idle, from the periodic sum of the pulse."""
    time, pulse, step = checked_pulse(time, pulse, "pulse")
    period = _steps(ui, step, "UI")
    padded = np.concatenate([pulse, np.zeros(-pulse.size % period)])
    return float(padded.reshape(-1, period).sum(axis=0).mean())


# SUPERPOSITION

def superpose(time, pulse, bits, ui=UI, delay=0.0):
    """Idle-referred waveform of a bit sequence: bit k adds the pulse delayed by delay + k UI."""
    time, pulse, step = checked_pulse(time, pulse, "pulse")
    bits = bits_checked(bits)
    period = _steps(ui, step, "UI")
    shift = 0 if delay == 0 else _steps(abs(delay), step, "delay") * int(np.sign(delay))

    volts = np.zeros((bits.size - 1) * period + pulse.size)
    for index in np.flatnonzero(bits):
        volts[index * period:index * period + pulse.size] += pulse
    return time[0] + step * (shift + np.arange(volts.size)), volts


def far_end_waveform(tap_pulses, weights, bits, ui=UI, tap_spacing=UI / 2, crosstalk=(), centre=True):
    """Far-end victim waveform with the given codes, plus each aggressor's crosstalk.

    crosstalk holds (time, pulse, bits, delay) for each aggressor: its far-end pulse for a
    one-UI pulse on its own pair, its bits, and the delay of its bit grid after the victim's.
    With centre set, each pattern is referred to the middle of its own NRZ levels.
    """
    time, pulse = equalised_pulse(tap_pulses, weights, tap_spacing)
    half = 0.5 * settled_level(time, pulse, ui)
    return combine(*superpose(time, pulse, bits, ui), half, crosstalk, ui, centre)


def combine(time, volts, half, crosstalk=(), ui=UI, centre=True):
    """Victim pattern (idle-referred, half its settled one level given) plus each aggressor's pattern."""
    patterns = [(time, volts, half)]
    for index, entry in enumerate(crosstalk):
        try:
            other_time, other_pulse, other_bits, delay = entry
        except (TypeError, ValueError):
            raise ValueError(f"crosstalk entry {index} is not (time, pulse, bits, delay)") from None
        patterns.append(superpose(other_time, other_pulse, other_bits, ui, delay)
                        + (0.5 * settled_level(other_time, other_pulse, ui),))

    # Common grid
    # Each pattern sits at its idle level outside its own span, so it is padded with that level.
    step = time[1] - time[0]
    starts = []
    for index, (pattern_time, _, _) in enumerate(patterns):
        offset = (pattern_time[0] - time[0]) / step
        if abs((pattern_time[1] - pattern_time[0]) - step) > 1e-6 * step or abs(offset - round(offset)) > 1e-6:
            raise ValueError(f"crosstalk entry {index - 1} is not on the victim's time grid")
        starts.append(int(round(offset)))
    first = min(starts)
    length = max(start + volts.size for start, (_, volts, _) in zip(starts, patterns)) - first
    total = np.zeros(length)
    for start, (_, volts, half) in zip(starts, patterns):
        idle = -half if centre else 0.0
        placed = np.full(length, idle)
        placed[start - first:start - first + volts.size] = volts + idle
        total += placed
    return time[0] + step * np.arange(first, first + length), total


# PEAK DISTORTION

def peak_distortion(time, pulse, ui=UI, crosstalk=(), phases=64):
    """Worst-case eye height over a UI of sampling phases, and the phase that gives it.

    The victim pulse is idle-referred (low to high, equalised). crosstalk holds
    (time, pulse, delay) for each aggressor, with time referred to the victim's grid.
    """
    time, pulse, step = checked_pulse(time, pulse, "victim pulse")
    if phases < 1:
        raise ValueError("at least one sampling phase is needed")
    aggressors = []
    for index, entry in enumerate(crosstalk):
        try:
            other_time, other_pulse, delay = entry
        except (TypeError, ValueError):
            raise ValueError(f"crosstalk entry {index} is not (time, pulse, delay)") from None
        other_time, other_pulse, _ = checked_pulse(other_time, other_pulse, f"crosstalk pulse {index}")
        aggressors.append((other_time + delay, other_pulse))

    # Phases within the UI that holds the victim's peak
    peak = time[np.argmax(pulse)]
    instants = peak - ui / 2 + ui * np.arange(phases) / phases
    heights = np.empty(phases)
    for index, instant in enumerate(instants):
        first = -int(np.floor((instant - time[0]) / ui))
        last = int(np.ceil((time[-1] - instant) / ui))
        samples = np.interp(instant + ui * np.arange(first, last + 1), time, pulse, left=0.0, right=0.0)
        cursor = samples[-first]
        height = cursor - (np.abs(samples).sum() - abs(cursor))
        for other_time, other_pulse in aggressors:
            first = -int(np.floor((instant - other_time[0]) / ui))
            last = int(np.ceil((other_time[-1] - instant) / ui))
            grid = instant + ui * np.arange(first, last + 1)
            height -= np.abs(np.interp(grid, other_time, other_pulse, left=0.0, right=0.0)).sum()
        heights[index] = height
    best = int(np.argmax(heights))
    return float(heights[best]), float(instants[best])


def code_eye(tap_pulses, weights, ui=UI, tap_spacing=UI / 2, crosstalk=(), phases=64):
    """Peak-distortion eye height of one code set; returns (height, sampling instant)."""
    time, pulse = equalised_pulse(tap_pulses, weights, tap_spacing)
    return peak_distortion(time, pulse, ui, crosstalk, phases)


def mode_eyes(name, far, chosen, vdd):
    """Peak-distortion eye of the chosen codes, alone and with both aggressors at the common
    delay (25 ps steps over a UI) that gives the smallest eye."""
    from model import channel, fir

    taps = fir.ordered(far)
    alone, _ = code_eye(taps, fir.weights(chosen))

    # Aggressor source
    # The bench drives each aggressor leg from 0 to vdd behind 50 Ohm, so the open-circuit
    # differential pulse is 2 vdd.
    time = taps[fir.MAIN][0]
    step = time[1] - time[0]
    edges = np.clip((time - time[0]) / 50e-12, 0, 1) - np.clip((time - time[0] - UI) / 50e-12, 0, 1)
    fext = [channel.far_end_fext_pulse(name, aggressor, time, 2 * vdd * edges) for aggressor in (1, 2)]
    delays = step * np.round(np.arange(0, UI, 25e-12) / step)
    crossed = min(code_eye(taps, fir.weights(chosen), crosstalk=[(time, pulse, delay) for pulse in fext])[0]
                  for delay in delays)
    return alone, crossed
