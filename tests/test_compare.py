import numpy as np
import pytest

from benches import driver_pulse
from model import budget, compare, fir
from tests.signals import STEP, triangles

UI = 400e-12
ALONE = {"pre2": [0, False], "pre1": [0, False], "post1": [0, False], "post2": [0, False], "main": 84}


def ramp(start, width=50e-12, length=4e-9):
    time = np.arange(0.0, length, STEP)
    return time, np.clip((time - start) / width, 0, 1)


def far_edges(post=0.0, amplitude=0.01, start=100e-12):
    """Every tap alike: a 50 ps ramp of amplitude a unit and, one UI later, post times as much again,
    so the one-UI pulse is a flat-topped bit with a post-cursor of post."""
    time, first = ramp(start)
    _, second = ramp(start + UI)
    rise = amplitude * (first + post * second) / (1 + post)
    return {tap: {"rise": (time, rise), "fall": (time, -rise)} for tap in range(5)}


@pytest.fixture
def quiet(monkeypatch):
    monkeypatch.setattr(budget, "aggressor_pulse", lambda name, aggressor, time, vdd: np.zeros(time.size))


# SOLVES

def test_baud_set_places_each_tap_one_ui_apart():
    pulses = [(np.arange(4) * 1e-12, np.full(4, float(tap + 1))) for tap in range(5)]
    placed = fir.baud_set(pulses)
    for tap, (time, volts) in enumerate(placed):
        assert time[0] == pytest.approx(tap * UI)
        assert volts[0] == tap + 1


def test_both_sets_keep_main_alone_on_an_ideal_channel():
    far = far_edges()
    code = compare.baud_codes(far)
    assert fir.weights(code) == pytest.approx([0, 0, 84, 0, 0])
    assert code["S"] == pytest.approx(1 / 0.84, rel=1e-6)
    assert compare.half_baud_sum(far, 0.0) == pytest.approx(1 / 0.84, rel=1e-6)


def test_baud_set_cancels_a_post_cursor_one_ui_later():
    # Pulse of height 1/(1+a) with a post-cursor of a/(1+a) at +T: main 1, post1 -a and post2 a^2
    # zero the samples at +T and +2T, and only a^3 is left at +3T.
    post = 0.2
    far = far_edges(post=post, amplitude=1 / 84)
    taps = fir.baud_set(compare.full_scale_pulses(far))
    coefficients, total = fir.solve(taps, UI, UI, 0.0, fir.BAUD_WINDOW)
    scale = 1 + post
    assert coefficients / scale == pytest.approx([0, 0, 1, -post, post ** 2], abs=0.01)
    assert total == pytest.approx(scale * (1 + post + post ** 2), rel=0.02)
    code = compare.baud_codes(far)
    assert fir.weights(code) == pytest.approx(np.round(84 * coefficients / total), abs=1)
    assert fir.weights(code)[3] < 0 < fir.weights(code)[4]


def test_half_baud_sum_rejects_a_garbled_tau2():
    with pytest.raises(ValueError):
        compare.half_baud_sum(far_edges(), float("nan"))


# FIGURES OF ONE SET

@pytest.mark.parametrize("spacing", [UI / 2, UI])
def test_set_figures_of_an_ideal_channel(spacing):
    found = compare.set_figures(far_edges(), [0, 0, 84, 0, 0], 0.0, spacing)
    assert found["cursor_less_isi_mvppd"] == pytest.approx(840.0)
    assert found["eye_mvppd"] == pytest.approx(840.0)
    assert found["edge_spread_ui"] == pytest.approx(0.0, abs=1e-12)
    assert found["timing_margin_ui"] == pytest.approx((UI - budget.rj_width()) / UI, abs=1e-9)


def test_crosstalk_takes_height_and_width():
    # With 50 ps ramps the worst-case eye goes from -840 to +840 mV across each edge, so 210 mV
    # of crosstalk takes 6.25 ps of each side, 12.5 ps in all.
    found = compare.set_figures(far_edges(), [0, 0, 84, 0, 0], 0.21, UI / 2)
    assert found["eye_mvppd"] == pytest.approx(630.0)
    assert found["timing_margin_ui"] == pytest.approx((UI - 12.5e-12 - budget.rj_width()) / UI, abs=1e-3)


