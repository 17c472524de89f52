import numpy as np
import pytest

from model import measure

UI = 400e-12
EDGE = 40e-12
STEP = 0.5e-12
BITS = [1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 1, 0, 0, 0, 1, 0, 0]


def nrz(bits, levels=None, amplitude=0.25, t_first=0.0, shifts=None, edge=EDGE, t_start=None):
    """NRZ with linear edges centred on the bit boundaries.

    levels sets each bit's flat level; shifts moves each boundary (boundary k
    opens bit k).
    """
    bits = np.asarray(bits)
    if levels is None:
        levels = np.where(bits == 1, amplitude, -amplitude)
    if shifts is None:
        shifts = np.zeros(bits.size)
    if t_start is None:
        t_start = t_first - UI
    points_t, points_v = [t_start], [levels[0]]
    for k in range(1, bits.size):
        boundary = t_first + k * UI + shifts[k]
        points_t += [boundary - edge / 2, boundary + edge / 2]
        points_v += [levels[k - 1], levels[k]]
    points_t.append(t_first + (bits.size + 1) * UI)
    points_v.append(levels[-1])
    time = np.arange(t_start, t_first + (bits.size + 1) * UI, STEP)
    return time, np.interp(time, points_t, points_v)


# EYE HEIGHT
def test_height_is_twice_amplitude():
    time, volts = nrz(BITS, amplitude=0.25)
    assert measure.eye_height(time, volts, BITS, UI, 0.0) == pytest.approx(0.5, abs=1e-12)


def test_height_follows_bit_grid():
    time, volts = nrz(BITS, amplitude=0.25, t_first=3e-9)
    assert measure.eye_height(time, volts, BITS, UI, 3e-9) == pytest.approx(0.5, abs=1e-12)
    assert measure.eye_height(time, volts, BITS, UI, 3e-9 + UI) < 0


def test_inverted_waveform_gives_negative_height():
    time, volts = nrz(BITS, amplitude=0.25)
    assert measure.eye_height(time, -volts, BITS, UI, 0.0) == pytest.approx(-0.5, abs=1e-12)


@pytest.mark.parametrize("low_one, high_zero", [(0, len(BITS) - 1), (len(BITS) - 3, 2)])
def test_height_takes_lowest_one_and_highest_zero(low_one, high_zero):
    assert BITS[low_one] == 1 and BITS[high_zero] == 0
    levels = np.where(np.asarray(BITS) == 1, 0.25, -0.25)
    levels[low_one] = 0.10
    levels[high_zero] = -0.05

    # Sharp edges keep a step between two like bits off the sampling phases
    time, volts = nrz(BITS, levels=levels, edge=2e-12)
    assert measure.eye_height(time, volts, BITS, UI, 0.0) == pytest.approx(0.15, abs=1e-12)


def test_best_phase_inside_flat_top():
    time, volts = nrz(BITS)
    phase = measure.best_phase(time, volts, BITS, UI, 0.0)
    assert EDGE / 2 <= phase <= UI - EDGE / 2


# EYE WIDTH
@pytest.mark.parametrize("t_ref", [0.0, UI / 2, 0.37 * UI])
def test_width_is_one_ui_without_jitter(t_ref):
    time, volts = nrz(BITS)
    assert measure.eye_width(time, volts, UI, t_ref) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("t_ref", [0.0, UI / 2, 0.9 * UI])
def test_width_loses_twice_the_jitter(t_ref):
    jitter = 20e-12
    shifts = jitter * np.where(np.arange(len(BITS)) % 2 == 0, 1.0, -1.0)
    time, volts = nrz(BITS, shifts=shifts)
    assert measure.eye_width(time, volts, UI, t_ref) == pytest.approx(1.0 - 2 * jitter / UI, abs=1e-9)


@pytest.mark.parametrize("early, late", [(2, 30), (30, 2)])
def test_width_takes_earliest_and_latest_crossing(early, late):
    assert BITS[early] != BITS[early - 1] and BITS[late] != BITS[late - 1]
    shifts = np.zeros(len(BITS))
    shifts[early] = -30e-12
    shifts[late] = 10e-12
    time, volts = nrz(BITS, shifts=shifts)
    assert measure.eye_width(time, volts, UI) == pytest.approx(0.9, abs=1e-9)


def test_crossings_on_bit_boundaries():
    time, volts = nrz([1, 0, 0, 1])
    assert measure.crossings(time, volts) == pytest.approx([UI, 3 * UI], abs=1e-16)


# SLICER AND ALIGNMENT
def test_sample_decides_sent_bits():
    time, volts = nrz(BITS, t_first=1e-9)
    assert list(measure.sample(time, volts, UI, 1e-9, UI / 2, len(BITS))) == BITS
    assert list(measure.sample(time, -volts, UI, 1e-9, UI / 2, len(BITS))) == [1 - bit for bit in BITS]


def prbs7(count):
    bits = [1] * 7
    while len(bits) < count:
        bits.append(bits[-7] ^ bits[-6])
    return bits[:count]


@pytest.mark.parametrize("latency, flips", [(0, [3]), (23, []), (23, [0, 50, 126]), (64, [5, 6])])
def test_align_finds_latency_and_errors(latency, flips):
    sent = prbs7(127)
    received = [0, 1, 1, 0] * 16
    received = received[:latency] + list(sent) + prbs7(200)[:70]
    for position in flips:
        received[latency + position] ^= 1
    assert measure.align(sent, received) == (latency, len(flips))


