import json

import numpy as np
import pytest
import scipy.signal

from model import channel, compare, counts, edges, fir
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


def three(rows):
    """A Window of the given margin rows (early, best, late)."""
    return counts.Window(np.array(rows, dtype=float), 120 * MV, 0.8, 0.0)


def test_verify_threshold_is_half_the_limit_eye():
    assert counts.VERIFY_THRESHOLD_MV == {"long": 30.0, "short": 125.0}


def test_reference_count_scales_every_instant_to_the_limit_eye():
    # An eye of 120 mVppd scaled to the long limit of 60 halves every margin, 50 to 25 mV and 90 to
    # 45 mV. At the verify threshold of 30 mV each 25 mV margin adds Phi(1.25) = 0.894 and a 45 mV one
    # Phi(-3.75) = 9e-5. The early and late rows hold 20 bits at 50 mV, the best row none. Scaled to
    # the short limit of 250, 50 mV becomes 104 mV, far below 125 mV, and 90 mV 188 mV, far above.
    side = [50 * MV] * 20 + [90 * MV] * 30
    samples = three([side, [90 * MV] * 50, side])
    assert counts.reference_count(samples, "long", 4 * MV) == 36        # 35.79
    assert counts.reference_count(samples, "short", 4 * MV) == 40
    with pytest.raises(ValueError):
        counts.reference_count(counts.Window(np.full((3, 1), 0.01), 0.0, 0.5, 0.0), "long", 4 * MV)
    with pytest.raises(ValueError):
        counts.reference_count(samples, "medium", 4 * MV)


def test_verify_count_grows_as_the_threshold_rises(monkeypatch):
    # Thirty margins of 32 mV: Phi(-0.5) = 0.309 each at 30 mV, Phi(0.5) = 0.691 at 34 mV, and every
    # one counts at the short mode's 125 mV.
    samples = three([[32 * MV] * 10] * 3)
    assert counts.verify_count(samples, "long", 4 * MV) == 9            # 9.26
    assert counts.verify_count(samples, "short", 4 * MV) == 30
    monkeypatch.setitem(counts.VERIFY_THRESHOLD_MV, "long", 34.0)
    assert counts.verify_count(samples, "long", 4 * MV) == 21           # 20.74
    with pytest.raises(ValueError):
        counts.verify_count(samples, "medium", 4 * MV)


def test_verify_count_is_not_scaled():
    # The window itself is counted: a 120 mVppd eye whose margins lie at 50 and 90 mV counts nothing
    # at 30 mV, while its window scaled to the limit eye counts 36.
    side = [50 * MV] * 20 + [90 * MV] * 30
    samples = three([side, [90 * MV] * 50, side])
    assert counts.verify_count(samples, "long", 4 * MV) == 0
    assert counts.reference_count(samples, "long", 4 * MV) == 36


# THREE-PHASE COUNT

def test_window_count_sums_the_three_instants():
    # Far below th counts 1, far above 0, at th a half: 10 + 0 + (4 + 0.5 * 2) = 15.
    samples = three([[-20 * MV] * 10, [200 * MV] * 10, [-20 * MV] * 4 + [40 * MV] * 2 + [200 * MV] * 4])
    assert counts.window_count(samples, 40 * MV, 0.1 * MV) == 15


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 0, 2)])
def test_window_count_weighs_every_instant_whatever_its_place(order):
    # Unequal instants, in either order: the count is their sum, never the best or worst row.
    rows = [[-20 * MV] * 7 + [200 * MV] * 3, [200 * MV] * 10, [-20 * MV] * 2 + [200 * MV] * 8]
    samples = three([rows[index] for index in order])
    assert counts.window_count(samples, 40 * MV, 0.1 * MV) == 9


def test_window_count_rounds_the_sum_once():
    # Three halves make 1.5, rounded up once to 2; each rounded alone would give 3.
    samples = three([[40 * MV]] * 3)
    assert counts.window_count(samples, 40 * MV, 4 * MV) == 2


def test_a_whole_window_counted_at_three_instants_fits_16_bits():
    samples = three(np.full((3, counts.WINDOW_BITS), -0.1))
    assert counts.window_count(samples, 40 * MV, 4 * MV) == 3 * 4096 <= 0xFFFF
    with pytest.raises(ValueError):
        counts.window_count(three(np.full((3, 22000), -0.1)), 40 * MV, 4 * MV)


@pytest.mark.parametrize("margins", [
    [0.1] * 10,                                   # one instant only
    np.full((2, 10), 0.1), np.full((4, 10), 0.1),  # two or four instants
    np.empty((3, 0)),                             # no bits
    [[0.1, np.nan], [0.1, 0.1], [0.1, 0.1]],      # a value that is not finite
    np.full((3, 2, 2), 0.1)])
