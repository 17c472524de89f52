import itertools

import numpy as np
import pytest

from model import edges, eye_model, fir

UI = 400e-12
STEP = 1e-12


def ramp(start, width, amplitude=1.0, length=3e-9):
    time = np.arange(0.0, length, STEP)
    return time, amplitude * np.clip((time - start) / width, 0, 1)


def exponential(start, tau, amplitude=1.0, length=4e-9):
    time = np.arange(0.0, length, STEP)
    return time, amplitude * np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)


def symmetric(edge):
    time, volts = edge
    return {tap: {"rise": (time, volts), "fall": (time, -volts)} for tap in range(5)}


def uneven(rise_width=50e-12, fall_width=150e-12, amplitude=1.0):
    rise = ramp(100e-12, rise_width, amplitude)
    time, fall = ramp(100e-12, fall_width, amplitude)
    return {tap: {"rise": rise, "fall": (time, -fall)} for tap in range(5)}


# PULSES

def test_pulse_from_ramps_is_a_trapezoid():
    time, volts = edges.pulses(symmetric(ramp(100e-12, 50e-12)))[2]
    value = lambda instant: float(np.interp(instant, time, volts))
    assert value(125e-12) == pytest.approx(0.5)
    assert value(300e-12) == pytest.approx(1.0)
    assert value(UI + 125e-12) == pytest.approx(0.5)
    assert value(UI + 200e-12) == pytest.approx(0.0, abs=1e-12)


def test_pulse_keeps_each_edge_in_its_place():
    # A slow fall stretches the back of the pulse only.
    time, volts = edges.pulses(uneven())[0]
    value = lambda instant: float(np.interp(instant, time, volts))
    assert value(125e-12) == pytest.approx(0.5)
    assert value(UI + 175e-12) == pytest.approx(0.5)


# FAR END

def test_far_end_step_of_a_first_order_channel(monkeypatch):
    # The stand-in channel halves the open-circuit source and low-passes it, so the far-end step is
    # 1 - a^(n + 1) from the sample where the pad steps.
    import scipy.signal
    from model import channel

    a = np.exp(-STEP / 80e-12)
    monkeypatch.setattr(channel, "far_end_pulse",
                        lambda name, time, volts: 0.5 * scipy.signal.lfilter([1 - a], [1, -a], volts))
    time = np.arange(0.0, 1e-9, STEP)
    volts = np.where(time >= 100e-12, 1.0, 0.0)
    grid, far = edges.far_end_edge("long", time, volts, record=3e-9)
    assert grid.size == 3000
    count = np.arange(grid.size) - 100
    expected = np.where(count >= 0, 1 - a ** (count + 1), 0.0)
    assert far == pytest.approx(expected, abs=1e-12)
    assert far[-1] == pytest.approx(1.0, abs=1e-9)


def test_far_end_edges_build_the_far_end_pulse():
    # Through the long channel itself: far rise + far fall one UI later must be the far-end pulse that
    # the pulse path gives for the same pad pulse.
    pad = symmetric(exponential(100e-12, 30e-12, amplitude=0.01))
    far = edges.far_end_edges("long", pad, record=20e-9)
    time, from_edges = edges.pulses(far)[2]
    pad_time, pad_pulse = edges.pulses(pad)[2]
    settled = pad_pulse.copy()
    settled[-1] = 0.0
    reference = fir.far_end_taps("long", {tap: (pad_time, settled) for tap in range(5)}, record=20e-9)[2][1]
    assert np.abs(from_edges - reference).max() < 1e-3 * reference.max()
    assert reference.max() > 0.002


def test_far_end_edge_that_starts_off_idle():
    # A pad record whose first sample is not quite 0 is a small step at that sample, and must move
    # the settled far-end level by the same share.
    time, clean = exponential(100e-12, 30e-12, amplitude=0.01)
    _, settled = edges.far_end_edge("long", time, clean, record=20e-9)
    _, offset = edges.far_end_edge("long", time, clean + 1e-5, record=20e-9)
    assert offset[-1] == pytest.approx(settled[-1] * 1.001, rel=1e-5)
    assert settled[-1] > 0.004


# WAVEFORMS

@pytest.mark.parametrize("weights", [[3, -11, 49, 0, -21], [0, -4, 70, 0, -10]])
def test_symmetric_edges_give_todays_superposition(weights):
    tap_edges = symmetric(exponential(100e-12, 100e-12, amplitude=0.01))
    bits = [1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1]
    time, volts = edges.far_end_waveform(tap_edges, weights, bits)
    pulses = [edges.pulses(tap_edges)[tap] for tap in range(5)]
    old_time, old_volts = eye_model.far_end_waveform(pulses, weights, bits)
    assert time[0] == old_time[0]
    count = min(volts.size, old_volts.size)
    assert np.abs(volts[:count] - old_volts[:count]).max() < 1e-12


