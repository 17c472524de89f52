import json

import numpy as np
import pytest
from scipy.special import ndtr

from benches import driver_pulse, preset_reuse, spice
from model import counts

UI = 400e-12
STEP = 1e-12
MV = 1e-3
MAIN_ALONE = np.array([0.0, 0.0, 84.0, 0.0, 0.0])
STORED = {"pre2": [2, True], "pre1": [6, True], "post1": [15, True], "post2": [8, True], "main": 53}


def ramp_edges(amplitude=5 * MV, rise_at=100e-12, fall_at=100e-12, width=UI, length=2e-9):
    """Every tap alike: a ramp of amplitude volts a unit up, and one down, each width long."""
    time = np.arange(0.0, length, STEP)
    rise = amplitude * np.clip((time - rise_at) / width, 0, 1)
    fall = -amplitude * np.clip((time - fall_at) / width, 0, 1)
    return {tap: {"rise": (time, rise), "fall": (time, fall)} for tap in range(5)}


@pytest.fixture(scope="module")
def context():
    """Fixed-seed window bits, silent aggressors, th 215 mV and 4 mV rms of noise."""
    rng = np.random.default_rng(11)
    victim = rng.integers(0, 2, counts.RUN_IN_BITS + counts.WINDOW_BITS + counts.TAIL_BITS)
    time = ramp_edges()[2]["rise"][0]
    return {"victim": victim, "aggressors": [victim, victim], "crosstalk_time": time,
            "crosstalk": [np.zeros(time.size)] * 2, "worst_crosstalk_v": 0.0,
            "threshold_v": 215 * MV, "sigma_v": 4 * MV}


def expected(margin_v, context):
    """Three-phase count of ramps one UI long: each bit reaches its level margin_v at the best
    instant, and 0.1 UI to either side it keeps it unless the neighbour on that side differs, when
    it has moved a fifth of the way (0.1 UI of a 2 margin_v swing) towards the other level."""
    bits = context["victim"]
    first, last = counts.RUN_IN_BITS, counts.RUN_IN_BITS + counts.WINDOW_BITS
    window = bits[first:last]
    sides = [np.where(bits[first + shift:last + shift] != window, 0.8, 1.0) for shift in (-1, 1)]
    margins = margin_v * np.concatenate([np.ones(window.size), *sides])
    return int(np.floor(ndtr((context["threshold_v"] - margins) / context["sigma_v"]).sum() + 0.5))


# SET FIGURES

def test_figures_of_an_eye_without_isi(context):
    # 84 units of 5 mV make 420 mV between a one and a zero, so every margin at the best instant is
    # 210 mV and the bits beside a transition keep 168 mV 0.1 UI towards it.
    found = preset_reuse.set_figures(ramp_edges(), MAIN_ALONE, context)
    assert found["eye_mvppd"] == pytest.approx(420.0, abs=0.5)
    assert found["peak_eye_mvppd"] == pytest.approx(420.0, abs=0.5)
    assert found["eye_width_ui"] == pytest.approx(1.0, abs=0.005)
    assert found["count"] == expected(210 * MV, context) == 11421


def test_error_of_a_scaled_copy(context):
    # Own responses 2 % larger: margins of 214.2 mV and an eye 8.4 mVppd larger.
    reused = preset_reuse.set_figures(ramp_edges(), MAIN_ALONE, context)
    own = preset_reuse.set_figures(ramp_edges(amplitude=5.1 * MV), MAIN_ALONE, context)
    error = preset_reuse.reuse_error(reused, own)
    assert own["count"] == expected(214.2 * MV, context)
    assert error["count"] == expected(210 * MV, context) - expected(214.2 * MV, context) == 2588
    assert error["eye_mvppd"] == pytest.approx(-8.4, abs=0.05)
    assert error["peak_eye_mvppd"] == pytest.approx(-8.4, abs=0.05)
    assert error["eye_width_ui"] == pytest.approx(0.0, abs=0.005)


def test_error_of_late_rises(context):
    # Short ramps: rises 40 ps after the falls spread the crossings by 0.1 UI and leave the levels.
    reused = preset_reuse.set_figures(ramp_edges(width=50e-12), MAIN_ALONE, context)
    own = preset_reuse.set_figures(ramp_edges(rise_at=140e-12, width=50e-12), MAIN_ALONE, context)
    error = preset_reuse.reuse_error(reused, own)
    assert error["eye_width_ui"] == pytest.approx(0.1, abs=0.005)
    assert error["eye_mvppd"] == pytest.approx(0.0, abs=0.5)
    assert error["peak_eye_mvppd"] == pytest.approx(0.0, abs=0.5)


