import json
import numpy as np
import pytest

from benches import spice
from model import budget, eye_mismatch, fir
from tests.signals import STEP

UI = fir.UI
MAIN_ALONE = [0, 0, 84, 0, 0]


def ramp(start=100e-12, width=50e-12, length=4e-9):
    time = np.arange(0.0, length, STEP)
    return time, np.clip((time - start) / width, 0, 1)


def far_edges(amplitude=0.01):
    time, volts = ramp()
    return {tap: {"rise": (time, amplitude * volts), "fall": (time, -amplitude * volts)} for tap in range(5)}


def offsets(tap, rise=0.0, fall=0.0):
    found = np.zeros((5, 2))
    found[tap] = rise, fall
    return found


def sigma_file(path, long_values=None, short_values=None):
    def table(values):
        return {tap: {"rise": values[0] + index, "fall": values[1] + index}
                for index, tap in enumerate(fir.TAP_NAMES)}
    stored = {"generated_by": "test", "samples": 64,
              "sigma_ps": {"long": table(long_values or (1.0, 2.0)), "short": table(short_values or (5.0, 7.0))}}
    path.write_text(json.dumps(stored))
    return path


# SHIFTS

@pytest.mark.parametrize("offset", [3.7e-12, -2.2e-12, 12e-12])
def test_a_shift_moves_the_crossing_by_its_offset(offset):
    time, volts = ramp()
    before = budget.crossing(time, volts, 0.5)
    after = budget.crossing(time, eye_mismatch.shifted(time, volts, offset), 0.5)
    assert after - before == pytest.approx(offset, abs=1e-15)


def test_a_shift_moves_a_smooth_edge_later_for_a_positive_offset():
    time = np.arange(0.0, 2e-9, STEP)
    volts = 0.5 * (1 + np.tanh((time - 400e-12) / 30e-12))
    after = budget.crossing(time, eye_mismatch.shifted(time, volts, 4.3e-12), 0.5)
    assert after == pytest.approx(404.3e-12, abs=0.01e-12)


def test_only_the_named_edge_moves():
    far = far_edges()
    moved = eye_mismatch.moved_edges(far, offsets(3, fall=5e-12))
    for tap in range(5):
        for kind in ("rise", "fall"):
            time, volts = moved[tap][kind]
            level = 0.5 * volts[-1]
            expected = 125e-12 + (5e-12 if (tap, kind) == (3, "fall") else 0.0)
            assert budget.crossing(time, volts, level) == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("rise, fall", [(6e-12, -4e-12), (-4e-12, 6e-12)])
def test_moved_main_edges_spread_by_their_difference(rise, fall):
    from model import compare

    found = compare.set_figures(eye_mismatch.moved_edges(far_edges(), offsets(fir.MAIN, rise, fall)),
                                MAIN_ALONE, 0.0, UI / 2)
    assert found["edge_spread_ui"] == pytest.approx(10e-12 / UI, abs=1e-6)
    assert found["cursor_less_isi_mvppd"] == pytest.approx(840.0)


@pytest.mark.parametrize("bad", [np.zeros((5, 1)), np.zeros((4, 2)), np.full((5, 2), np.nan)])
def test_garbled_offsets_fail(bad):
    with pytest.raises(ValueError):
        eye_mismatch.moved_edges(far_edges(), bad)


# DRAWS

def test_zero_sigma_gives_the_nominal_figures_exactly():
    found = eye_mismatch.spread_figures(far_edges(), [1, -9, 60, -10, -4], 0.02, np.zeros((5, 2)),
                                        eye_mismatch.unit_draws(3))
    for nominal, values in found.values():
        assert values == [nominal] * 3


def test_draws_repeat_with_the_seed():
    first = eye_mismatch.unit_draws(8)
    assert first.shape == (8, 5, 2)
    assert np.array_equal(first, eye_mismatch.unit_draws(8, eye_mismatch.SEED))
    assert not np.array_equal(first, eye_mismatch.unit_draws(8, eye_mismatch.SEED + 1))
    sigmas = eye_mismatch.recorded_sigmas()["long"]
    weights = [1, -9, 60, -10, -4]
    assert eye_mismatch.spread_figures(far_edges(), weights, 0.0, sigmas, first) == \
        eye_mismatch.spread_figures(far_edges(), weights, 0.0, sigmas, eye_mismatch.unit_draws(8))


def test_draws_are_scaled_by_each_edge_sigma():
    draws = eye_mismatch.unit_draws(64)
    assert abs(draws.mean()) < 0.1
    assert draws.std() == pytest.approx(1.0, abs=0.1)


@pytest.mark.parametrize("count", [0, -3, 2.5, True])
def test_a_garbled_draw_count_fails(count):
    with pytest.raises(ValueError):
        eye_mismatch.unit_draws(count)


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [1.0, 2.0, 3.0], [2.0, 3.0, 1.0]])
def test_summary_in_any_order(values):
    assert eye_mismatch.summary(2.5, values) == (2.5, 1.0, 2.0, 3.0)


