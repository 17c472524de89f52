import numpy as np
import pytest

from benches import impedance, spice, zcal_bench, zq_sweep


# REPLICA RESISTANCE

def test_replica_at_balance_point():
    assert zq_sweep.replica_ohm([0.3], 1.2, pull_up=False) == pytest.approx([200.0])
    assert zq_sweep.replica_ohm([0.9], 1.2, pull_up=True) == pytest.approx([200.0])


def test_replica_known_levels_both_directions():
    assert zq_sweep.replica_ohm([0.6], 1.2, pull_up=False) == pytest.approx([600.0])
    assert zq_sweep.replica_ohm([0.4], 1.2, pull_up=True) == pytest.approx([1200.0])
    assert zq_sweep.replica_ohm([0.4], 1.2, pull_up=False) == pytest.approx([300.0])


def test_replica_node_outside_supply_raises():
    for node in ([1.2], [0.0], [np.nan], []):
        with pytest.raises(ValueError):
            zq_sweep.replica_ohm(node, 1.2, pull_up=False)


# CROSSINGS AND DECISIONS

def clock_record(vdd=1.2, cycles=zq_sweep.CYCLES, decide_at=0.5e-9, out_level=1):
    time = np.arange(0, zq_sweep.FIRST_RISE + cycles * zq_sweep.WORD_PERIOD, 10e-12)
    phase = (time - zq_sweep.FIRST_RISE) % zq_sweep.WORD_PERIOD
    running = time >= zq_sweep.FIRST_RISE
    clock = np.where(running & (phase < zq_sweep.CLOCK_HIGH), vdd, 0.0)
    valid = np.where(running & (phase >= decide_at) & (phase < zq_sweep.CLOCK_HIGH), vdd, 0.0)
    out = np.where(running & (phase >= decide_at), vdd * out_level, 0.0)
    out[time > zq_sweep.FIRST_RISE + zq_sweep.WORD_PERIOD] = vdd * out_level
    return time, clock, out, valid


def test_crossing_interpolates_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    volts = np.array([0.0, 1.0, 1.0, 0.0])
    assert zq_sweep.crossing(time, volts, 0.25, -1) == pytest.approx(0.25)
    assert zq_sweep.crossing(time, volts, 0.25, -1, rising=False) == pytest.approx(2.75)
    with pytest.raises(ValueError):
        zq_sweep.crossing(time, volts, 2.0, -1)


def test_last_decision_known_delay_and_level():
    decision, delay = zq_sweep.last_decision(*clock_record(decide_at=0.7e-9), 1.2)
    assert decision == 1
    assert delay == pytest.approx(0.7e-9, abs=20e-12)
    decision, _ = zq_sweep.last_decision(*clock_record(out_level=0), 1.2)
    assert decision == 0


def test_last_decision_without_valid_raises():
    time, clock, out, valid = clock_record()
    with pytest.raises(ValueError):
        zq_sweep.last_decision(time, clock, out, np.zeros_like(valid), 1.2)


def test_last_decision_too_few_clocks_raises():
    time, clock, out, valid = clock_record()
    with pytest.raises(ValueError):
        zq_sweep.last_decision(time, np.zeros_like(clock), out, valid, 1.2)


def test_bisect_finds_threshold_and_reports_bracket():
    def decide(step):
        return 0.25 * step, int(step > 0.013)

    (low, below), (high, above) = zq_sweep.bisect(decide, -0.05, 0.05, 10)
    assert low <= 0.013 < high
    assert high - low == pytest.approx(0.1 / 2 ** 10)
    assert below == pytest.approx(0.25 * low)
    assert above == pytest.approx(0.25 * high)


def test_bisect_without_change_raises():
    with pytest.raises(ValueError):
        zq_sweep.bisect(lambda step: (step, 1), -0.05, 0.05, 4)
    with pytest.raises(ValueError):
        zq_sweep.bisect(lambda step: (step, int(step < 0)), -0.05, 0.05, 4)


