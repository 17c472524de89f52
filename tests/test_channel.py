import math

import numpy as np
import pytest

from benches import spice
from channel import ladder
from model import channel


def matched_line(length=0.3, sections=300, damper_ohm=0.0, damper_corner=1.0, **changes):
    """Six uncoupled 50 Ohm lines of 5 ns/m, lossless and undamped unless changed."""
    raw = {
        "length_m": length,
        "line": {
            "capacitance_pf_per_m": (np.eye(6) * 100.0).tolist(),
            "inductance_nh_per_m": (np.eye(6) * 250.0).tolist(),
            "rdc_ohm_per_m": 0.0,
            "rs_ohm_per_m_sqrt_ghz": 0.0,
            "tan_delta": 0.0,
        },
        "ladder": {"sections": sections, "loss_every": 2, "skin_poles": 5, "dielectric_poles": 5,
                   "fit_band_hz": [1e7, 1e10], "damper_ohm": damper_ohm, "damper_corner": damper_corner},
    }
    raw["line"].update(changes)
    return raw


# KNOWN ANSWERS

def test_lossless_matched_line_has_no_loss_and_its_delay():
    freq = np.array([1e8, 1.25e9, 3e9])
    gain = channel.sdd21(channel.check(matched_line()), freq)
    assert np.allclose(20 * np.log10(np.abs(gain)), 0, atol=1e-3)
    delay = -np.unwrap(np.angle(gain))[0] / (2 * np.pi * freq[0])
    assert delay == pytest.approx(0.3 * 5e-9, rel=1e-3)


def test_series_resistance_gives_the_divider():
    values = channel.check(matched_line(rdc_ohm_per_m=10.0))
    gain = channel.sdd21(values, 1e5)[0]
    assert abs(gain) == pytest.approx(200 / (200 + 2 * 10.0 * 0.3), rel=1e-3)


def test_loss_grows_with_length():
    values = channel.parameters("short")
    shorter = channel.loss_db(values)[0]
    values["length"] *= 2
    values["sections"] *= 2
    longer = channel.loss_db(values)[0]
    assert 1.8 * shorter < longer < 2.2 * shorter


def test_channel_figures_sit_at_their_targets():
    assert channel.loss_db("short")[0] == pytest.approx(4.0, abs=0.5)
    assert channel.loss_db("long")[0] == pytest.approx(14.0, abs=0.5)
    for name in channel.NAMES:
        assert np.allclose(channel.fext_db(name, channel.F_REFERENCE), -30, atol=1)


def test_symmetric_layout_couples_equally_and_an_asymmetric_one_does_not():
    values = channel.parameters("long")
    first, second = channel.fext_db(values, channel.F_REFERENCE)[:, 0]
    assert first == pytest.approx(second, abs=0.01)

    for raised, louder in (((1, 2), 0), ((3, 4), 1)):
        skewed = dict(values, inductance=values["inductance"].copy())
        i, j = raised
        skewed["inductance"][i, j] = skewed["inductance"][j, i] = 1.5 * values["inductance"][i, j]
        fext = channel.fext_db(skewed, channel.F_REFERENCE)[:, 0]
        assert fext[louder] > fext[1 - louder] + 1


def test_uncoupled_lines_have_no_crosstalk():
    assert np.all(channel.fext_db(channel.check(matched_line()), 1.25e9) < -150)


def test_step_settles_to_the_matched_divider():
    time = np.arange(40000) * 1e-12
    step = np.where(time > 100e-12, 1.0, 0.0)
    lossless = channel.far_end_pulse(channel.check(matched_line()), time, step)
    assert lossless[-1] == pytest.approx(0.5, rel=5e-3)
    assert time[np.argmax(lossless > 0.25)] == pytest.approx(100e-12 + 1.5e-9, abs=20e-12)

    # The skin-effect tail keeps the lossy channel some way off its DC value for microseconds
    time = np.arange(20000) * 0.5e-9
    step = np.where(time > 10e-9, 1.0, 0.0)
    values = channel.parameters("long")
    real = channel.far_end_pulse("long", time, step)
    resistance = values["rdc"] * values["length"]
    assert real[-1] == pytest.approx(50 / (100 + resistance), rel=1e-2)


def test_aggressor_pulse_is_small_and_the_index_is_checked():
    time = np.arange(20000) * 1e-12
    volts, _ = channel.pulse_source(time)
    victim = channel.far_end_pulse("short", time, volts)
    crosstalk = channel.far_end_fext_pulse("short", 1, time, volts)
    assert 0.005 < np.max(np.abs(crosstalk)) / np.max(victim) < 0.2
    with pytest.raises(ValueError):
        channel.far_end_fext_pulse("short", 3, time, volts)


# DAMPERS

def test_damper_of_twice_z0_at_the_cutoff_is_a_quarter_of_the_section_capacitance():
    values = channel.check(matched_line(damper_ohm=100.0))
    # 1 mm sections of 0.25 nH and 0.1 pF: 5 ps, so the cutoff is 1 / (pi 5 ps)
    assert channel.section_cutoff(values) == pytest.approx(1 / (math.pi * 5e-12), rel=1e-9)
    ohms, farads = channel.damper(values)
    assert ohms == 100.0
    assert farads == pytest.approx(0.1e-12 / 4, rel=1e-9)

    later = channel.check(matched_line(damper_ohm=100.0, damper_corner=2.0))
    assert channel.damper(later)[1] == pytest.approx(0.1e-12 / 8, rel=1e-9)
    assert channel.damper(channel.check(matched_line())) is None