def test_edge_spread_of_each_set_on_a_post_cursor():
    # Main alone on a pulse of 0.8 with a 0.2 post-cursor. After a run of 0s a rise climbs 0.8 and
    # crosses the slicer (0.5) 31.25 ps into its 50 ps ramp. After 1, 0 it climbs from 0.2 by 0.6
    # and crosses at 25 ps. Falls mirror rises, so the spread is 6.25 ps at either tap spacing.
    far = far_edges(post=0.25)
    for spacing in (UI / 2, UI):
        found = compare.set_figures(far, [0, 0, 84, 0, 0], 0.0, spacing)
        assert found["edge_spread_ui"] == pytest.approx(6.25e-12 / UI, abs=1e-6)


@pytest.mark.parametrize("crosstalk", [float("nan"), -0.01])
def test_set_figures_reject_a_garbled_crosstalk(crosstalk):
    with pytest.raises(ValueError):
        compare.set_figures(far_edges(), [0, 0, 84, 0, 0], crosstalk, UI / 2)


# COMPARISON

def test_half_baud_figures_are_the_budget_figures(quiet):
    far = far_edges(post=0.25)
    code = {"pre2": [0, False], "pre1": [0, False], "post1": [0, False], "post2": [15, True], "main": 69}
    found, _ = compare.comparison("long", far, code, 0.0, 1.2)
    stretch = budget.stretch("long", far, code, 1.2)
    assert found["half_baud_timing_margin_ui"] == pytest.approx(stretch["timing_margin_ui"], abs=1e-12)
    assert found["half_baud_edge_spread_ui"] == pytest.approx(stretch["edge_jitter_ui"], abs=1e-12)


def test_comparison_names_every_figure(quiet):
    found, solved = compare.comparison("long", far_edges(), ALONE, 0.0, 1.2)
    for name in ("half_baud", "baud", "three_tap"):
        for key in ("cursor_less_isi_mvppd", "eye_mvppd", "edge_spread_ui", "timing_margin_ui", "sum_abs"):
            assert np.isfinite(found[f"{name}_{key}"])
    for name in ("baud", "three_tap"):
        assert [found[f"{name}_{tap}_units"] for tap in fir.TAP_NAMES] == [0, 0, 84, 0, 0]
        assert found[f"{name}_sum_abs"] == pytest.approx(solved[name]["S"])
        assert found[f"{name}_tau2_ui"] == solved[name]["tau2_ui"]


def test_three_tap_set_is_family_3_on_the_driver_taps(quiet):
    # A post-cursor one UI later: the three-tap set holds pre1 and post1 at 0 and takes post2
    # negative, and its figures are those of its codes on the taps T/2 apart, where they sit.
    far = far_edges(post=0.25)
    found, solved = compare.comparison("long", far, ALONE, 0.0, 1.2)
    three = solved["three_tap"]
    weights = fir.weights(three)
    assert weights[1] == 0 and weights[3] == 0 and weights[4] < 0 < weights[2]
    assert three == compare.three_tap_codes(far)
    own = compare.set_figures(far, weights, 0.0, UI / 2)
    for key, value in own.items():
        assert found[f"three_tap_{key}"] == pytest.approx(value)
    assert found["three_tap_cursor_less_isi_mvppd"] > found["half_baud_cursor_less_isi_mvppd"]


@pytest.mark.parametrize("heights", [(0.02, 0.01), (0.01, 0.02)])
def test_both_aggressors_at_their_worst_each_order(monkeypatch, heights):
    shapes = {aggressor: triangles([height], [600e-12 + 100e-12 * aggressor])[1]
              for aggressor, height in zip((1, 2), heights)}
    monkeypatch.setattr(budget, "aggressor_pulse",
                        lambda name, aggressor, time, vdd: np.interp(time, np.arange(shapes[1].size) * STEP,
                                                                     shapes[aggressor]))
    found, _ = compare.comparison("long", far_edges(), ALONE, 0.0, 1.2)
    for name in ("half_baud", "baud", "three_tap"):
        assert found[f"{name}_eye_mvppd"] == pytest.approx(840.0 - 30.0)


