import numpy as np
from scipy.special import ndtri

from model import edges, fir

UI = fir.UI
AGGRESSOR_EDGE = 50e-12
AGGRESSORS = (1, 2)
BER = 1e-12
RJ_TX = 1e-12           # rms
RJ_CLOCK = 1e-12        # rms

# The bench centres each aggressor transition on a select edge of the victim's main tap, which the
# model places one UI after pre2's, and the model's aggressor pulse starts its 50 ps edge at 0.
BENCH_DELAY = UI - AGGRESSOR_EDGE / 2


# PAD TIMING

def crossing(time, volts, level):
    """First time the response passes level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float) * np.sign(level)
    past = np.flatnonzero(volts >= abs(level))
    if level == 0 or past.size == 0 or past[0] == 0:
        raise ValueError("the response never passes the level from below it")
    index = past[0]
    before, after = volts[index - 1], volts[index]
    return float(time[index - 1] + (time[index] - time[index - 1]) * (abs(level) - before) / (after - before))


def edge_delays(tap_edges):
    """50 % crossing of each tap's rising and falling pad response from its select edge, (5, 2) array."""
    delays = np.empty((len(fir.TAP_NAMES), 2))
    for index, pair in enumerate(edges.checked_edges(tap_edges)):
        for column, (time, volts) in enumerate(pair):
            delays[index, column] = crossing(time, volts, 0.5 * volts[-1])
    return delays


def duty(delays):
    """Largest difference between the rising and falling delay of one tap."""
    delays = np.asarray(delays, dtype=float)
    return float(np.abs(delays[:, 0] - delays[:, 1]).max())


def tap_timing(delays):
    """Largest distance of a tap's mean crossing from the middle of the five, which is where the
    common delay puts the T/2 slots."""
    middle = np.asarray(delays, dtype=float).mean(axis=1)
    return float(np.abs(middle - 0.5 * (middle.max() + middle.min())).max())


# CROSSTALK

def aggressor_pulse(channel_name, aggressor, time, vdd):
    """Far-end crosstalk of a one-UI aggressor pulse. The bench drives each aggressor leg from 0 to vdd
    behind 50 Ohm, so the open-circuit differential pulse is 2 vdd."""
    from model import channel

    time = np.asarray(time, dtype=float)
    source = (np.clip((time - time[0]) / AGGRESSOR_EDGE, 0, 1)
              - np.clip((time - time[0] - UI) / AGGRESSOR_EDGE, 0, 1))
    return np.asarray(channel.far_end_fext_pulse(channel_name, aggressor, time, 2 * vdd * source), dtype=float)


def crosstalk_cost(time, pulse, ui=UI):
    """Worst-case cost of one aggressor, sum |x(phase + k ui)|, at every phase of its grid within a UI."""
    step = time[1] - time[0]
    period = edges._steps(ui, step, "UI")
    magnitude = np.abs(np.asarray(pulse, dtype=float))
    magnitude = np.concatenate([magnitude, np.zeros(-magnitude.size % period)])
    return magnitude.reshape(-1, period).sum(axis=0)


def cost_at(time, cost, instant, delay, ui=UI):
    """Cost of an aggressor delayed by delay, seen from a victim sampling instant."""
    step = time[1] - time[0]
    return float(cost[int(round((instant - delay - time[0]) / step)) % cost.size])


# VICTIM

def eye_scan(far_edges, weights, ui=UI, tap_spacing=UI / 2):
    """Worst-case eye height of bit 0, without crosstalk, at every instant of the grid within a UI
    either side of the peak of its pulse. Returns instants, heights and the centre level."""
    time, up, down = edges.transitions(far_edges, weights, tap_spacing)
    step = time[1] - time[0]
    data = edges.pulse((time, up), (time, down), ui)[1]
    peak = time[int(np.argmax(data))]
    instants = peak + step * np.arange(-round(ui / step), round(ui / step))
    low, _ = edges.extremes(time, up, down, instants, {0: 1}, ui)
    _, high = edges.extremes(time, up, down, instants, {0: 0}, ui)
    return instants, low - high, 0.5 * up[-1]


def open_width(instants, heights):
    """Width of the open stretch (height above 0) around the highest point; 0 if the eye is closed."""
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        return 0.0, None
    step = instants[1] - instants[0]
    closed = np.flatnonzero(heights <= 0)
    before, after = closed[closed < best], closed[closed > best]
    if before.size == 0 or after.size == 0:
        raise ValueError("the eye scan does not reach a closed instant on both sides")
    left, right = before[-1], after[0]

    # Interpolate each boundary between the closed and the open sample.
    start = instants[left] + step * heights[left] / (heights[left] - heights[left + 1])
    stop = instants[right - 1] + step * heights[right - 1] / (heights[right - 1] - heights[right])
    return float(stop - start), (float(start), float(stop))


