import json

import numpy as np
import pytest
import scipy.signal

from model import channel, counts, edges, fir
from tests import signals

UI = 400e-12
STEP = 1e-12
MV = 1e-3
STAND_IN = {"pre2": [0, False], "pre1": [4, True], "post1": [0, False], "post2": [10, True], "main": 70}


# EXPECTED COUNT

def test_count_of_a_hand_made_sample_set():
    # Each margin at th - sigma adds Phi(1), one at th adds a half, far below th adds 1 and far above 0.
    threshold, sigma = 40 * MV, 4 * MV
    margins = [36 * MV] * 100 + [40 * MV] * 10 + [-20 * MV] * 3 + [200 * MV] * 500
    assert counts.expected_count(margins, threshold, sigma) == 84 + 5 + 3


def test_count_catches_a_doubled_noise_and_a_halved_threshold():
    margins = [36 * MV] * 100
    assert counts.expected_count(margins, 40 * MV, 4 * MV) == 84
    assert counts.expected_count(margins, 40 * MV, 8 * MV) == 69
    assert counts.expected_count(margins, 20 * MV, 4 * MV) == 0


def test_count_includes_bits_decided_wrong():
    # A bit past zero on the wrong side has the smallest margin of all, so it always counts.
    assert counts.expected_count([-100 * MV, 100 * MV], 40 * MV, 4 * MV) == 1
    assert counts.expected_count([100 * MV, -100 * MV], 40 * MV, 4 * MV) == 1


def test_count_rounds_half_up():
    assert counts.expected_count([40 * MV], 40 * MV, 4 * MV) == 1


@pytest.mark.parametrize("margins, threshold, sigma", [
    ([], 0.04, 0.004), ([np.nan], 0.04, 0.004), ([0.01], 0.0, 0.004), ([0.01], -0.04, 0.004),
    ([0.01], 0.04, 0.0), ([0.01], 0.04, np.inf)])
def test_count_refuses_bad_inputs(margins, threshold, sigma):
    with pytest.raises(ValueError):
        counts.expected_count(margins, threshold, sigma)


# THRESHOLD AND FAILING COUNT

def test_threshold_is_the_smallest_that_counts_a_bit_in_every_window():
    # A lone bit counts a half once th reaches its margin, ten bits once each adds 0.05
    # (th 1.645 sigma below them), and a bit decided wrong counts at any th.
    sigma = 4 * MV
    assert counts.threshold_mv([[50 * MV, 200 * MV], [60 * MV]], sigma) == 60.0
    assert counts.threshold_mv([[60 * MV], [50 * MV, 200 * MV]], sigma) == 60.0
    assert counts.threshold_mv([[50 * MV] * 10], sigma) == 44.0
    assert counts.threshold_mv([[-20 * MV]], sigma) == 1.0


def test_threshold_refuses_no_windows_or_an_unreachable_eye():
    with pytest.raises(ValueError):
        counts.threshold_mv([], 4 * MV)
    with pytest.raises(ValueError):
        counts.threshold_mv([[2.5]], 4 * MV, largest_mv=2000)
    with pytest.raises(ValueError):
        counts.threshold_mv([[]], 4 * MV)


def test_failing_count_scales_the_window_to_the_limit():
    # An eye of 120 mVppd scaled to 60 halves every margin, 50 to 25 mV and 90 to 45 mV.
    samples = counts.Window([50 * MV] * 20 + [90 * MV] * 30, 120 * MV, 0.8, 0.0)
    assert counts.fail_count(samples, 60 * MV, 29 * MV, 4 * MV) == 17
    assert counts.fail_count(samples, 60 * MV, 49 * MV, 4 * MV) == 20 + 25
    with pytest.raises(ValueError):
        counts.fail_count(counts.Window([0.01], 0.0, 0.5, 0.0), 60 * MV, 29 * MV, 4 * MV)


# PICK

@pytest.mark.parametrize("values, expected", [([5, 3, 3, 7], 1), ([7, 3, 3, 5], 1), ([3, 5], 0), ([5, 3], 1),
                                              ([4], 0), ([9, 9, 9], 0)])
def test_pick_takes_the_smallest_count_and_the_lower_index_on_a_tie(values, expected):
    assert counts.pick(values) == expected


def test_pick_refuses_no_counts():
    with pytest.raises(ValueError):
        counts.pick([])


# WINDOW SAMPLES

def test_window_samples_each_bit_at_the_best_instant():
    # Triangles one UI wide make the waveform the straight line between the bit centres, so each
    # bit's sample at its centre is exactly its own level and the eye is widest there.
    rng = np.random.default_rng(7)
    bits = rng.integers(0, 2, 40)
    bits[:4] = [0, 1, 0, 1]
    levels = np.where(bits == 1, 1.0, -1.0) * rng.uniform(0.2, 0.4, bits.size)
    first_peak = 300e-12
    time, volts = signals.triangles(levels, first_peak + UI * np.arange(bits.size), width=UI,
                                    length=first_peak + UI * (bits.size + 2))
    found = counts.sample_window(time, volts, bits, first_peak, run_in=3, count=30)
    kept = slice(3, 33)
    assert found.margins == pytest.approx(np.abs(levels[kept]), abs=1e-9)
    assert found.phase_s == pytest.approx(UI / 2, abs=1.1e-12)
    ones, zeros = bits[kept] == 1, bits[kept] == 0
    assert found.height_v == pytest.approx(np.abs(levels[kept][ones]).min() + np.abs(levels[kept][zeros]).min(),
                                           abs=1e-9)