def test_comparison_rejects_a_code_set_without_a_tap(quiet):
    code = {key: value for key, value in ALONE.items() if key != "post2"}
    with pytest.raises(ValueError):
        compare.comparison("long", far_edges(), code, 0.0, 1.2)


# EDGES OF A MODEL RUN

LONG = {"pre2": [2, False], "pre1": [12, True], "post1": [0, False], "post2": [19, True], "main": 51}


def write_run(folder, code, monkeypatch, step=0.3):
    """A run folder as the model bench leaves it: each tap's deck, and a pad waveform with a
    rising and a falling edge of step volts a unit, inverted for a negative tap."""
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    applied = driver_pulse.applied_codes(code)
    _, edge_times, _, stop, _ = driver_pulse.schedule("model")
    time = np.arange(0.0, stop, 2e-12)
    for tap, name in driver_pulse.TAPS.items():
        place = folder / "slow" / f"tap{tap}"
        place.mkdir(parents=True)
        (place / "edges.sp").write_text(driver_pulse.deck(tap, applied, {"zpu": 45, "zpd": 44}, "model", place))
        units, negative = applied[name]
        volts = step * units * (np.clip((time - edge_times["rise_de"]) / 40e-12, 0, 1)
                                - np.clip((time - edge_times["fall_do"]) / 40e-12, 0, 1))
        volts = -volts if negative else volts
        np.savetxt(place / "pad.txt", np.column_stack([time, volts]))
    return applied


def test_run_edges_read_back_per_unit_with_the_sign_taken_out(tmp_path, monkeypatch):
    write_run(tmp_path, LONG, monkeypatch)
    found = compare.run_edges(tmp_path, LONG, "slow")
    for tap in range(5):
        rise, fall = found[tap]["rise"][1], found[tap]["fall"][1]
        assert rise[0] == pytest.approx(0.0, abs=1e-9) and rise[-1] == pytest.approx(0.3)
        assert fall[0] == pytest.approx(0.0, abs=1e-9) and fall[-1] == pytest.approx(-0.3)
        assert budget.crossing(*found[tap]["rise"], 0.15) == pytest.approx(20e-12, abs=1e-12)


def test_run_edges_refuse_the_edges_of_another_code_set(tmp_path, monkeypatch):
    write_run(tmp_path, LONG, monkeypatch)
    other = dict(LONG, pre1=[11, True], main=52)
    with pytest.raises(ValueError):
        compare.run_edges(tmp_path, other, "slow")


@pytest.mark.parametrize("damage", ["missing pad", "missing deck", "garbled pad", "short pad"])
def test_run_edges_fail_on_a_damaged_run(tmp_path, monkeypatch, damage):
    from benches import spice

    write_run(tmp_path, LONG, monkeypatch)
    place = tmp_path / "slow" / "tap3"
    if damage == "missing pad":
        (place / "pad.txt").unlink()
    elif damage == "missing deck":
        (place / "edges.sp").unlink()
    elif damage == "garbled pad":
        (place / "pad.txt").write_text("0 1 2\n3 4 5\n")
    else:
        data = np.loadtxt(place / "pad.txt")
        np.savetxt(place / "pad.txt", data[:data.shape[0] // 2])
    with pytest.raises((ValueError, spice.SimulationError)):
        compare.run_edges(tmp_path, LONG, "slow")


def test_magnitudes_in_a_deck_without_every_pin_raise():
    with pytest.raises(ValueError):
        compare.applied_in_deck("rpre2_m0 pre2_m0 vdd 50\n")


def test_plot_finds_the_model_folder_of_a_run(tmp_path):
    from model import plot_compare

    inner = tmp_path / "spec" / "model" / "slow" / "model"
    (inner / "edges_long").mkdir(parents=True)
    assert plot_compare.model_folder(tmp_path, "slow") == inner
    assert plot_compare.model_folder(inner, "slow") == inner
    with pytest.raises(SystemExit):
        plot_compare.model_folder(tmp_path, "tt")