def test_window_count_refuses_a_garbled_window(margins):
    with pytest.raises(ValueError):
        counts.window_count(counts.Window(margins, 0.2, 0.8, 0.0), 40 * MV, 4 * MV)


@pytest.mark.parametrize("threshold, sigma", [(0.0, 4 * MV), (40 * MV, -1 * MV), (np.nan, 4 * MV)])
def test_window_count_refuses_a_bad_threshold_or_noise(threshold, sigma):
    with pytest.raises(ValueError):
        counts.window_count(three(np.full((3, 4), 0.1)), threshold, sigma)


def test_window_count_needs_a_window():
    with pytest.raises(ValueError):
        counts.window_count(np.full((3, 4), 0.1), 40 * MV, 4 * MV)


# PICK

@pytest.mark.parametrize("values, expected", [([5, 3, 3, 7], 1), ([7, 3, 3, 5], 1), ([3, 5], 0), ([5, 3], 1),
                                              ([4], 0), ([9, 9, 9], 0)])
def test_pick_takes_the_smallest_count_and_the_lower_index_on_a_tie(values, expected):
    assert counts.pick(values) == expected


def test_pick_refuses_no_counts():
    with pytest.raises(ValueError):
        counts.pick([])


# WINDOW SAMPLES

def triangle_window(bits, levels, first_peak=300e-12, run_in=3, count=30):
    time, volts = signals.triangles(levels, first_peak + UI * np.arange(bits.size), width=UI,
                                    length=first_peak + UI * (bits.size + 2))
    return counts.sample_window(time, volts, bits, first_peak, run_in=run_in, count=count)


def test_window_samples_each_bit_at_the_best_instant_and_0_1_ui_either_side():
    # Triangles one UI wide make the waveform the straight line between the bit centres, so each
    # bit's sample at its centre is exactly its own level, the eye is widest there, and 0.1 UI to
    # either side the sample is 0.9 of its own level and 0.1 of its neighbour's.
    rng = np.random.default_rng(7)
    bits = rng.integers(0, 2, 40)
    bits[:4] = [0, 1, 0, 1]
    levels = np.where(bits == 1, 1.0, -1.0) * rng.uniform(0.2, 0.4, bits.size)
    found = triangle_window(bits, levels)
    kept = np.arange(3, 33)
    signs = np.where(bits[kept] == 1, 1.0, -1.0)
    assert found.margins.shape == (3, 30)
    assert found.margins[1] == pytest.approx(np.abs(levels[kept]), abs=1e-9)
    assert found.margins[0] == pytest.approx(signs * (0.9 * levels[kept] + 0.1 * levels[kept - 1]), abs=2e-3)
    assert found.margins[2] == pytest.approx(signs * (0.9 * levels[kept] + 0.1 * levels[kept + 1]), abs=2e-3)
    assert found.phase_s == pytest.approx(UI / 2, abs=1.1e-12)
    ones, zeros = bits[kept] == 1, bits[kept] == 0
    assert found.height_v == pytest.approx(np.abs(levels[kept][ones]).min() + np.abs(levels[kept][zeros]).min(),
                                           abs=1e-9)


def test_three_phase_count_of_a_known_waveform():
    # Every level 0.3 V: a bit's margin is 0.3 V at its centre, 0.3 V at a side whose neighbour has
    # its sign and 0.24 V at a side whose neighbour has the other sign. With th 0.27 V and 1 mV
    # of noise a side counts exactly when the bit changes there, and the centre never.
    rng = np.random.default_rng(11)
    bits = rng.integers(0, 2, 40)
    bits[:4] = [0, 1, 0, 1]
    found = triangle_window(bits, np.where(bits == 1, 0.3, -0.3))
    kept = np.arange(3, 33)
    changes = int(np.sum(bits[kept] != bits[kept - 1]) + np.sum(bits[kept] != bits[kept + 1]))
    assert 10 < changes < 60
    assert counts.window_count(found, 0.27, 1 * MV) == changes
    assert counts.expected_count(found.margins[1], 0.27, 1 * MV) == 0


def test_window_refuses_too_few_bits_or_a_short_waveform():
    time, volts = signals.triangles([1.0, -1.0] * 10, 300e-12 + UI * np.arange(20), width=UI, length=9e-9)
    with pytest.raises(ValueError):
        counts.sample_window(time, volts, [1, 0] * 10, 300e-12, run_in=3, count=30)
    with pytest.raises(ValueError):
        counts.sample_window(time[:2000], volts[:2000], [1, 0] * 20, 300e-12, run_in=3, count=30)


# FILES