def test_align_compares_the_same_count_at_every_latency():
    sent = prbs7(127)
    received = sent + [0] * 64
    latency, errors = measure.align(sent, received)
    assert (latency, errors) == (0, 0)


@pytest.mark.parametrize("flips", [[], [0, 77, 159]])
def test_lane_alignment_finds_grid_and_latency(flips):
    sent = prbs7(232)
    start = 3.3e-9 + 0.137 * UI
    first = 37                      # first bit to begin 45 UI or more after time zero
    shown = list(sent)
    for position in flips:
        shown[first + position] ^= 1
    time, volts = nrz(shown, t_first=start, t_start=0.0)

    t_first, latency, errors, compared = measure.lane_alignment(time, volts, sent, UI, 45, 160)
    assert t_first == pytest.approx(start + first * UI, abs=1e-15)
    assert (latency, errors, compared) == (first, len(flips), 160)
    if not flips:
        assert measure.eye_height(time, volts, sent[latency:], UI, t_first) == pytest.approx(0.5, abs=1e-12)


# BAD INPUT
BAD = {
    "missing time": lambda t, v: measure.eye_height(None, v, BITS, UI, 0.0),
    "empty waveform": lambda t, v: measure.eye_height([], [], BITS, UI, 0.0),
    "unequal lengths": lambda t, v: measure.eye_height(t, v[:-1], BITS, UI, 0.0),
    "nan volts": lambda t, v: measure.eye_height(t, np.where(t > 1e-9, np.nan, v), BITS, UI, 0.0),
    "falling time": lambda t, v: measure.eye_height(t[::-1], v, BITS, UI, 0.0),
    "empty bits": lambda t, v: measure.eye_height(t, v, [], UI, 0.0),
    "bit of 2": lambda t, v: measure.eye_height(t, v, [2] * len(BITS), UI, 0.0),
    "no zeros": lambda t, v: measure.eye_height(t, v, [1] * len(BITS), UI, 0.0),
    "zero ui": lambda t, v: measure.eye_height(t, v, BITS, 0.0, 0.0),
    "text ui": lambda t, v: measure.eye_height(t, v, BITS, "400p", 0.0),
    "infinite start": lambda t, v: measure.eye_height(t, v, BITS, UI, float("inf")),
    "bits past waveform": lambda t, v: measure.eye_height(t, v, BITS, UI, 1.0),
    "no crossing": lambda t, v: measure.eye_width(t, np.full(t.size, 0.3), UI),
    "nan ui": lambda t, v: measure.eye_width(t, v, float("nan")),
    "text volts": lambda t, v: measure.eye_width(t, ["a"] * t.size, UI),
    "one point": lambda t, v: measure.eye_width(t[:1], v[:1], UI),
    "sampling past end": lambda t, v: measure.sample(t, v, UI, 0.0, UI / 2, len(BITS) + 5),
    "no samples": lambda t, v: measure.sample(t, v, UI, 0.0, UI / 2, 0),
    "missing start": lambda t, v: measure.sample(t, v, UI, None, UI / 2, 4),
    "missing sent": lambda t, v: measure.align(None, BITS),
    "empty received": lambda t, v: measure.align(BITS, []),
    "too few compared": lambda t, v: measure.align(BITS[:10], BITS[:10] + [0] * 64),
    "garbled received": lambda t, v: measure.align(prbs7(127), [0, 1, None] * 70),
    "negative window": lambda t, v: measure.align(prbs7(127), prbs7(200), max_latency=-1),
    "lane past end": lambda t, v: measure.lane_alignment(t, v, BITS, UI, 20, 16),
    "lane few sent": lambda t, v: measure.lane_alignment(t, v, BITS[:10], UI, 0, 16),
    "lane no compare": lambda t, v: measure.lane_alignment(t, v, BITS, UI, 0, 0),
}


@pytest.mark.parametrize("case", BAD)
def test_missing_or_garbled_input_raises(case):
    time, volts = nrz(BITS)
    with pytest.raises(ValueError):
        BAD[case](time, volts)


# ENERGY
def test_energy_of_a_steady_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, -10e-3)             # 10 mA out of the source
    energy = measure.energy_per_bit(time, current, 1.2, 1e-9, 10, 400e-12)
    assert energy == pytest.approx(1.2 * 10e-3 * 400e-12, rel=1e-9)


def test_energy_counts_only_its_window():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where(time < 5e-9, -10e-3, -30e-3)  # the second half draws three times as much
    early = measure.energy_per_bit(time, current, 1.2, 1e-9, 5, 400e-12)
    late = measure.energy_per_bit(time, current, 1.2, 6e-9, 5, 400e-12)
    assert late == pytest.approx(3 * early, rel=1e-6)


def test_energy_sign_follows_the_source_convention():
    time = np.linspace(0, 10e-9, 101)
    assert measure.energy_per_bit(time, np.full_like(time, 5e-3), 1.2, 0, 10, 400e-12) < 0


@pytest.mark.parametrize("case", ["outside", "no bits", "nan", "missing"])
def test_energy_rejects_bad_input(case):
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, -1e-3)
    arguments = {"outside": (time, current, 1.2, 8e-9, 10, 400e-12),
                 "no bits": (time, current, 1.2, 0, 0, 400e-12),
                 "nan": (time, np.where(time > 5e-9, np.nan, current), 1.2, 0, 10, 400e-12),
                 "missing": (None, current, 1.2, 0, 10, 400e-12)}[case]
    with pytest.raises(ValueError):
        measure.energy_per_bit(*arguments)