def test_damper_loss_grows_as_the_fourth_power_of_frequency():
    # Per section the damper adds 2 Z0 (f / f_cutoff)^4 in series, so N (f / f_cutoff)^4 nepers
    values = channel.check(matched_line(damper_ohm=100.0))
    freq = np.array([3e9, 6e9])
    loss = channel.loss_db(values, freq)
    expected = 20 / math.log(10) * 300 * (freq / channel.section_cutoff(values)) ** 4
    assert np.allclose(loss, expected, rtol=0.05)
    assert loss[1] / loss[0] == pytest.approx(16, rel=0.05)
    assert channel.loss_db(channel.check(matched_line()), freq) == pytest.approx(0, abs=1e-6)


def test_damper_is_written_across_every_inductance():
    values = channel.check(matched_line(length=0.1, sections=10, damper_ohm=100.0))
    text = ladder.subcircuit("test", values)
    ohms, farads = channel.damper(values)
    inductors = [line.split() for line in text.splitlines() if line.startswith("L")]
    resistors = {(f[1], f[2]): f[3] for f in (line.split() for line in text.splitlines()) if f[0].startswith("R")}
    capacitors = {(f[1], f[2]): f[3] for f in (line.split() for line in text.splitlines()) if f[0].startswith("C")}
    assert len(inductors) == 60
    for _, start, end, _ in inductors:
        inner = [b for (a, b), value in resistors.items() if a == start and b.startswith("r")]
        assert len(inner) == 1
        assert float(resistors[(start, inner[0])]) == pytest.approx(ohms, rel=1e-5)
        assert float(capacitors[(inner[0], end)]) == pytest.approx(farads, rel=1e-5)
    undamped = ladder.subcircuit("test", channel.check(matched_line(length=0.1, sections=10)))
    assert len(text.splitlines()) == len(undamped.splitlines()) + 2 * 60


# BAD INPUTS

def test_missing_parameter_file_raises():
    with pytest.raises(FileNotFoundError):
        channel.parameters("medium")


def test_garbled_parameter_file_raises(tmp_path):
    (tmp_path / "broken.toml").write_text("length_m = [1, 2\n")
    with pytest.raises(ValueError):
        channel.parameters("broken", folder=tmp_path)
    (tmp_path / "partial.toml").write_text("length_m = 1.0\n[line]\ntan_delta = 0.02\n")
    with pytest.raises(ValueError):
        channel.parameters("partial", folder=tmp_path)


def test_bad_matrix_and_time_grid_raise():
    raw = matched_line()
    raw["line"]["inductance_nh_per_m"][0][1] = 10.0
    with pytest.raises(ValueError):
        channel.check(raw)
    for ohms, corner in ((-100.0, 1.0), (100.0, 0.0)):
        with pytest.raises(ValueError):
            channel.check(matched_line(damper_ohm=ohms, damper_corner=corner))
    raw = matched_line()
    del raw["ladder"]["damper_ohm"]
    with pytest.raises(ValueError):
        channel.check(raw)
    with pytest.raises(ValueError):
        channel.far_end_pulse("short", np.array([0.0, 1e-12, 3e-12]), np.zeros(3))


def test_missing_or_stale_ladder_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(ladder, "OUTPUT", tmp_path)
    with pytest.raises(FileNotFoundError):
        channel.ladder_file("short")
    (tmp_path / "short.spice").write_text(".subckt channel_short\n.ends\n")
    with pytest.raises(RuntimeError):
        channel.ladder_file("short")


# NETLIST AGAINST THE MODEL

# The damped case lumps no loss, because lumping alone puts the ladder 2 % off the model at 3 GHz
@pytest.mark.parametrize("damper_ohm, loss_every, tolerance", [(0.0, 2, 0.02), (100.0, 1, 0.01)])
def test_small_ladder_matches_the_model_in_ngspice(tmp_path, damper_ohm, loss_every, tolerance):
    raw = matched_line(length=0.1, sections=10, damper_ohm=damper_ohm, rdc_ohm_per_m=10.0, rs_ohm_per_m_sqrt_ghz=80.0,
                       tan_delta=0.02)
    raw["ladder"]["loss_every"] = loss_every
    raw["line"]["inductance_nh_per_m"][2][1] = raw["line"]["inductance_nh_per_m"][1][2] = 20.0
    raw["line"]["capacitance_pf_per_m"][2][1] = raw["line"]["capacitance_pf_per_m"][1][2] = -5.0
    values = channel.check(raw)
    deck = [
        "small ladder", ladder.subcircuit("test", values),
        "vp s1 0 dc 0 ac 1", "rp s1 vp 50", "vn s2 0 dc 0 ac 1 180", "rn s2 vn 50",
        "r1 a1p 0 50", "r2 a1n 0 50", "r3 a2p 0 50", "r4 a2n 0 50",
    ]
    deck += [f"rf{k} f{port} 0 50" for k, port in enumerate(channel.PORTS)]
    deck += ["x1 a1p a1n vp vn a2p a2n fa1p fa1n fvp fvn fa2p fa2n channel_test",
             ".control", "ac lin 3 1e9 3e9", "print v(fvp)-v(fvn)", "print v(fa1p)-v(fa1n)", ".endc", ".end"]
    log = spice.run("\n".join(deck) + "\n", tmp_path, "small")
    rows = [line.replace(",", " ").split() for line in log.splitlines() if line[:1].isdigit()]
    assert len(rows) == 6
    simulated = np.array([complex(float(row[2]), float(row[3])) for row in rows]).reshape(2, 3)

    s = channel.channel_s(values, np.array([1e9, 2e9, 3e9]))
    thru = channel._differential(s, (2, 3), (2, 3))
    crosstalk = channel._differential(s, (0, 1), (2, 3))
    assert np.all(np.abs(simulated[0] - thru) < tolerance * np.abs(thru))
    assert np.all(np.abs(simulated[1] - crosstalk) < 5 * tolerance * np.abs(crosstalk))