@pytest.mark.parametrize("values", [[], [1.0, np.nan]])
def test_summary_of_garbled_values_fails(values):
    with pytest.raises(ValueError):
        eye_mismatch.summary(1.0, values)


# SIGMAS

def test_recorded_sigmas():
    for values in eye_mismatch.recorded_sigmas().values():
        assert values[fir.MAIN] == pytest.approx([2.5e-12, 2.5e-12])
        for index in (0, 1, 3, 4):
            assert values[index] == pytest.approx([4.75e-12, 4.75e-12])


def test_sigma_file_keeps_modes_taps_and_edges_apart(tmp_path):
    found = eye_mismatch.read_sigmas(sigma_file(tmp_path / "sigmas.json"))
    assert found["long"][0] == pytest.approx([1e-12, 2e-12])
    assert found["long"][4] == pytest.approx([5e-12, 6e-12])
    assert found["short"][fir.MAIN] == pytest.approx([7e-12, 9e-12])


def test_missing_sigma_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        eye_mismatch.read_sigmas(tmp_path / "absent.json")


@pytest.mark.parametrize("damage", ["not json", "no table", "no mode", "no tap", "no edge", "negative", "text",
                                    "boolean", "infinite"])
def test_garbled_sigma_file_fails(tmp_path, damage):
    path = sigma_file(tmp_path / "sigmas.json")
    stored = json.loads(path.read_text())
    table = stored["sigma_ps"]
    if damage == "not json":
        path.write_text("{sigma_ps: 1")
    else:
        if damage == "no table":
            del stored["sigma_ps"]
        elif damage == "no mode":
            del table["short"]
        elif damage == "no tap":
            del table["long"]["post1"]
        elif damage == "no edge":
            del table["long"]["main"]["fall"]
        elif damage == "negative":
            table["long"]["pre1"]["rise"] = -1.0
        elif damage == "text":
            table["short"]["pre2"]["fall"] = "4.7"
        elif damage == "boolean":
            table["short"]["post2"]["rise"] = True
        elif damage == "infinite":
            table["long"]["pre2"]["rise"] = float("inf")
        path.write_text(json.dumps(stored))
    with pytest.raises(ValueError):
        eye_mismatch.read_sigmas(path)


# SETS AND RUNS

@pytest.mark.parametrize("picked", [(1, 0), (0, 1)])
def test_kept_set_is_the_pick_of_the_slow_counts(tmp_path, picked):
    presets = json.loads(eye_mismatch.counts.PRESETS_FILE.read_text())
    slow = {}
    for mode, index in zip(("long", "short"), picked):
        length = len(presets[f"{mode}_mode"]["presets"])
        slow[mode] = [40 + 3 * position for position in range(length)]
        slow[mode][index], slow[mode][-1] = 7, 9
        slow[f"{mode}_verify"] = [0] * length
    table = tmp_path / "table.json"
    table.write_text(json.dumps({"window_bits": 4096, "corners": {"slow": slow}}))
    for mode, index in zip(("long", "short"), picked):
        found, code = eye_mismatch.kept_set(mode, "slow", table_file=table)
        assert found == index
        assert code == presets[f"{mode}_mode"]["presets"][index]


def test_kept_set_needs_the_corner_in_the_table(tmp_path):
    table = tmp_path / "table.json"
    table.write_text(json.dumps({"window_bits": 4096, "corners": {"tt": {"long": [1] * 8, "short": [1] * 8}}}))
    with pytest.raises(ValueError):
        eye_mismatch.kept_set("long", "slow", table_file=table)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        eye_mismatch.main([str(tmp_path / "absent")])


def test_run_folder_without_tap_edges_fails(tmp_path):
    for name in ("edges_long", "edges_short"):
        (tmp_path / name).mkdir()
    with pytest.raises(spice.SimulationError):
        eye_mismatch.main([str(tmp_path)])


def test_garbled_sigma_file_stops_the_target(tmp_path):
    (tmp_path / "sigmas.json").write_text("[]")
    with pytest.raises(ValueError):
        eye_mismatch.main([str(tmp_path), "--sigmas", str(tmp_path / "sigmas.json")])


def test_table_lists_every_figure_of_each_set():
    figures = {key: (1.0, 0.5, 0.75, 1.25) for key, _, _ in eye_mismatch.FIGURES}
    text = eye_mismatch.rst_table([("long", "stored", np.array([-2, -6, 53, -15, -8.0]), figures),
                                   ("long", "preset 7", np.array([-3, 0, 57, 0, -24.0]), figures)])
    lines = text.splitlines()
    assert len(lines) == 4 + 2 * len(eye_mismatch.FIGURES)
    assert lines[0] == lines[2] == lines[-1]
    assert "-2 -6 53 -15 -8" in text and "-3 0 57 0 -24" in text
    assert "0.500" in text and "1.2" in text