def test_sweep_without_results_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *arguments, **options: "")
    with pytest.raises(spice.SimulationError):
        zq_sweep.sweep(tmp_path, "tt")


# ZCAL FIGURES

def test_worse_both_orders():
    assert zcal_bench.worse([48.0, 53.0]) == 53.0
    assert zcal_bench.worse([53.0, 48.0]) == 53.0
    assert zcal_bench.worse([46.0, 52.0]) == 46.0
    assert zcal_bench.worse([52.0, 46.0]) == 46.0


def test_larger_magnitude_keeps_sign_both_orders():
    assert zcal_bench.larger_magnitude(0.002, -0.003) == -0.003
    assert zcal_bench.larger_magnitude(-0.003, 0.002) == -0.003
    assert zcal_bench.larger_magnitude(0.004, -0.001) == 0.004


def test_garbled_figures_raise():
    with pytest.raises(ValueError):
        zcal_bench.worse([])
    with pytest.raises(ValueError):
        zcal_bench.worse([50.0, np.nan])
    with pytest.raises(ValueError):
        zcal_bench.larger_magnitude(np.inf, 0.0)


def sweep_tables(slope=0.985):
    codes = np.arange(impedance.CODES)
    base = 70.0 * slope ** codes
    return {"z_pu_txp": base, "z_pd_txp": base * 1.01, "z_pu_txn": base * 0.99, "z_pd_txn": base * 1.02}


def test_driver_figures_known_answer():
    tables = sweep_tables()
    figures = zcal_bench.driver_figures(tables, 20, 30)
    assert figures["z_pu_ohm"] == pytest.approx(70.0 * 0.985 ** 20)
    assert figures["z_pd_ohm"] == pytest.approx(70.0 * 1.01 * 0.985 ** 30)
    assert figures["trim_step_pct"] == pytest.approx(1.5, rel=1e-6)
    assert figures["z_code0_ohm"] == pytest.approx(70.0 * 0.99)
    assert figures["z_code63_ohm"] == pytest.approx(70.0 * 1.02 * 0.985 ** 63)


def test_driver_figures_pick_worse_leg_in_both_orders():
    tables = sweep_tables()
    swapped = {"z_pu_txp": tables["z_pu_txn"], "z_pu_txn": tables["z_pu_txp"],
               "z_pd_txp": tables["z_pd_txn"], "z_pd_txn": tables["z_pd_txp"]}
    assert zcal_bench.driver_figures(tables, 5, 40) == zcal_bench.driver_figures(swapped, 5, 40)


def test_driver_figures_step_of_one_leg():
    tables = sweep_tables()
    tables["z_pd_txn"] = tables["z_pd_txn"].copy()
    tables["z_pd_txn"][10] *= 0.96
    assert zcal_bench.driver_figures(tables, 20, 20)["trim_step_pct"] > 3


def test_driver_figures_bad_input_raises():
    tables = sweep_tables()
    with pytest.raises(ValueError):
        zcal_bench.driver_figures(tables, 64, 0)
    with pytest.raises(ValueError):
        zcal_bench.driver_figures(tables, True, 0)
    short = dict(tables, z_pd_txp=tables["z_pd_txp"][:10])
    with pytest.raises(ValueError):
        zcal_bench.driver_figures(short, 1, 1)
    with pytest.raises(KeyError):
        zcal_bench.driver_figures({"z_pu_txp": tables["z_pu_txp"]}, 1, 1)


def test_failed_simulation_prints_no_figure(tmp_path, monkeypatch, capsys):
    def fail(folder):
        raise spice.SimulationError("ngspice exited 1")

    monkeypatch.setattr(zq_sweep, "measure", fail)
    with pytest.raises(spice.SimulationError):
        zcal_bench.main(["--folder", str(tmp_path)])
    assert capsys.readouterr().out == ""