def _rising_crossings(instants, low, high, level):
    """Earliest and latest crossing of level by a rising edge whose patterns lie between low and high,
    or None when the band already straddles the level at either end."""
    if high[0] >= level or low[-1] < level:
        return None
    early = int(np.flatnonzero(high >= level)[0])
    late = int(np.flatnonzero(low < level)[-1])
    first = np.interp(level, [high[early - 1], high[early]], instants[early - 1:early + 1])
    last = np.interp(level, [low[late], low[late + 1]], instants[late:late + 2])
    return float(first), float(last)


def edge_spread(far_edges, weights, instant, ui=UI, tap_spacing=UI / 2):
    """Peak-to-peak spread of the far-end crossings of the slicer level between bit -1 and bit 0 over
    every pattern, rising and falling edges together, searched from the sampling instant of bit -1 to
    that of bit 0. A band that already straddles the level at either end gives a full UI."""
    time, up, down = edges.transitions(far_edges, weights, tap_spacing)
    step = time[1] - time[0]
    instants = instant - ui + step * np.arange(round(ui / step) + 1)
    centre = 0.5 * up[-1]
    found = []
    for before, after in ((0, 1), (1, 0)):
        low, high = edges.extremes(time, up, down, instants, {-1: before, 0: after}, ui)
        if after == 1:
            crossings = _rising_crossings(instants, low, high, centre)
        else:
            crossings = _rising_crossings(instants, -high, -low, -centre)
        if crossings is None:
            return ui
        found += crossings
    return float(max(found) - min(found))


# BUDGET

def rj_rms():
    return float(np.hypot(RJ_TX, RJ_CLOCK))


def rj_width(ber=BER):
    """Width that random jitter takes from the eye at the given rate, 2 Q(ber) sigma."""
    return float(-2 * ndtri(ber) * rj_rms())


def aggressor_costs(channel_name, time, vdd, ui=UI):
    return {aggressor: crosstalk_cost(time, aggressor_pulse(channel_name, aggressor, time, vdd), ui)
            for aggressor in AGGRESSORS}


def budget(channel_name, driver_edges, far_edges, code, vdd, ui=UI):
    """Voltage and timing budget of one channel and code set, as named figures.

    Heights are by worst-case superposition of the rising and falling responses. Each aggressor is
    costed at the bench's phase (at the victim's best instant) and at its own worst phase.
    """
    weights = fir.weights(code)
    instants, heights, _ = eye_scan(far_edges, weights, ui)
    best = int(np.argmax(heights))
    time = far_edges[fir.MAIN]["rise"][0]
    costs = aggressor_costs(channel_name, time, vdd, ui)

    figures = {"cursor_less_isi_mvppd": 1e3 * heights[best]}
    for aggressor, cost in costs.items():
        figures[f"fext{aggressor}_bench_mvppd"] = 1e3 * cost_at(time, cost, instants[best], BENCH_DELAY, ui)
    for aggressor, cost in costs.items():
        figures[f"fext{aggressor}_worst_mvppd"] = 1e3 * float(cost.max())
    worst = sum(float(cost.max()) for cost in costs.values())
    figures["eye_mvppd"] = 1e3 * (heights[best] - worst)

    delays = edge_delays(driver_edges)
    figures["duty_ps"] = 1e12 * duty(delays)
    figures["tap_timing_ps"] = 1e12 * tap_timing(delays)
    return figures


def stretch(channel_name, far_edges, code, vdd, ui=UI):
    """Estimated timing margin at BER with both aggressors at their worst phase and the assumed random
    jitter, and the spread of the far-end edge crossings, both in UI."""
    weights = fir.weights(code)
    instants, heights, _ = eye_scan(far_edges, weights, ui)
    time = far_edges[fir.MAIN]["rise"][0]
    worst = sum(float(cost.max()) for cost in aggressor_costs(channel_name, time, vdd, ui).values())
    width, _ = open_width(instants, heights - worst)
    best = instants[int(np.argmax(heights))]
    return {"timing_margin_ui": (width - rj_width()) / ui,
            "edge_jitter_ui": edge_spread(far_edges, weights, best, ui) / ui}


def bathtub(instants, heights, ber_floor=1e-30):
    """Estimated error rate at each instant: the tail of the random jitter beyond each boundary of the
    worst-case open stretch. Instants outside the stretch get 0.5 or more."""
    from scipy.special import ndtr

    width, bounds = open_width(instants, heights)
    if bounds is None:
        return np.ones_like(instants)
    sigma = rj_rms()
    start, stop = bounds
    rate = ndtr(-(instants - start) / sigma) + ndtr(-(stop - instants) / sigma)
    return np.maximum(rate, ber_floor)