def test_error_of_a_whole_shift_is_nothing(context):
    reused = preset_reuse.set_figures(ramp_edges(), MAIN_ALONE, context)
    own = preset_reuse.set_figures(ramp_edges(rise_at=237e-12, fall_at=237e-12), MAIN_ALONE, context)
    error = preset_reuse.reuse_error(reused, own)
    assert error["count"] == 0
    assert error["eye_mvppd"] == pytest.approx(0.0, abs=0.05)
    assert error["eye_width_ui"] == pytest.approx(0.0, abs=0.005)


def test_worst_crosstalk_comes_off_the_peak_distortion_eye_alone(context):
    found = preset_reuse.set_figures(ramp_edges(), MAIN_ALONE, dict(context, worst_crosstalk_v=30 * MV))
    assert found["peak_eye_mvppd"] == pytest.approx(390.0, abs=0.5)
    assert found["eye_mvppd"] == pytest.approx(420.0, abs=0.5)


# WORST AND PICK

def rows_of(errors):
    return [{"mode": "long", "preset": index, "error": {"count": error}} for index, error in enumerate(errors)]


@pytest.mark.parametrize("errors, index, value", [([3, -5, 1], 1, -5), ([-5, 3, 1], 0, -5), ([1, 3, 5], 2, 5),
                                                  ([5, -3, 1], 0, 5)])
def test_largest_error_either_order(errors, index, value):
    row, error = preset_reuse.largest_error(rows_of(errors), "count")
    assert (row["preset"], error) == (index, value)


def test_largest_error_of_no_presets_raises():
    with pytest.raises(ValueError):
        preset_reuse.largest_error([], "count")


def pick_rows(reused, own):
    return [{"mode": "long", "preset": index, "reused": {"count": first}, "own": {"count": second}}
            for index, (first, second) in enumerate(zip(reused, own))]


@pytest.mark.parametrize("reused, own, chosen", [([50, 30, 40], [50, 40, 30], (1, 2)),
                                                 ([50, 40, 30], [50, 30, 40], (2, 1)),
                                                 ([30, 30, 40], [40, 30, 30], (0, 1))])
def test_picks_with_reused_and_own_counts(reused, own, chosen):
    found = preset_reuse.picks(pick_rows(reused, own), "long")
    assert (found["reused"], found["own"]) == chosen


def test_picks_refuse_missing_presets():
    rows = pick_rows([50, 30, 40], [50, 40, 30])
    with pytest.raises(ValueError):
        preset_reuse.picks(rows, "short")
    with pytest.raises(ValueError):
        preset_reuse.picks(rows[1:], "long")


# TAP TIMING

def timing_set(delays=None, widths=None, length=1.0e-9):
    """A timing run of five taps: each edge crosses half its step at 200 ps and each pulse is 400 ps
    wide, except those given ({(tap, edge): s}, {(tap, pulse): s})."""
    delays, widths = delays or {}, widths or {}
    time = np.arange(0.0, length, STEP)
    found = {}
    for tap in driver_pulse.TAPS:
        responses = {}
        for kind in driver_pulse.EDGE_KINDS:
            sign = 1 if kind.startswith("rise") else -1
            start = delays.get((tap, kind), 200e-12) - 25e-12
            responses[kind] = (time, sign * 0.01 * np.clip((time - start) / 50e-12, 0, 1))
        shaped = {}
        for name in ("width_do", "width_de"):
            width = widths.get((tap, name), UI)
            shaped[name] = (time, 0.01 * (np.clip((time - 100e-12) / 50e-12, 0, 1)
                                          - np.clip((time - 100e-12 - width) / 50e-12, 0, 1)))
        found[tap] = (responses, shaped, 0.01)
    return found


@pytest.mark.parametrize("late, early, edge, skew", [(212e-12, 185e-12, "pre1 fall_de", -14.85),
                                                     (215e-12, 188e-12, "post1 rise_do", 14.85)])
def test_tap_skew_is_the_edge_furthest_from_the_mean(late, early, edge, skew):
    found = preset_reuse.timing(timing_set({(3, "rise_do"): late, (1, "fall_de"): early}))
    assert found["skew_edge"] == edge
    assert found["skew_ps"] == pytest.approx(skew, abs=0.01)
    assert found["tap_skew_ps"] == pytest.approx(abs(skew), abs=0.01)


@pytest.mark.parametrize("short, long, pulse, error", [(391e-12, 406e-12, "main width_de", 9.0),
                                                       (395e-12, 411e-12, "post2 width_do", 11.0)])
