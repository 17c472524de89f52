import numpy as np

from model import eye_model, fir

UI = fir.UI
RECORD = 32e-9
KINDS = ("rise", "fall")
SETTLED_SHARE = 0.02    # an edge must be flat to this share of its step over its last 50 samples


# INPUT CHECKS

def checked_edge(edge, label, kind):
    """(time, volts) of one rising or falling response; a response that settles the wrong way raises."""
    if edge is None:
        raise ValueError(f"{label} is missing")
    try:
        time, volts = edge
    except (TypeError, ValueError):
        raise ValueError(f"{label} is not a (time, volts) pair") from None
    time, volts, _ = eye_model.checked_pulse(time, volts, label)
    final = volts[-1] if kind == "rise" else -volts[-1]
    if not final > 0.5 * np.abs(volts).max():
        raise ValueError(f"{label} does not settle {'above' if kind == 'rise' else 'below'} its start")
    return time, volts


def checked_edges(tap_edges):
    """[(rise, fall)] of taps 0 to 4 from a dict keyed by tap number or name, all on one time grid."""
    if not isinstance(tap_edges, dict):
        raise ValueError("tap edges must be a dict keyed by tap")
    found = []
    for index, name in enumerate(fir.TAP_NAMES):
        entry = tap_edges.get(index, tap_edges.get(name))
        if not isinstance(entry, dict):
            raise ValueError(f"edges of tap {index} ({name}) are missing")
        found.append(tuple(checked_edge(entry.get(kind), f"{kind} of tap {index}", kind) for kind in KINDS))
    grid = found[0][0][0]
    for pair in found:
        for time, _ in pair:
            if time.shape != grid.shape or not np.allclose(time, grid, rtol=0, atol=1e-3 * (grid[1] - grid[0])):
                raise ValueError("tap edges must share one time grid")
    return found


def _steps(interval, step, label):
    count = interval / step
    if abs(count - round(count)) > 1e-6 or round(count) < 0:
        raise ValueError(f"the {label} is not a whole number of time steps")
    return int(round(count))


# PULSES FROM EDGES

def pulse(rise, fall, ui=UI):
    """One-UI pulse rise(t) + fall(t - ui) on the grid of rise."""
    time, up = rise
    _, down = fall
    shift = _steps(ui, time[1] - time[0], "UI")
    volts = np.array(up, dtype=float)
    volts[shift:] += down[:volts.size - shift]
    return time, volts


def pulses(tap_edges, ui=UI):
    """{tap: pulse} of every tap, as the FIR solver takes them."""
    return {index: pulse(rise, fall, ui) for index, (rise, fall) in enumerate(checked_edges(tap_edges))}


# FAR END

def far_end_edge(channel_name, time, volts, record=RECORD, aggressor=None):
    """Far-end response of the channel to one pad edge, held at its last value out to the record.

    The pad voltage into a matched load is doubled to the open-circuit source that the channel model
    takes. The edge goes through the channel as its sample-to-sample changes, which return to zero,
    and the far-end step is their running sum, so that no held level depends on the FFT padding.
    """
    from model import channel

    step = time[1] - time[0]
    length = max(time.size, int(np.ceil(record / step - 1e-6)))
    held = np.full(length, volts[-1], dtype=float)
    held[:volts.size] = volts
    grid = time[0] + step * np.arange(length)

    # One idle sample goes in front, because the channel model takes a first sample that is not
    # 0 as a level held since long before, and the running sum would grow that into a ramp.
    change = np.diff(held, prepend=0.0)
    source = np.concatenate([[0.0], 2 * change])
    early = time[0] - step + step * np.arange(length + 1)
    if aggressor is None:
        far = channel.far_end_pulse(channel_name, early, source)
    else:
        far = channel.far_end_fext_pulse(channel_name, aggressor, early, source)
    return grid, np.cumsum(np.asarray(far, dtype=float))[1:]


def far_end_edges(channel_name, tap_edges, record=RECORD):
    """{tap: {"rise": (time, volts), "fall": (time, volts)}} at the far end of a channel, per unit."""
    far = {}
    for index, pair in enumerate(checked_edges(tap_edges)):
        far[index] = {kind: far_end_edge(channel_name, *edge, record) for kind, edge in zip(KINDS, pair)}
    return far


# TRANSITION RESPONSES

