import numpy as np

PHASES = 200            # sampling phases a UI, 2 ps at 400 ps
MAX_LATENCY = 64        # under the PRBS7 period, so the best match is unique
MIN_COMPARED = 16


# INPUT CHECKS
def _array(name, values):
    try:
        return np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None


def _number(name, value):
    if value is None:
        raise ValueError(f"{name} missing")
    try:
        return float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number, got {value!r}") from None


def _waveform(time, volts):
    if time is None or volts is None:
        raise ValueError("waveform missing")
    time = _array("time", time)
    volts = _array("volts", volts)
    if time.ndim != 1 or volts.ndim != 1 or time.size != volts.size:
        raise ValueError(f"time and volts must be 1-D of one length, got {time.shape} and {volts.shape}")
    if time.size < 2:
        raise ValueError("waveform has fewer than 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise ValueError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    return time, volts


def _positive(name, value):
    value = _number(name, value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return value


def _finite(name, value):
    value = _number(name, value)
    if not np.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def _whole(name, value, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise ValueError(f"{name} must be an integer of at least {least}, got {value!r}")
    return int(value)


def _bits(name, bits):
    if bits is None:
        raise ValueError(f"{name} missing")
    values = _array(name, bits)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    if not np.all((values == 0) | (values == 1)):
        raise ValueError(f"{name} may hold only 0 and 1")
    return values.astype(int)


# EYE HEIGHT
def eye_scan(time, volts, bits, ui, t_first, phases=PHASES):
    """Eye opening at each sampling phase: lowest one less highest zero.

    Bit k occupies [t_first + k ui, t_first + (k+1) ui). Bits whose UI is not
    wholly inside the waveform are left out.
    """
    time, volts = _waveform(time, volts)
    bits = _bits("bits", bits)
    ui = _positive("ui", ui)
    t_first = _finite("t_first", t_first)
    _whole("phases", phases, 1)

    starts = t_first + ui * np.arange(bits.size)
    inside = (starts >= time[0]) & (starts + ui <= time[-1])
    if not np.any(bits[inside] == 1) or not np.any(bits[inside] == 0):
        raise ValueError("the waveform must span at least one 1 and one 0")

    offsets = ui * np.arange(phases) / phases
    samples = np.interp(starts[inside, None] + offsets[None, :], time, volts)
    kept = bits[inside]
    heights = samples[kept == 1].min(axis=0) - samples[kept == 0].max(axis=0)
    return offsets, heights


def eye_height(time, volts, bits, ui, t_first):
    """Largest opening over the sampling phases of one UI."""
    _, heights = eye_scan(time, volts, bits, ui, t_first)
    return float(heights.max())


def best_phase(time, volts, bits, ui, t_first):
    """Sampling phase of the largest opening, from the start of the bit."""
    offsets, heights = eye_scan(time, volts, bits, ui, t_first)
    return float(offsets[int(np.argmax(heights))])


# EYE WIDTH
def crossings(time, volts):
    """Times where the waveform passes 0 V, by linear interpolation."""
    time, volts = _waveform(time, volts)
    high = volts >= 0
    edges = np.nonzero(high[:-1] != high[1:])[0]
    v0, v1 = volts[edges], volts[edges + 1]
    t0, t1 = time[edges], time[edges + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def _fold(times, ui, t_ref):
    """Centre of times folded into one UI, and each time's offset from it.

    The centre is the circular mean, so a spread that straddles the fold is
    not split into two halves a UI apart.
    """
    angle = 2 * np.pi * np.mod(times - t_ref, ui) / ui
    centre = np.arctan2(np.sin(angle).mean(), np.cos(angle).mean())
    deviation = np.mod(angle - centre + np.pi, 2 * np.pi) - np.pi
    return centre * ui / (2 * np.pi), deviation * ui / (2 * np.pi)


def eye_width(time, volts, ui, t_ref=0.0):
    """Eye width in UI: one less the peak-to-peak spread of the zero crossings over the UI."""
    ui = _positive("ui", ui)
    t_ref = _finite("t_ref", t_ref)
    times = crossings(time, volts)
    if times.size < 2:
        raise ValueError(f"{times.size} zero crossings, at least 2 needed")
    _, deviation = _fold(times, ui, t_ref)
    return float(1.0 - (deviation.max() - deviation.min()) / ui)


# SLICER AND ALIGNMENT
def sample(time, volts, ui, t_first, phase, count):
    """Decisions of an ideal slicer at 0 V, one a UI from t_first + phase."""
    time, volts = _waveform(time, volts)
    ui = _positive("ui", ui)
    t_first = _finite("t_first", t_first)
    phase = _finite("phase", phase)
    _whole("count", count, 1)
    instants = t_first + phase + ui * np.arange(count)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError("sampling instants fall outside the waveform")
    return (np.interp(instants, time, volts) > 0).astype(int)


def align(sent, received, max_latency=MAX_LATENCY):
    """Latency in bits of the best match of received against sent, and its errors.

    Every latency from 0 to max_latency is compared over the same number of
    bits, so the error counts are comparable. Ties go to the shorter latency.
    """
    sent = _bits("sent", sent)
    received = _bits("received", received)
    _whole("max_latency", max_latency, 0)
    compared = min(sent.size, received.size - max_latency)
    if compared < MIN_COMPARED:
        raise ValueError(f"{compared} bits to compare, at least {MIN_COMPARED} needed")

    errors = np.array([np.count_nonzero(received[latency:latency + compared] != sent[:compared])
                       for latency in range(max_latency + 1)])
    latency = int(np.argmin(errors))
    return latency, int(errors[latency])


def lane_alignment(time, volts, sent, ui, run_in, compared):
    """Bit grid, latency and errors of a far-end waveform against the bits sent.

    The grid is set by the centre of the zero crossings, and t_first is the
    first bit boundary at least run_in UI after the waveform starts. The
    slicer samples compared bits half a UI after each boundary. latency is
    the index of the sent bit that occupies [t_first, t_first + ui), searched
    over every index that leaves compared bits to compare.

    Returns (t_first, latency, errors, compared).
    """
    time, volts = _waveform(time, volts)
    sent = _bits("sent", sent)
    ui = _positive("ui", ui)
    for name, value, least in (("run_in", run_in, 0), ("compared", compared, MIN_COMPARED)):
        _whole(name, value, least)
    if sent.size < compared:
        raise ValueError(f"{sent.size} bits sent, {compared} to compare")

    start = time[0] + run_in * ui
    if start + (compared + 1) * ui > time[-1]:
        raise ValueError("the waveform ends before the compared bits")
    times = crossings(time, volts)
    times = times[(times >= start) & (times <= start + (compared + 1) * ui)]
    if times.size < 2:
        raise ValueError(f"{times.size} zero crossings in the compared bits, at least 2 needed")

    edge, _ = _fold(times, ui, 0.0)
    t_first = start + np.mod(edge - start, ui)
    received = sample(time, volts, ui, t_first, ui / 2, compared)
    latency, errors = align(received, sent, max_latency=sent.size - compared)
    return float(t_first), latency, errors, int(compared)


# ENERGY
def energy_per_bit(time, current, vdd, t_start, bits, ui):
    """Energy drawn from a supply over bits UI from t_start, per bit.

    current is the current of the supply's voltage source as ngspice gives it, negative while the
    supply delivers power, so the energy is -vdd times its integral.
    """
    time, current = _waveform(time, current)
    vdd = _positive("vdd", vdd)
    ui = _positive("ui", ui)
    t_start = _finite("t_start", t_start)
    _whole("bits", bits, 1)
    t_stop = t_start + bits * ui
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError("the energy window falls outside the waveform")
    inside = (time > t_start) & (time < t_stop)
    grid = np.concatenate([[t_start], time[inside], [t_stop]])
    samples = np.interp(grid, time, current)
    return float(-vdd * np.trapezoid(samples, grid) / bits)
