import numpy as np
import pytest

from model import fir

UI = 400e-12


# CHANNELS WITH KNOWN ANSWERS

def trapezoid(amplitude=1.0, edge=50e-12, start=400e-12, step=1e-12, length=5e-9):
    """Ideal channel: a one-UI pulse with linear edges centred on the bit boundaries."""
    time = np.arange(0.0, length, step)
    rise = np.clip((time - start + edge / 2) / edge, 0, 1)
    fall = np.clip((time - start - UI + edge / 2) / edge, 0, 1)
    return time, amplitude * (rise - fall)


def rc_channel(tau=200e-12, step=0.5e-12, length=6e-9):
    time = np.arange(0.0, length, step)
    a = np.exp(-UI / tau)
    volts = np.where(time < UI, 1 - np.exp(-time / tau), (1 - a) * np.exp(-(time - UI) / tau))
    return time, volts, a


def half_baud_set(time, volts):
    return fir.tap_set(time, [volts] * 5, UI / 2)


# SOLVER

def test_ideal_channel_needs_main_alone_at_zero_offset():
    # The cursor is a weighted sum of samples no higher than the peak, so S >= 1 on a unit pulse.
    # Two half-weight neighbours tie at 1 on this channel and do not fit the code ranges.
    time, volts = trapezoid()
    tau2, sums, coefficients = fir.sweep(half_baud_set(time, volts), UI, UI / 2, fir.HALF_BAUD_WINDOW)
    centre = np.flatnonzero(np.isclose(tau2, 0.0, atol=1e-9))[0]
    assert sums.min() == pytest.approx(1.0, rel=1e-6)
    assert sums[centre] == pytest.approx(1.0, rel=1e-6)
    assert coefficients[centre] == pytest.approx([0, 0, 1, 0, 0], abs=1e-6)
    assert sums[centre - 1] > 1.1 and sums[centre + 2] > 1.1

    result = fir.choose(tau2, sums, coefficients)
    assert (result["main"], result["tau2_ui"]) == (84, pytest.approx(0.0, abs=1e-9))


def test_sum_scales_inversely_with_pulse_height():
    time, volts = trapezoid(amplitude=0.5)
    _, total = fir.solve(half_baud_set(time, volts), UI, UI / 2, 0.0, fir.HALF_BAUD_WINDOW)
    assert total == pytest.approx(2.0, rel=1e-6)


def test_baud_spaced_set_on_ideal_channel():
    time, volts = trapezoid()
    taps = fir.tap_set(time, [volts] * 5, UI)
    coefficients, total = fir.solve(taps, UI, UI, 0.0, fir.BAUD_WINDOW)
    assert total == pytest.approx(1.0, rel=1e-6)
    assert coefficients[2] == pytest.approx(1.0, rel=1e-6)


def test_rc_channel_two_taps_by_hand():
    # Cursor at the pulse peak (end of the bit): c0 (1 - a) = 1 and c1 = -a c0
    # cancel every post-cursor sample, so S = (1 + a) / (1 - a).
    time, volts, a = rc_channel()
    taps = [(time, volts), (time + UI, volts)]
    coefficients, total = fir.solve(taps, UI, UI, 0.0, (1, 4), main=0)
    assert coefficients == pytest.approx([1 / (1 - a), -a / (1 - a)], rel=1e-6)
    assert total == pytest.approx((1 + a) / (1 - a), rel=1e-6)


def test_rc_channel_sweep_ranks_the_hand_optimum():
    # Past the peak the same two taps still zero-force, with the cursor at b = exp(-tau2 / tau):
    # S = (1 + a) / (b - a).
    time, volts, a = rc_channel()
    taps = [(time, volts), (time + UI, volts)]
    tau2, sums, _ = fir.sweep(taps, UI, UI, (0, 3), count=81, main=0)
    assert tau2[np.argmin(sums)] == pytest.approx(0.0, abs=1e-12)
    later = np.isclose(tau2, 0.1)
    b = np.exp(-0.1 * UI / 200e-12)
    assert sums[later][0] == pytest.approx((1 + a) / (b - a), rel=1e-6)


def test_target_of_each_spacing():
    _, half = fir.target(UI, UI / 2, (2, 2))
    _, full = fir.target(UI, UI, (2, 2))
    assert list(half) == [0, 0.5, 1, 0.5, 0]
    assert list(full) == [0, 0, 1, 0, 0]
    with pytest.raises(ValueError):
        fir.target(UI, UI / 3, (2, 2))


# BAD PULSES

