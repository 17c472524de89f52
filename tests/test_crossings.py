import numpy as np
import pytest

from benches import crossings, sources, spice

UI = sources.UI


def square_wave(times, rises, width, vdd=1.2, edge=20e-12):
    """Pulses of the given width from each rise, with linear edges."""
    points_t, points_v = [times[0]], [0.0]
    for rise in rises:
        points_t += [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2]
        points_v += [0.0, vdd, vdd, 0.0]
    points_t.append(times[-1])
    points_v.append(0.0)
    return np.interp(times, points_t, points_v)


# JUDGING
def test_judge_limits():
    assert crossings.judge(5.0, high=10) == "pass"
    assert crossings.judge(10.5, high=10) == "fail"
    assert crossings.judge(-10.5, -10, 10) == "fail"
    assert crossings.judge(54.9, low=55) == "fail"


def test_judge_missing_value_fails():
    assert crossings.judge(None, high=10) == "fail"
    assert crossings.judge(float("nan"), low=0) == "fail"


# LATCH SETTLING
def test_settle_margins_known_answer():
    margins = crossings.settle_margins([0.7e-9, 1.65e-9], [1.0e-9, 1.8e-9, 2.6e-9], UI)
    assert margins == pytest.approx([0.3e-9, 0.15e-9])


def test_late_edge_is_negative():
    margins = crossings.settle_margins([1.1e-9], [1.0e-9, 1.8e-9], UI)
    assert margins == pytest.approx([-0.1e-9])


def test_settle_margins_bad_input_raises():
    with pytest.raises(spice.SimulationError):
        crossings.settle_margins([1.0e-9], [], UI)
    with pytest.raises(spice.SimulationError):
        crossings.settle_margins([1.0e-9], [1.0e-9, 1.2e-9], UI)
    with pytest.raises(spice.SimulationError):
        crossings.settle_margins([5.0e-9], [1.0e-9, 1.8e-9], UI)


def test_latch_settle_takes_the_worst_latch_in_both_orders():
    times = np.linspace(0, 6e-9, 6001)
    period = 2 * UI
    i_rises = [1e-9 + k * period for k in range(6)]
    q_rises = [rise + UI / 2 for rise in i_rises]
    for early, late in ((300e-12, 120e-12), (120e-12, 300e-12)):
        waves = {"ci": square_wave(times, i_rises, UI), "cq": square_wave(times, q_rises, UI)}
        # e0 changes `early` before ci rises, o1 `late` before ci falls; the rest settle 250 ps ahead.
        waves["e0"] = square_wave(times, [i_rises[1] - early], 2 * period)
        waves["o1"] = square_wave(times, [i_rises[2] + UI - late], 2 * period)
        waves["e1"] = square_wave(times, [q_rises[1] - 250e-12], 2 * period)
        waves["o2"] = square_wave(times, [q_rises[1] + UI - 250e-12], 2 * period)
        waves["e2"] = square_wave(times, [i_rises[3] + UI - 250e-12], 2 * period)
        settle = crossings.latch_settle_ps(waves, times, 0.5e-9, 1.2)
        assert settle["e0"] == pytest.approx(early * 1e12, abs=0.5)
        assert settle["o1"] == pytest.approx(late * 1e12, abs=0.5)
        assert min(settle.values()) == pytest.approx(120, abs=0.5)


def test_latch_settle_without_a_latch_edge_raises():
    times = np.linspace(0, 4e-9, 4001)
    rises = [1e-9, 1.8e-9, 2.6e-9]
    waves = {name: np.zeros_like(times) for name in crossings.LATCH_SELECTS}
    waves["ci"] = square_wave(times, rises, UI)
    waves["cq"] = square_wave(times, [rise + UI / 2 for rise in rises], UI)
    with pytest.raises(spice.SimulationError):
        crossings.latch_settle_ps(waves, times, 0.5e-9, 1.2)


# IMPEDANCE
def sweeps(pull_up, pull_down):
    codes = np.arange(64)
    return {"z_pu_txp": pull_up(codes), "z_pu_txn": pull_up(codes),
            "z_pd_txp": pull_down(codes), "z_pd_txn": pull_down(codes)}


def line(start, step):
    return lambda codes: start * (1 - step) ** codes