def test_lone_one_takes_the_rise_and_the_fall():
    tap_edges = uneven()
    time, volts = edges.victim_waveform(tap_edges, [0, 0, 84, 0, 0], [1], centre=False)
    value = lambda instant: float(np.interp(instant, time, volts))
    assert value(UI + 125e-12) == pytest.approx(42.0)
    assert value(2 * UI + 175e-12) == pytest.approx(42.0)
    assert value(2 * UI + 100e-12 + 75e-12 / 2) == pytest.approx(84 * (1 - 0.25))


def test_negative_tap_keeps_its_own_edges():
    # The responses are per signed unit, so pre2 at -10 units takes its fast rise, negated, at the
    # data rise and its slow fall, negated, at the data fall.
    tap_edges = uneven()
    time, volts = edges.victim_waveform(tap_edges, [-10, 0, 74, 0, 0], [1], centre=False)
    value = lambda instant: float(np.interp(instant, time, volts))
    assert value(125e-12) == pytest.approx(-5.0)
    assert value(UI + 125e-12) == pytest.approx(-10.0 + 10.0 / 6 + 37.0)


def test_centre_is_half_the_settled_one():
    tap_edges = uneven(amplitude=0.01)
    assert edges.settled_one(tap_edges, [3, -11, 49, 0, -21]) == pytest.approx(0.01 * (3 - 11 + 49 - 21))
    time, volts = edges.victim_waveform(tap_edges, [0, 0, 84, 0, 0], [0, 0])
    assert volts[0] == pytest.approx(-0.42)


# WORST CASE

def short_responses(seed):
    generator = np.random.default_rng(seed)
    time = np.arange(0.0, 1.3e-9, STEP)
    up = np.cumsum(generator.normal(0, 1, time.size)) * 1e-3 + np.clip(time / 300e-12, 0, 1)
    down = -np.clip(time / 500e-12, 0, 1) + np.cumsum(generator.normal(0, 1, time.size)) * 1e-3
    return time, up, down


@pytest.mark.parametrize("seed", [1, 2])
def test_extremes_match_every_pattern(seed):
    time, up, down = short_responses(seed)
    instants = np.array([1.05e-9, 1.21e-9, 1.33e-9])
    low, high = edges.extremes(time, up, down, instants, {2: 1})

    # Every pattern of the bits in reach, from zeros, through the direct sum of transitions
    lowest = np.full(instants.size, np.inf)
    highest = np.full(instants.size, -np.inf)
    reach = range(-2, 5)
    for pattern in itertools.product([0, 1], repeat=len(reach)):
        if pattern[reach.index(2)] != 1:
            continue
        level = np.zeros(instants.size)
        previous = 0
        for k, bit in zip(reach, pattern):
            if bit != previous:
                response = up if bit else down
                level += np.interp(instants - k * UI, time, response, left=0.0, right=response[-1])
            previous = bit
        lowest = np.minimum(lowest, level)
        highest = np.maximum(highest, level)
    assert low == pytest.approx(lowest, abs=1e-12)
    assert high == pytest.approx(highest, abs=1e-12)


# BAD INPUT

@pytest.mark.parametrize("damage", ["missing", "kind", "nan", "swapped", "grid", "list"])
def test_garbled_edges_raise(damage):
    tap_edges = uneven()
    time, volts = tap_edges[3]["rise"]
    if damage == "missing":
        del tap_edges[3]
    elif damage == "kind":
        tap_edges[3] = {"rise": (time, volts)}
    elif damage == "nan":
        bad = volts.copy()
        bad[20] = np.nan
        tap_edges[3] = {"rise": (time, bad), "fall": tap_edges[3]["fall"]}
    elif damage == "swapped":
        tap_edges[3] = {"rise": tap_edges[3]["fall"], "fall": tap_edges[3]["rise"]}
    elif damage == "grid":
        tap_edges[3] = {kind: (edge[0] + 0.5e-12, edge[1]) for kind, edge in tap_edges[3].items()}
    else:
        tap_edges = [tap_edges[tap] for tap in range(5)]
    with pytest.raises(ValueError):
        edges.pulses(tap_edges)


def test_weights_must_match_the_taps():
    with pytest.raises(ValueError):
        edges.transitions(uneven(), [0, 0, 84, 0])
    with pytest.raises(ValueError):
        edges.victim_waveform(uneven(), [0, 0, 84, 0, 0], [1, 2])


# ZERO TAP

def test_a_tap_stored_at_zero_can_still_get_a_code():
    # Long mode stores post1 at 0, and its response comes from its 1-unit segment. On this RC-like
    # channel the sweep gives post1 units again; with no response the tap could never come back.
    tap_edges = symmetric(exponential(100e-12, 250e-12, amplitude=1.2 / 84, length=8e-9))
    chosen = fir.choose_codes(edges.pulses(tap_edges))
    assert chosen["post1"][0] > 0

    time, _ = tap_edges[3]["rise"]
    silent = dict(tap_edges)
    silent[3] = {"rise": (time, np.zeros(time.size)), "fall": (time, np.zeros(time.size))}
    with pytest.raises(ValueError):
        edges.pulses(silent)