@pytest.mark.parametrize("damage", ["missing", "nan", "uneven", "inverted", "short", "flat", "mismatch"])
def test_garbled_pulse_raises(damage):
    time, volts = trapezoid()
    taps = half_baud_set(time, volts)
    bad_time, bad_volts = taps[3][0].copy(), taps[3][1].copy()
    if damage == "missing":
        taps[3] = None
    elif damage == "nan":
        bad_volts[500] = np.nan
        taps[3] = (bad_time, bad_volts)
    elif damage == "uneven":
        bad_time[100:] += 0.3e-12
        taps[3] = (bad_time, bad_volts)
    elif damage == "inverted":
        taps[3] = (bad_time, -bad_volts)
    elif damage == "short":
        taps[3] = (bad_time[:1000], bad_volts[:1000])
    elif damage == "flat":
        taps[3] = (bad_time, np.zeros_like(bad_volts))
    else:
        taps[3] = (bad_time, bad_volts[:-1])
    with pytest.raises(ValueError):
        fir.solve(taps, UI, UI / 2, 0.0, fir.HALF_BAUD_WINDOW)


def test_too_few_taps_raise():
    time, volts = trapezoid()
    with pytest.raises(ValueError):
        fir.solve(half_baud_set(time, volts)[:2], UI, UI / 2, 0.0, fir.HALF_BAUD_WINDOW)
    with pytest.raises(ValueError):
        fir.choose_codes([(time, volts)] * 4)
    with pytest.raises(ValueError):
        fir.choose_codes({name: (time, volts) for name in ("pre2", "pre1", "main", "post1")})


# CODES

def test_codes_by_hand():
    coefficients = np.array([0.1, -0.2, 1.0, -0.3, -0.4])
    result = fir.codes(coefficients, 2.0)
    assert result == {"pre2": (4, False), "pre1": (8, True), "post1": (13, True),
                      "post2": (17, True), "main": 42}
    assert list(fir.weights(result)) == [4, -8, 42, -13, -17]
    levels = fir.pins(result)
    assert [levels[f"post2_m{bit}"] for bit in range(5)] == [1, 0, 0, 0, 1]
    assert (levels["pre2_s"], levels["pre1_s"]) == (0, 1)


def test_code_ranges():
    with pytest.raises(fir.CodeRangeError):
        fir.codes(np.array([0, 0, 1.0, 0, -0.625]), 1.625)      # post2 needs 32
    assert fir.codes(np.array([0, 0, 1.0, 0, -0.5849]), 1.5849)["post2"] == (31, True)
    with pytest.raises(fir.CodeRangeError):
        fir.codes(np.array([0, 0.9, 1.0, 0, 0]), 1.9)          # pre1 needs 40
    with pytest.raises(fir.CodeRangeError):
        fir.codes(np.array([0, 0, -1.0, 0.1, 0]), 1.1)         # main negative
    with pytest.raises(ValueError):
        fir.codes(np.array([0, 0, 1.0, 0, 0.2]), 1.0)          # S is not the sum


def test_codes_always_use_84_units_within_ranges():
    generator = np.random.default_rng(7)
    fitted = 0
    for _ in range(2000):
        coefficients = generator.normal(0, 0.3, 5)
        coefficients[2] = abs(coefficients[2]) + 0.5
        try:
            result = fir.codes(coefficients, np.abs(coefficients).sum())
        except fir.CodeRangeError:
            continue
        fitted += 1
        assert np.abs(fir.weights(result)).sum() == 84
        assert result["main"] >= 8
        for name, limit in fir.MAGNITUDE_LIMIT.items():
            assert 0 <= result[name][0] <= limit
            assert not (result[name][0] == 0 and result[name][1])
    assert fitted > 200


# CHOICE OVER THE SWEEP

def sweep_of(sums):
    coefficients = np.array([[0, 0, 1.0, 0, -0.1 * (index + 1)] for index in range(len(sums))])
    scaled = np.array(sums)[:, None] * coefficients / np.abs(coefficients).sum(axis=1)[:, None]
    return np.linspace(-0.5, 0.5, len(sums)), np.array(sums, dtype=float), scaled


@pytest.mark.parametrize("sums, picked", [([2.0, 1.5, 3.0], 1), ([1.5, 2.0, 3.0], 0), ([3.0, 2.0, 1.5], 2)])
def test_choose_takes_smallest_sum(sums, picked):
    tau2, values, coefficients = sweep_of(sums)
    result = fir.choose(tau2, values, coefficients)
    assert result["S"] == 1.5
    assert result["tau2_ui"] == tau2[picked]


def test_choose_skips_a_set_out_of_range():
    tau2, sums, coefficients = sweep_of([1.2, 1.5])
    coefficients[0] = [0, 0, 0.4, 0, -0.8]      # post2 needs 56 units
    assert fir.choose(tau2, sums, coefficients)["tau2_ui"] == tau2[1]
    coefficients[1] = [0.6, 0, 0.9, 0, 0]       # pre2 needs 34 units
    with pytest.raises(fir.CodeRangeError):
        fir.choose(tau2, sums, coefficients)