def test_pulse_width_error_is_the_pulse_furthest_from_a_ui(short, long, pulse, error):
    found = preset_reuse.timing(timing_set(widths={(2, "width_de"): short, (4, "width_do"): long}))
    assert found["width_pulse"] == pulse
    assert found["pulse_width_error_ps"] == pytest.approx(error, abs=0.01)


def test_a_tap_not_driven_is_left_out_of_both_figures():
    # post1 alone is 30 ps late and 25 ps long; without it every edge and pulse is on time.
    found = timing_set({(3, "rise_de"): 230e-12}, {(3, "width_do"): 425e-12})
    assert preset_reuse.timing(found)["pulse_width_error_ps"] == pytest.approx(25.0, abs=0.01)
    del found[3]
    taps = preset_reuse.timing(found)
    assert taps["not_driven"] == ["post1"]
    assert taps["tap_skew_ps"] == pytest.approx(0.0, abs=0.01)
    assert taps["pulse_width_error_ps"] == pytest.approx(0.0, abs=0.01)
    assert "post1 not driven" in preset_reuse.timing_text(taps)


def test_slot_is_the_mean_of_the_driven_taps():
    # main and post2 alone: one edge 8 ps late lies 7 ps from the mean of the eight, whichever tap.
    for late in (2, 4):
        found = {tap: value for tap, value in timing_set({(late, "rise_do"): 208e-12}).items() if tap in (2, 4)}
        taps = preset_reuse.timing(found)
        assert taps["not_driven"] == ["pre2", "pre1", "post1"]
        assert taps["skew_edge"] == f"{driver_pulse.TAPS[late]} rise_do"
        assert taps["skew_ps"] == pytest.approx(7.0, abs=0.01)


def test_a_timing_run_without_main_raises():
    found = timing_set()
    del found[2]
    with pytest.raises(ValueError):
        preset_reuse.timing(found)


def test_timing_of_a_run_without_an_edge_raises():
    found = timing_set()
    del found[3][0]["fall_de"]
    with pytest.raises(KeyError):
        preset_reuse.timing(found)


# INPUTS

def test_missing_or_garbled_preset_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        preset_reuse.load_presets(tmp_path / "presets.json")
    (tmp_path / "presets.json").write_text("{\"window_bits\": 4096, ")
    with pytest.raises(ValueError):
        preset_reuse.load_presets(tmp_path / "presets.json")
    table = json.loads(counts.PRESETS_FILE.read_text())
    del table["short_mode"]
    (tmp_path / "presets.json").write_text(json.dumps(table))
    with pytest.raises(ValueError):
        preset_reuse.load_presets(tmp_path / "presets.json")


def test_committed_counts_of_another_length_fail(tmp_path):
    table = preset_reuse.load_presets(counts.PRESETS_FILE)
    lengths = {mode: len(table[f"{mode}_mode"]["presets"]) for mode in counts.MODES}
    stale = {"window_bits": 4096, "corners": {"slow": {"long": [1] * (lengths["long"] + 1),
                                                       "short": [1] * lengths["short"]}}}
    (tmp_path / "counts.json").write_text(json.dumps(stale))
    with pytest.raises(ValueError):
        preset_reuse.committed_counts(table, "slow", tmp_path / "counts.json")
    with pytest.raises(FileNotFoundError):
        preset_reuse.committed_counts(table, "slow", tmp_path / "none.json")


def test_a_run_folder_without_edges_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SimulationError):
        preset_reuse.preset_edges(tmp_path, STORED, "slow")

    # decks written, no waveform
    applied = driver_pulse.applied_codes(STORED)
    for tap in driver_pulse.TAPS:
        place = tmp_path / "edges" / "slow" / f"tap{tap}"
        place.mkdir(parents=True)
        (place / "edges.sp").write_text(driver_pulse.deck(tap, applied, {"zpu": 25, "zpd": 23}, "model", place))
    with pytest.raises(spice.SimulationError):
        preset_reuse.preset_edges(tmp_path, STORED, "slow")


def test_preset0_other_than_the_loaded_set_stops():
    table = preset_reuse.load_presets(counts.PRESETS_FILE)
    loaded = {mode: table[f"{mode}_mode"]["presets"][0] for mode in counts.MODES}
    preset_reuse.check_preset0(table, loaded)
    other = dict(loaded["long"], pre1=[loaded["long"]["pre1"][0] + 1, True], main=loaded["long"]["main"] - 1)
    with pytest.raises(SystemExit):
        preset_reuse.check_preset0(table, dict(loaded, long=other))