def test_window_refuses_too_few_bits_or_a_short_waveform():
    time, volts = signals.triangles([1.0, -1.0] * 10, 300e-12 + UI * np.arange(20), width=UI, length=9e-9)
    with pytest.raises(ValueError):
        counts.sample_window(time, volts, [1, 0] * 10, 300e-12, run_in=3, count=30)
    with pytest.raises(ValueError):
        counts.sample_window(time[:2000], volts[:2000], [1, 0] * 20, 300e-12, run_in=3, count=30)


# FILES

def presets_table(lengths=None, fail=(40, 30), threshold_mv=90.0):
    lengths = lengths or {"long": 2, "short": 1}
    table = {"generated_by": "test", "window_bits": 4096, "noise_mv_rms": 4.0}
    for (mode, length), failing in zip(lengths.items(), fail):
        table[f"{mode}_mode"] = {"threshold_mv": threshold_mv, "fail_count": failing,
                                 "presets": [dict(STAND_IN, tau2_ui=0.0, S=2.0, slow_eye_mvppd=100.0)] * length}
    return table


def count_table(corners=None):
    corners = corners or {corner: {"long": [3, 4], "short": [5]} for corner in counts.CORNERS}
    return {"generated_by": "test", "window_bits": 4096, "corners": corners}


def write(path, content):
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


def test_table_reads_one_corner(tmp_path):
    path = write(tmp_path / "table.json", count_table())
    assert counts.read_table(path, "slow", {"long": 2, "short": 1}) == {"long": [3, 4], "short": [5]}


@pytest.mark.parametrize("content", [
    "{not json", count_table({"tt": {"long": [3, 4], "short": [5]}}),
    count_table({corner: {"long": [3, 4]} for corner in counts.CORNERS}),
    count_table({corner: {"long": [3], "short": [5]} for corner in counts.CORNERS}),
    count_table({corner: {"long": [3, 4.5], "short": [5]} for corner in counts.CORNERS}),
    {**count_table(), "window_bits": 2048}, []])
def test_a_garbled_table_raises(tmp_path, content):
    path = write(tmp_path / "table.json", content)
    with pytest.raises(ValueError):
        counts.read_table(path, "slow", {"long": 2, "short": 1})


def test_a_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        counts.read_table(tmp_path / "none.json", "tt", {"long": 2, "short": 1})


def test_table_difference_is_absolute_over_both_modes():
    ours, theirs = {"long": [10, 20], "short": [7]}, {"long": [12, 17], "short": [7]}
    assert counts.table_diff(ours, theirs) == 3
    assert counts.table_diff(theirs, ours) == 3
    assert counts.table_diff({"long": [1, 1], "short": [9]}, {"long": [1, 1], "short": [5]}) == 4
    with pytest.raises(ValueError):
        counts.table_diff({"long": [1, 1], "short": [9]}, {"long": [1], "short": [9]})
    with pytest.raises(ValueError):
        counts.table_diff({"long": [1]}, {"long": [1], "short": [9]})


@pytest.mark.parametrize("change", [
    lambda table: table.pop("short_mode"),
    lambda table: table["long_mode"].update(presets=[]),
    lambda table: table["long_mode"].update(presets=table["long_mode"]["presets"] * 5),
    lambda table: table["long_mode"]["presets"][0].update(main=71),
    lambda table: table["short_mode"].update(fail_count=0),
    lambda table: table.update(noise_mv_rms=None),
    lambda table: table.update(window_bits=1024)])
def test_a_garbled_preset_table_raises(tmp_path, change):
    table = json.loads(json.dumps(presets_table()))
    change(table)
    with pytest.raises(ValueError):
        counts.read_presets(write(tmp_path / "presets.json", table))


def test_a_missing_preset_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        counts.read_presets(tmp_path / "none.json")
    with pytest.raises(ValueError):
        counts.read_presets(write(tmp_path / "presets.json", "]"))


# MODEL BENCH FIGURES

def first_order(scale, tau):
    a = np.exp(-STEP / tau)
    return lambda *arguments: scale * scipy.signal.lfilter([1 - a], [1, -a], arguments[-1])


@pytest.fixture
def stand_in(monkeypatch, tmp_path):
    """Ramp edges through a first-order channel, both modes with the stand-in set as preset 0."""
    monkeypatch.setattr(channel, "far_end_pulse", first_order(0.5, 150e-12))
    monkeypatch.setattr(channel, "far_end_fext_pulse", first_order(0.01, 30e-12))
    time = np.arange(0.0, 1.6e-9, STEP)
    rise = 1.2 / 84 * np.clip((time - 300e-12) / 50e-12, 0, 1)
    fall = -1.2 / 84 * np.clip((time - 310e-12) / 50e-12, 0, 1)
    pad = {tap: {"rise": (time, rise), "fall": (time, fall)} for tap in range(5)}
    far = {mode: edges.far_end_edges(mode, pad) for mode in counts.MODES}
    return far, {mode: dict(STAND_IN) for mode in counts.MODES}