def test_impedance_rows_known_answer():
    rows, codes = crossings.impedance_rows("fast_hot_low", sweeps(line(60.0, 0.01), line(58.0, 0.01)), "ff")
    by_figure = {r.figure: r for r in rows}
    assert by_figure["code 0, lowest leg (Ohm)"].value == pytest.approx(58.0)
    assert by_figure["code 0, lowest leg (Ohm)"].result == "pass"
    assert by_figure["largest trim step (%)"].value == pytest.approx(1.0, rel=1e-6)
    assert codes == (int(np.argmin(np.abs(60 * 0.99 ** np.arange(64) - 50))),
                     int(np.argmin(np.abs(58 * 0.99 ** np.arange(64) - 50))))


def test_impedance_rows_worst_leg_in_both_orders():
    for first, second in ((54.0, 56.0), (56.0, 54.0)):
        data = sweeps(line(70.0, 0.01), line(70.0, 0.01))
        data["z_pu_txp"] = line(first, 0.005)(np.arange(64))
        data["z_pu_txn"] = line(second, 0.005)(np.arange(64))
        rows, _ = crossings.impedance_rows("fast_passives_slow", data, "ff")
        assert rows[0].value == pytest.approx(54.0)
        assert rows[0].result == "fail"


def test_impedance_rows_slow_takes_the_highest_code_63():
    for first, second in ((50.0, 90.0), (90.0, 50.0)):
        data = sweeps(line(first, 0.01), line(second, 0.01))
        rows, _ = crossings.impedance_rows("slow_cold", data, "ss")
        assert rows[0].figure == "code 63, highest leg (Ohm)"
        assert rows[0].value == pytest.approx(90.0 * 0.99 ** 63)
        assert rows[0].result == "fail"


def test_impedance_rows_band_fails_without_a_code_near_50():
    rows, _ = crossings.impedance_rows("slow_cold", sweeps(line(40.0, 0.01), line(60.0, 0.001)), "ss")
    by_figure = {r.figure: r for r in rows}
    assert by_figure["pull-up code nearest 50 Ohm (Ohm)"].result == "fail"
    assert by_figure["pull-down code nearest 50 Ohm (Ohm)"].result == "fail"


def test_impedance_rows_missing_leg_raises():
    data = sweeps(line(60.0, 0.01), line(60.0, 0.01))
    del data["z_pd_txn"]
    with pytest.raises(spice.SimulationError):
        crossings.impedance_rows("slow_cold", data, "ss")


# DRIVER
def test_driver_rows_known_answer():
    codes = np.arange(32)
    transition = np.full(32, 0.6)
    held = 0.6 * (1 - 2 * codes / 84)
    rows = crossings.driver_rows("slow_cold", -15.0, 20 * np.log10(transition / held))
    by_figure = {r.figure: r for r in rows}
    assert by_figure["largest de-emphasis (dB)"].value == pytest.approx(-20 * np.log10(1 - 62 / 84))
    assert by_figure["post2 off (dB)"].value == pytest.approx(0.0)
    assert all(r.result == "pass" for r in rows)


def test_driver_rows_fail_on_poor_return_loss():
    rows = crossings.driver_rows("slow_cold", -11.0, np.linspace(0, 12, 32))
    assert rows[0].result == "fail"


# RUNNER
def test_a_bench_that_stops_is_a_failed_row(monkeypatch):
    def broken(crossing, folder, state):
        raise spice.SimulationError("ngspice exited 1")

    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(crossings, "BENCHES", [("impedance", "sst_unit", broken)])
    monkeypatch.setattr(crossings, "FOLDER", crossings.FOLDER / "test")
    rows = crossings.run_crossing("slow_cold")
    assert len(rows) == 1
    assert rows[0].result == "fail"
    assert "ngspice exited 1" in rows[0].figure


def test_benches_without_trim_codes_fail():
    with pytest.raises(spice.SimulationError):
        crossings.run_driver("slow_cold", crossings.FOLDER, {})
    with pytest.raises(spice.SimulationError):
        crossings.run_tap_retimer("slow_cold", crossings.FOLDER, {})


def test_unknown_crossing_is_refused():
    with pytest.raises(SystemExit):
        crossings.main(["nokit_corner"])


def test_table_columns():
    text = crossings.table([crossings.Row("clk_buf", "tap_retimer", "slow_cold", "duty error (ps)", 3.14159,
                                          "-10 to 10 ps", "pass")])
    header, body = text.splitlines()
    assert header.split()[:3] == ["block", "bench", "crossing"]
    assert "3.14" in body and body.endswith("pass")