def presets_table(lengths=None, reference=(40, 30), threshold_mv=90.0):
    lengths = lengths or {"long": 2, "short": 1}
    table = {"generated_by": "test", "window_bits": 4096, "noise_mv_rms": 4.0}
    for (mode, length), count in zip(lengths.items(), reference):
        table[f"{mode}_mode"] = {"threshold_mv": threshold_mv, "verify_threshold_mv": counts.VERIFY_THRESHOLD_MV[mode],
                                 "verify_reference_count": count,
                                 "presets": [dict(STAND_IN, family=1, tau2_ui=0.0, S=2.0, slow_eye_mvppd=100.0)] * length}
    return table


def count_table(corners=None):
    corners = corners or {corner: {"long": [3, 4], "long_verify": [30, 40], "short": [5], "short_verify": [50]}
                          for corner in counts.CORNERS}
    return {"generated_by": "test", "window_bits": 4096, "corners": corners}


def write(path, content):
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


def test_table_reads_one_corner(tmp_path):
    path = write(tmp_path / "table.json", count_table())
    assert counts.read_table(path, "slow", {"long": 2, "short": 1}) == {"long": [3, 4], "short": [5]}
    assert counts.read_table(path, "slow", {"long": 2, "short": 1}, verify=True) == {"long": [30, 40], "short": [50]}


def _table(**change):
    entry = {"long": [3, 4], "long_verify": [30, 40], "short": [5], "short_verify": [50]}
    entry.update(change)
    return count_table({corner: {key: value for key, value in entry.items() if value is not None}
                        for corner in counts.CORNERS})


@pytest.mark.parametrize("content", [
    "{not json", count_table({"tt": {"long": [3, 4], "long_verify": [3, 4], "short": [5], "short_verify": [5]}}),
    _table(short=None), _table(long=[3]), _table(long=[3, 4.5]),
    _table(long_verify=None), _table(short_verify=[50, 51]), _table(long_verify=[30, 65536]),
    _table(short_verify=[True]), _table(long_verify="30 40"),
    {**count_table(), "window_bits": 2048}, []])
@pytest.mark.parametrize("verify", [False, True])
def test_a_garbled_table_raises(tmp_path, content, verify):
    path = write(tmp_path / "table.json", content)
    with pytest.raises(ValueError):
        counts.read_table(path, "slow", {"long": 2, "short": 1}, verify=verify)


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
    lambda table: table["short_mode"].pop("verify_reference_count"),
    lambda table: table["short_mode"].update(verify_reference_count=65536),
    lambda table: table["short_mode"].update(verify_reference_count=12.5),
    lambda table: table["long_mode"].update(verify_reference_count=True),
    lambda table: table["long_mode"].pop("verify_threshold_mv"),
    lambda table: table["long_mode"].update(verify_threshold_mv=60.0),         # the limit eye, not half
    lambda table: table["short_mode"].update(verify_threshold_mv=30.0),        # the other mode's
    lambda table: table["short_mode"].update(threshold_mv=0),
    lambda table: table["long_mode"]["presets"][0].pop("family"),
    lambda table: table["long_mode"]["presets"][0].update(family=5),
    lambda table: table["long_mode"]["presets"][0].update(family=True),
    lambda table: table["long_mode"]["presets"][0].update(S=None),
    lambda table: table["long_mode"]["presets"][0].pop("tau2_ui"),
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
    other = dict(STAND_IN, pre1=[6, True], main=68, family=2, tau2_ui=0.1, S=2.5, slow_eye_mvppd=90.0)
    table["long_mode"]["presets"][1:] = [other] * (lengths["long"] - 1)
    presets_path = write(tmp_path / "presets.json", table)
    victim, aggressors = counts.window_patterns()
    found = {}
    for mode in counts.MODES:
        time, pulses = counts.crosstalk_pulses(mode, far[mode], 1.2)
        windows = [counts.window(far[mode], fir.weights(code), victim, time, pulses, aggressors)
                   for code in table[f"{mode}_mode"]["presets"]]
        found[mode] = [counts.window_count(samples, 420e-3, 4e-3) for samples in windows]
        found[f"{mode}_verify"] = [counts.verify_count(samples, mode, 4e-3) for samples in windows]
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
    assert 0 < found["long"][0] < found["long"][1] <= 3 * 4096
    written = json.loads((tmp_path / "run" / "counts.json").read_text())
    assert (written["corner"], written["counts"]) == ("tt", found)
    assert written["figures"]["long_preset1_count"] == found["long"][1]