def transitions(tap_edges, weights, tap_spacing=UI / 2):
    """Far-end response of the whole FIR to one data rise and to one data fall, with tap n delayed by n
    tap spacings and weighted by its signed units. Both are held at their last value beyond the record.

    Each tap's responses are per signed unit, with the sign taken out, so a negative tap simulated
    with its sign applied contributes its own falling pad edge on a data rise.
    """
    pairs = checked_edges(tap_edges)
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (len(pairs),) or not np.all(np.isfinite(weights)):
        raise ValueError("one finite weight is needed for each tap")
    time = pairs[0][0][0]
    step = time[1] - time[0]
    delay = _steps(tap_spacing, step, "tap spacing")
    length = time.size + delay * (len(pairs) - 1)
    up = np.zeros(length)
    down = np.zeros(length)
    for index, ((_, rise), (_, fall)) in enumerate(pairs):
        start = index * delay
        for total, response in ((up, rise), (down, fall)):
            total[start:start + response.size] += weights[index] * response
            total[start + response.size:] += weights[index] * response[-1]
    return time[0] + step * np.arange(length), up, down


def settled_one(tap_edges, weights, tap_spacing=UI / 2):
    """Far-end level of a long run of ones above idle."""
    _, up, _ = transitions(tap_edges, weights, tap_spacing)
    return float(up[-1])


# WAVEFORM

def victim_waveform(tap_edges, weights, bits, ui=UI, tap_spacing=UI / 2, centre=True):
    """Far-end waveform of a bit sequence: every data transition adds the FIR's rising or falling
    response at its bit time. Bits before and after the sequence are 0. With centre set, half the settled level
    of a run of ones is taken off, so that a slicer at 0 V applies."""
    time, up, down = transitions(tap_edges, weights, tap_spacing)
    bits = eye_model.bits_checked(bits)
    step = time[1] - time[0]
    period = _steps(ui, step, "UI")

    change = np.diff(np.append(bits, 0.0), prepend=0.0)
    rising = np.zeros(bits.size * period + 1)
    falling = np.zeros_like(rising)
    rising[::period] = change > 0
    falling[::period] = change < 0

    # Convolve with the responses' changes and sum, so that each response holds its last value to the end.
    import scipy.signal

    volts = np.cumsum(scipy.signal.fftconvolve(rising, np.diff(up, prepend=0.0))
                      + scipy.signal.fftconvolve(falling, np.diff(down, prepend=0.0)))
    if centre:
        volts -= 0.5 * up[-1]
    return time[0] + step * np.arange(volts.size), volts


def far_end_waveform(tap_edges, weights, bits, ui=UI, tap_spacing=UI / 2, crosstalk=(), centre=True):
    """Victim waveform from the edges plus each aggressor's crosstalk, as eye_model.far_end_waveform
    adds it: crosstalk holds (time, pulse, bits, delay) for each aggressor."""
    time, volts = victim_waveform(tap_edges, weights, bits, ui, tap_spacing, centre=False)
    half = 0.5 * settled_one(tap_edges, weights, tap_spacing)
    return eye_model.combine(time, volts, half, crosstalk, ui, centre)


# WORST-CASE LEVELS

def extremes(time, up, down, instants, fixed, ui=UI):
    """Lowest and highest far-end level at each instant over every bit pattern, with the bits in
    fixed ({index: 0 or 1}) held. Bit k makes its transition at k ui, and bits before the record
    reach are taken as steady.

    Each transition term depends only on a bit and the one before it, so the extremes come from a
    two-state search along the bit chain.
    """
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    span = time[-1] - time[0]
    first = int(np.floor((instants.min() - time[0] - span) / ui)) - 1
    last = int(np.ceil((instants.max() - time[0]) / ui)) + 1
    if fixed and not all(first < index <= last and bit in (0, 1) for index, bit in fixed.items()):
        raise ValueError("a held bit lies outside the reach of the responses or is not 0 or 1")

    def sample(response, k):
        return np.interp(instants - k * ui, time, response, left=0.0, right=response[-1])

    results = []
    for pick in (np.minimum, np.maximum):
        worst = np.inf if pick is np.minimum else -np.inf
        level = [np.zeros(instants.size), np.full(instants.size, worst)]    # bit before the first is 0
        for k in range(first, last + 1):
            rising, falling = sample(up, k), sample(down, k)
            level = [pick(level[0], level[1] + falling), pick(level[0] + rising, level[1])]
            if k in fixed:
                level[1 - fixed[k]] = np.full(instants.size, worst)
        results.append(pick(level[0], level[1]))
    return results[0], results[1]