def test_choose_rejects_garbled_sweep():
    tau2, sums, coefficients = sweep_of([1.2, 1.5])
    with pytest.raises(ValueError):
        fir.choose(tau2, np.array([1.2, np.nan]), coefficients)
    with pytest.raises(ValueError):
        fir.choose(tau2[:1], sums, coefficients)
    with pytest.raises(ValueError):
        fir.choose([], [], np.empty((0, 5)))


def test_mode_codes_on_ideal_channel():
    time, volts = trapezoid(amplitude=1.2 / 84)
    result = fir.choose_codes([(time, volts)] * 5)
    assert result["main"] == 84
    assert result["tau2_ui"] == pytest.approx(0.0, abs=1e-12)
    assert result["S"] == pytest.approx(1 / 1.2, rel=1e-6)


def test_codes_from_a_dict_of_named_taps():
    time, volts = trapezoid(amplitude=1.2 / 84)
    result = fir.choose_codes({name: (time, volts) for name in fir.TAP_NAMES})
    assert result["main"] == 84


# FAR-END PULSES

def test_far_end_taps_double_the_pad_voltage(monkeypatch):
    # A matched, lossless stand-in channel halves the open-circuit voltage, so the far end
    # must see the pad pulse unchanged.
    from model import channel

    monkeypatch.setattr(channel, "far_end_pulse", lambda name, time, volts: 0.5 * np.asarray(volts))
    time, volts = trapezoid(amplitude=0.01, length=2e-9)
    far = fir.far_end_taps("long", [(time, volts)] * 5, record=4e-9)
    assert far[2][1][:volts.size] == pytest.approx(volts)
    assert far[2][0].size == 4000 and not far[2][1][volts.size:].any()

    with pytest.raises(ValueError):
        fir.far_end_taps("long", [(time, volts + 0.005)] * 5)


# TAPS THAT CARRY WEIGHT

def test_three_taps_t_apart_cancel_an_rc_tail_exactly():
    # Five taps T/2 apart on the RC pulse, with pre1 and post1 held at 0: pre2, main and post2 are
    # T apart, and main c and post2 -a c zero every sample T apart after the cursor (the pulse
    # peak, end of the bit), so the three-tap solve is exact: pre2 0, main 1/(1-a), post2 -a/(1-a).
    time, volts, a = rc_channel()
    taps = half_baud_set(time, volts)
    coefficients, total = fir.solve(taps, UI, UI, 0.0, (1, 4), taps=(0, 2, 4))
    assert coefficients == pytest.approx([0, 0, 1 / (1 - a), 0, -a / (1 - a)], abs=1e-9)
    assert total == pytest.approx((1 + a) / (1 - a), rel=1e-9)
    assert coefficients[1] == 0 and coefficients[3] == 0


def test_masked_taps_hold_zero_where_the_full_set_would_not():
    # The same channel sampled T/2 apart with the T/2 target: the five-tap solve uses post1, the
    # three-tap solve holds pre1 and post1 at exactly 0 and still keeps the cursor at 1.
    time, volts, _ = rc_channel()
    taps = half_baud_set(time, volts)
    full, _ = fir.solve(taps, UI, UI / 2, 0.0, fir.HALF_BAUD_WINDOW)
    three, total = fir.solve(taps, UI, UI / 2, 0.0, fir.HALF_BAUD_WINDOW, taps=[4, 0, 2])
    assert abs(full[3]) > 1e-3
    assert three[1] == 0 and three[3] == 0
    cursor = fir.peak_time(*taps[2])
    at_cursor = sum(c * np.interp(cursor, t, v) for c, (t, v) in zip(three, taps))
    assert at_cursor == pytest.approx(1.0, rel=1e-9)
    assert total == pytest.approx(np.abs(three).sum())


def test_main_alone_on_an_ideal_channel_with_the_i_taps_or_main_alone():
    time, volts = trapezoid()
    for taps in ((0, 2, 4), (2,)):
        coefficients, total = fir.solve(half_baud_set(time, volts), UI, UI, 0.0, fir.BAUD_WINDOW, taps=taps)
        assert coefficients == pytest.approx([0, 0, 1, 0, 0], abs=1e-9)
        assert total == pytest.approx(1.0, rel=1e-9)


def test_sweep_passes_the_mask_to_every_point():
    time, volts, _ = rc_channel()
    _, _, coefficients = fir.sweep(half_baud_set(time, volts), UI, UI, fir.BAUD_WINDOW, count=5, taps=(0, 2, 4))
    assert not coefficients[:, [1, 3]].any()


@pytest.mark.parametrize("taps", [(0, 4), (0, 2, 2), (0, 2, 5), (), (-1, 2)])
def test_a_mask_without_main_or_with_unknown_taps_raises(taps):
    time, volts = trapezoid()
    with pytest.raises(ValueError):
        fir.solve(half_baud_set(time, volts), UI, UI, 0.0, fir.BAUD_WINDOW, taps=taps)