def bench_tables(tmp_path, far, lengths, corner="tt"):
    """Preset table and the counts that the stand-in gives, whose eye is about 780 mVppd."""
    table = presets_table(lengths, threshold_mv=420.0)
    other = dict(STAND_IN, pre1=[6, True], main=68, tau2_ui=0.1, S=2.5, slow_eye_mvppd=90.0)
    table["long_mode"]["presets"][1:] = [other] * (lengths["long"] - 1)
    presets_path = write(tmp_path / "presets.json", table)
    victim, aggressors = counts.window_patterns()
    found = {}
    for mode in counts.MODES:
        time, pulses = counts.crosstalk_pulses(mode, far[mode], 1.2)
        found[mode] = [counts.expected_count(counts.window(far[mode], fir.weights(code), victim, time, pulses,
                                                           aggressors).margins, 420e-3, 4e-3)
                       for code in table[f"{mode}_mode"]["presets"]]
    return presets_path, found


def test_bench_figures_match_their_own_table(stand_in, tmp_path):
    far, codes = stand_in
    presets_path, found = bench_tables(tmp_path, far, {"long": 2, "short": 1})
    table_path = write(tmp_path / "table.json", count_table({corner: found for corner in counts.CORNERS}))
    figures = dict(counts.corner_figures(far, codes, 1.2, "tt", tmp_path / "run", presets_path, table_path))
    assert figures["train_table_diff"] == 0
    assert [figures["long_preset0_count"], figures["long_preset1_count"]] == found["long"]
    assert figures["short_preset0_count"] == found["short"][0]
    assert figures["long_train_preset"] == counts.pick(found["long"])
    assert 0 < found["long"][0] < found["long"][1] <= 4096
    assert json.loads((tmp_path / "run" / "counts.json").read_text()) == {"corner": "tt", "counts": found}


def test_bench_difference_counts_a_stale_entry(stand_in, tmp_path):
    far, codes = stand_in
    presets_path, found = bench_tables(tmp_path, far, {"long": 2, "short": 1})
    stale = {"long": [found["long"][0], found["long"][1] + 7], "short": found["short"]}
    table_path = write(tmp_path / "table.json", count_table({corner: stale for corner in counts.CORNERS}))
    figures = dict(counts.corner_figures(far, codes, 1.2, "fast", tmp_path / "run", presets_path, table_path))
    assert figures["train_table_diff"] == 7


def test_bench_compares_the_failing_counts_at_slow(stand_in, tmp_path):
    far, codes = stand_in
    presets_path, found = bench_tables(tmp_path, far, {"long": 2, "short": 1})
    table_path = write(tmp_path / "table.json", count_table({corner: found for corner in counts.CORNERS}))
    figures = dict(counts.corner_figures(far, codes, 1.2, "slow", tmp_path / "run", presets_path, table_path))
    stored = json.loads(presets_path.read_text())
    expected = max(abs(figures[f"{mode}_fail_count"] - stored[f"{mode}_mode"]["fail_count"]) for mode in counts.MODES)
    assert expected > 2
    assert figures["train_table_diff"] == expected


@pytest.mark.parametrize("corners", [
    {"tt": {"long": [1, 2], "short": [3]}},
    {corner: {"long": [1, 2, 3], "short": [3]} for corner in counts.CORNERS},
    {corner: {"long": [1, 2]} for corner in counts.CORNERS}])
def test_bench_raises_on_a_table_it_cannot_compare(stand_in, tmp_path, corners):
    far, codes = stand_in
    presets_path, _ = bench_tables(tmp_path, far, {"long": 2, "short": 1})
    table_path = write(tmp_path / "table.json", count_table(corners))
    with pytest.raises(ValueError):
        counts.corner_figures(far, codes, 1.2, "fast", tmp_path / "run", presets_path, table_path)
    assert (tmp_path / "run" / "counts.json").is_file()


def test_bench_raises_without_a_table(stand_in, tmp_path):
    far, codes = stand_in
    presets_path, _ = bench_tables(tmp_path, far, {"long": 2, "short": 1})
    with pytest.raises(FileNotFoundError):
        counts.corner_figures(far, codes, 1.2, "tt", tmp_path / "run", presets_path, tmp_path / "none.json")


def test_bench_refuses_edges_of_another_set(stand_in, tmp_path):
    far, codes = stand_in
    presets_path, found = bench_tables(tmp_path, far, {"long": 2, "short": 1})
    table_path = write(tmp_path / "table.json", count_table({corner: found for corner in counts.CORNERS}))
    codes["short"] = dict(STAND_IN, pre2=[1, False], main=69)
    with pytest.raises(ValueError):
        counts.corner_figures(far, codes, 1.2, "tt", tmp_path / "run", presets_path, table_path)