def test_bench_prints_every_preset_figure_and_the_pick_beside_preset_0(stand_in, tmp_path):
    far, codes = stand_in
    presets_path, found = bench_tables(tmp_path, far, {"long": 2, "short": 1})
    table_path = write(tmp_path / "table.json", count_table({corner: found for corner in counts.CORNERS}))
    figures = dict(counts.corner_figures(far, codes, 1.2, "tt", tmp_path / "run", presets_path, table_path))
    crosstalk = compare.worst_crosstalk("long", far["long"], 1.2)
    stored = json.loads(presets_path.read_text())
    for index, code in enumerate(stored["long_mode"]["presets"]):
        wanted = compare.set_figures(far["long"], fir.weights(code), crosstalk, UI / 2)
        for key, value in wanted.items():
            assert figures[f"long_preset{index}_{key}"] == pytest.approx(value), (index, key)
        assert figures[f"long_preset{index}_sum_abs"] == code["S"]
    assert figures["long_preset0_eye_mvppd"] > figures["long_preset1_eye_mvppd"]
    assert figures["long_preset0_eye_mvppd"] < figures["long_preset0_cursor_less_isi_mvppd"]
    chosen = figures["long_train_preset"]
    for key in ("timing_margin_ui", "edge_spread_ui", "eye_mvppd"):
        assert figures[f"long_pick_{key}"] == figures[f"long_preset{chosen}_{key}"]
    for key in ("eye_mvppd", "cursor_less_isi_mvppd", "edge_spread_ui", "timing_margin_ui", "sum_abs", "count"):
        assert f"short_preset0_{key}" in figures and "short_preset1_" + key not in figures


def test_bench_difference_counts_a_stale_entry(stand_in, tmp_path):
    far, codes = stand_in
    presets_path, found = bench_tables(tmp_path, far, {"long": 2, "short": 1})
    stale = dict(found, long=[found["long"][0], found["long"][1] + 7])
    table_path = write(tmp_path / "table.json", count_table({corner: stale for corner in counts.CORNERS}))
    figures = dict(counts.corner_figures(far, codes, 1.2, "fast", tmp_path / "run", presets_path, table_path))
    assert figures["train_table_diff"] == 7


@pytest.mark.parametrize("mode, shift", [("short", 5), ("long", -3)])
def test_bench_difference_counts_a_stale_verify_count(stand_in, tmp_path, mode, shift):
    far, codes = stand_in
    presets_path, found = bench_tables(tmp_path, far, {"long": 2, "short": 1})
    stale = dict(found)
    stale[f"{mode}_verify"] = [abs(count + shift) for count in found[f"{mode}_verify"]]
    table_path = write(tmp_path / "table.json", count_table({corner: stale for corner in counts.CORNERS}))
    figures = dict(counts.corner_figures(far, codes, 1.2, "tt", tmp_path / "run", presets_path, table_path))
    assert figures["train_table_diff"] == max(abs(ours - theirs) for ours, theirs
                                              in zip(found[f"{mode}_verify"], stale[f"{mode}_verify"]))
    assert figures["train_table_diff"] > 0


def test_bench_compares_the_reference_counts_at_slow(stand_in, tmp_path):
    far, codes = stand_in
    presets_path, found = bench_tables(tmp_path, far, {"long": 2, "short": 1})
    table_path = write(tmp_path / "table.json", count_table({corner: found for corner in counts.CORNERS}))
    figures = dict(counts.corner_figures(far, codes, 1.2, "slow", tmp_path / "run", presets_path, table_path))
    stored = json.loads(presets_path.read_text())
    expected = max(abs(figures[f"{mode}_verify_reference_count"] - stored[f"{mode}_mode"]["verify_reference_count"])
                   for mode in counts.MODES)
    assert expected > 2
    assert figures["train_table_diff"] == expected
    # Away from slow the stored reference is printed and not compared
    figures = dict(counts.corner_figures(far, codes, 1.2, "tt", tmp_path / "run", presets_path, table_path))
    assert figures["train_table_diff"] == 0
    assert figures["long_verify_reference_count"] == stored["long_mode"]["verify_reference_count"]


def test_bench_prints_the_pick_s_verify_count(stand_in, tmp_path):
    far, codes = stand_in
    presets_path, found = bench_tables(tmp_path, far, {"long": 2, "short": 1})
    table_path = write(tmp_path / "table.json", count_table({corner: found for corner in counts.CORNERS}))
    figures = dict(counts.corner_figures(far, codes, 1.2, "fast", tmp_path / "run", presets_path, table_path))
    for mode in counts.MODES:
        chosen = figures[f"{mode}_train_preset"]
        assert figures[f"{mode}_pick_verify_count"] == found[f"{mode}_verify"][chosen]
        for index, count in enumerate(found[f"{mode}_verify"]):
            assert figures[f"{mode}_preset{index}_verify_count"] == count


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
