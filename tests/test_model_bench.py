import numpy as np
import pytest
import scipy.signal

from benches import driver_pulse, lane_bench, make_codes, slice_setup, spice
from model import channel

STEP = 1e-12


def ramp_edges(folder, codes, trim):
    """Stand-in for the driver's tap edges: 50 ps ramps of 1.2/84 V a unit, fall 10 ps behind rise."""
    time = np.arange(0.0, 1.6e-9, STEP)
    rise = 1.2 / 84 * np.clip((time - 300e-12) / 50e-12, 0, 1)
    fall = -1.2 / 84 * np.clip((time - 310e-12) / 50e-12, 0, 1)
    return {tap: {"rise": (time, rise), "fall": (time, fall)} for tap in range(5)}


def first_order(scale, tau):
    a = np.exp(-STEP / tau)
    return lambda *arguments: scale * scipy.signal.lfilter([1 - a], [1, -a], arguments[-1])


@pytest.fixture
def stand_in(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(driver_pulse, "tap_edges", ramp_edges, raising=False)
    monkeypatch.setattr(channel, "far_end_pulse", first_order(0.5, 150e-12))
    monkeypatch.setattr(channel, "far_end_fext_pulse", first_order(0.01, 30e-12))
    stored = {mode: lane_bench.register_codes(f"{mode}_mode") for mode in lane_bench.MODES}
    monkeypatch.setattr(slice_setup, "calibrated",
                        lambda folder, corner=None: {"codes": stored, "trim": {"zpu": 45, "zpd": 45}})
    return tmp_path


def figures(text):
    found = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def test_model_bench_prints_the_budget(stand_in, capsys):
    lane_bench.model_bench()
    found = figures(capsys.readouterr().out)
    for name in ("long_cursor_less_isi_mvppd", "long_fext1_bench_mvppd", "long_fext2_worst_mvppd",
                 "long_eye_mvppd", "long_duty_ps", "long_tap_timing_ps", "short_eye_mvppd",
                 "timing_margin_ui", "edge_jitter_ui", "rj_tx_ps_rms", "rj_clock_ps_rms"):
        assert np.isfinite(found[name]), name
    assert found["long_duty_ps"] == pytest.approx(10.0, abs=1e-6)
    assert found["long_tap_timing_ps"] == pytest.approx(0.0, abs=1e-6)
    assert found["long_eye_mvppd"] == pytest.approx(found["long_cursor_less_isi_mvppd"]
                                                    - found["long_fext1_worst_mvppd"]
                                                    - found["long_fext2_worst_mvppd"])
    assert found["long_fext1_bench_mvppd"] <= found["long_fext1_worst_mvppd"] + 1e-9


def test_model_bench_prints_both_sets_on_both_channels(stand_in, capsys):
    lane_bench.model_bench()
    found = figures(capsys.readouterr().out)
    for channel_name in lane_bench.MODES:
        for name in ("half_baud", "baud", "three_tap"):
            for key in ("cursor_less_isi_mvppd", "eye_mvppd", "edge_spread_ui", "timing_margin_ui", "sum_abs"):
                assert np.isfinite(found[f"{channel_name}_{name}_{key}"]), (channel_name, name, key)
        units = [found[f"{channel_name}_baud_{tap}_units"] for tap in ("pre2", "pre1", "main", "post1", "post2")]
        assert sum(abs(value) for value in units) == 84
        three = [found[f"{channel_name}_three_tap_{tap}_units"] for tap in ("pre2", "pre1", "main", "post1", "post2")]
        assert sum(abs(value) for value in three) == 84 and three[1] == 0 and three[3] == 0
    assert found["long_half_baud_cursor_less_isi_mvppd"] == pytest.approx(found["long_cursor_less_isi_mvppd"])
    assert found["long_half_baud_eye_mvppd"] == pytest.approx(found["long_eye_mvppd"])
    assert found["long_half_baud_timing_margin_ui"] == pytest.approx(found["timing_margin_ui"])
    assert found["long_half_baud_edge_spread_ui"] == pytest.approx(found["edge_jitter_ui"])


def test_model_bench_prints_every_preset_and_the_pick(stand_in, capsys):
    from model import counts

    lane_bench.model_bench()
    found = figures(capsys.readouterr().out)
    stored = counts.read_presets()
    for mode in lane_bench.MODES:
        table = stored[f"{mode}_mode"]["presets"]
        for index, code in enumerate(table):
            for key in ("eye_mvppd", "cursor_less_isi_mvppd", "edge_spread_ui", "timing_margin_ui", "count",
                        "verify_count"):
                assert np.isfinite(found[f"{mode}_preset{index}_{key}"]), (mode, index, key)
            assert found[f"{mode}_preset{index}_sum_abs"] == pytest.approx(code["S"], rel=1e-5)
        assert f"{mode}_preset{len(table)}_count" not in found
        chosen = int(found[f"{mode}_train_preset"])
        assert found[f"{mode}_pick_timing_margin_ui"] == found[f"{mode}_preset{chosen}_timing_margin_ui"]
        assert found[f"{mode}_pick_edge_spread_ui"] == found[f"{mode}_preset{chosen}_edge_spread_ui"]
        assert found[f"{mode}_pick_verify_count"] == found[f"{mode}_preset{chosen}_verify_count"]
        assert found[f"{mode}_verify_reference_count"] >= 0
    # Preset 0 is the stored set, so its figures are the budget's and stretch figures.
    assert found["long_preset0_eye_mvppd"] == pytest.approx(found["long_eye_mvppd"], rel=1e-5)
    assert found["long_preset0_timing_margin_ui"] == pytest.approx(found["timing_margin_ui"], rel=1e-5)
    assert found["long_preset0_edge_spread_ui"] == pytest.approx(found["edge_jitter_ui"], rel=1e-5)
    assert found["short_preset0_eye_mvppd"] == pytest.approx(found["short_eye_mvppd"], rel=1e-5)


def test_model_mode_jobs_come_from_the_environment(monkeypatch):
    monkeypatch.delenv("MODEL_MODE_JOBS", raising=False)
    assert lane_bench.mode_jobs() == 2
    monkeypatch.setenv("MODEL_MODE_JOBS", "1")
    assert lane_bench.mode_jobs() == 1
    monkeypatch.setenv("MODEL_MODE_JOBS", "3")
    with pytest.raises(SystemExit):
        lane_bench.mode_jobs()


def test_model_bench_prints_nothing_when_a_simulation_fails(stand_in, capsys, monkeypatch):
    def failed(folder, codes, trim):
        raise spice.SimulationError("ngspice exited 1")

    monkeypatch.setattr(driver_pulse, "tap_edges", failed, raising=False)
    with pytest.raises(spice.SimulationError):
        lane_bench.model_bench()
    assert capsys.readouterr().out == ""


def flat_tap(channels):
    """Ramp edges, but tap 3 of the named channels' edges has no response at all."""
    def edges(folder, codes, trim):
        found = ramp_edges(folder, codes, trim)
        if any(f"edges_{name}" in str(folder) for name in channels):
            time = found[3]["rise"][0]
            found[3] = {"rise": (time, np.zeros_like(time)), "fall": (time, np.zeros_like(time))}
        return found
    return edges


def test_model_bench_leaves_out_a_mode_whose_edges_it_refuses(stand_in, capsys, monkeypatch):
    monkeypatch.setattr(driver_pulse, "tap_edges", flat_tap(["long"]), raising=False)
    lane_bench.model_bench()
    printed = capsys.readouterr()
    found = figures(printed.out)
    assert "long mode left out" in printed.err and "tap 3" in printed.err
    assert np.isfinite(found["short_eye_mvppd"])
    assert not [name for name in found if name.startswith("long_") or name.endswith("_count")]
    assert "timing_margin_ui" not in found and "train_table_diff" not in found


def test_model_bench_stops_when_every_mode_is_refused(stand_in, capsys, monkeypatch):
    monkeypatch.setattr(driver_pulse, "tap_edges", flat_tap(["long", "short"]), raising=False)
    with pytest.raises(SystemExit, match="every mode"):
        lane_bench.model_bench()
    assert capsys.readouterr().out == ""


def test_corner_codes_come_from_the_logic_run(monkeypatch, tmp_path):
    from benches import slice_setup

    stored = {mode: lane_bench.register_codes(f"{mode}_mode") for mode in lane_bench.MODES}
    calls = []

    def calibrated(folder, corner=None):
        calls.append(folder)
        return {"codes": stored, "trim": {"zpu": 11, "zpd": 9}}

    monkeypatch.setattr(slice_setup, "calibrated", calibrated)
    codes, trim = lane_bench.corner_codes(tmp_path)
    assert codes == stored
    assert trim == {"zpu": 11, "zpd": 9}
    assert calls == [tmp_path / "setup"]


def test_corner_codes_fail_with_the_logic_run(monkeypatch, tmp_path):
    from benches import logic_run, slice_setup

    def calibrated(folder, corner=None):
        raise logic_run.LogicError("the sequence did not reach ready")

    monkeypatch.setattr(slice_setup, "calibrated", calibrated)
    with pytest.raises(logic_run.LogicError):
        lane_bench.corner_codes(tmp_path)


# CODE ROUNDS

def code_set(post2):
    return {"pre2": [1, False], "pre1": [4, True], "post1": [0, False], "post2": [post2, True],
            "main": 84 - 5 - post2}


@pytest.mark.parametrize("answers, rounds, repeated", [
    ([10], 1, True),
    ([11, 11], 2, True),
    ([11, 12, 12], 3, True),
    ([11, 12, 13], 3, False),
])
def test_rounds_until_the_codes_repeat(tmp_path, answers, rounds, repeated):
    # The applied set starts at post2 = 10; each round answers with the next post2 of the list.
    given = []
    stored = []

    def solver(folder, applied, trim):
        given.append(applied["long"]["post2"][0])
        answer = code_set(answers[len(given) - 1])
        return None, {"long": answer, "short": dict(answer)}

    def store(solved, count, same):
        stored.append((solved["long"]["post2"][0], count, same))

    start = {"long": code_set(10), "short": code_set(10)}
    assert make_codes.solve_rounds(tmp_path, start, {"zpu": 26, "zpd": 24}, store, solver=solver) == (rounds, repeated)
    assert given == [10] + answers[:rounds - 1]
    assert stored[-1] == (answers[rounds - 1], rounds, repeated)
    assert len(stored) == rounds


def test_a_cycle_of_two_sets_keeps_the_smaller_sum(tmp_path):
    # post2 = 10 gives 11 (S 4.2), and 11 gives 10 (S 4.1): the sets alternate, so the round that
    # gives back 10 ends the search and 10, the smaller S, is kept. The other order keeps 11.
    for first, second, kept in ((4.2, 4.1, 10), (4.0, 4.1, 11)):
        answers = {10: {**code_set(11), "S": first}, 11: {**code_set(10), "S": second}}
        stored = []

        def solver(folder, applied, trim):
            answer = answers[applied["long"]["post2"][0]]
            return None, {"long": answer, "short": dict(code_set(10), S=1.0)}

        start = {"long": code_set(10), "short": code_set(10)}
        result = make_codes.solve_rounds(tmp_path, start, {"zpu": 25, "zpd": 24},
                                         lambda solved, count, done: stored.append((solved, count, done)),
                                         solver=solver)
        assert result == (2, True)
        assert stored[-1][0]["long"]["post2"][0] == kept


def test_same_codes_reads_json_and_solver_forms():
    assert make_codes.same_codes(code_set(10), {**code_set(10), "pre2": (1, False), "S": 4.0})
    assert not make_codes.same_codes(code_set(10), {**code_set(10), "pre1": [4, False]})
    with pytest.raises(KeyError):
        make_codes.same_codes(code_set(10), {"main": 69})


def test_model_lane_waveform_places_bit_0_at_its_launch(stand_in, monkeypatch):
    # With the crosstalk paths silenced, a lone one on main crosses 0 V ln 2 times the stand-in's
    # 150 ps after the middle of main's pad edge, which is 325 ps after its select edge.
    from benches import sources

    monkeypatch.setattr(channel, "far_end_fext_pulse", lambda *arguments: np.zeros(np.size(arguments[-1])))
    code = {"pre2": [0, False], "pre1": [0, False], "post1": [0, False], "post2": [0, False], "main": 84}
    t_stop = sources.tap_bit_start(0, 0) + 6e-9
    grid, volts = lane_bench.model_lane_waveform(stand_in, code, {"zpu": 45, "zpd": 45}, [1, 0, 0, 0],
                                                 [[0] * 4, [0] * 4], t_stop)
    assert grid[1] - grid[0] == pytest.approx(1e-12)
    assert volts[0] == pytest.approx(-0.6, rel=1e-6)
    half = grid[np.flatnonzero(volts > 0)[0]]
    launch = sources.tap_bit_start(0, 0) + 400e-12 + 325e-12
    assert half == pytest.approx(launch + np.log(2) * 150e-12, abs=2e-12)
