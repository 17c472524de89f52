import numpy as np
import pytest

from benches import ser_8to2, sources, spice


def square(times, bits, start, period, vdd, edge=50e-12):
    """Trapezoid waveform holding bit k from start + k period, edges centred on the boundaries."""
    points_t, points_v = [times[0]], [vdd * bits[0]]
    for k in range(1, len(bits)):
        middle = start + k * period
        points_t += [middle - edge / 2, middle + edge / 2]
        points_v += [vdd * bits[k - 1], vdd * bits[k]]
    points_t.append(times[-1])
    points_v.append(vdd * bits[-1])
    return np.interp(times, points_t, points_v)


# MEASUREMENTS
def test_crossings_known_answer():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    volts = np.array([0.0, 1.0, 1.0, 0.0])
    instants, directions = ser_8to2.crossings(times, volts, 0.25)
    assert instants == pytest.approx([0.25, 2.75])
    assert list(directions) == [1, -1]


@pytest.mark.parametrize("times, volts", [
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0]), np.array([0.0])),
])
def test_crossings_garbled_raises(times, volts):
    with pytest.raises(spice.SimulationError):
        ser_8to2.crossings(times, volts, 0.5)


def test_decide_and_undecided():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    volts = np.array([0.0, 1.2, 0.6, 1.2])
    assert ser_8to2.decide(times, volts, [0.0, 1.0, 2.0], 0.3, 0.9) == [0, 1, None]
    with pytest.raises(spice.SimulationError):
        ser_8to2.decide(times, volts, [4.0], 0.3, 0.9)


def test_circular_delay_takes_the_window():
    instants = np.array([10.3, 11.3, 13.3])
    assert ser_8to2.circular_delay(instants, 0.0, 1.0, 0.0) == pytest.approx(0.3)
    assert ser_8to2.circular_delay(instants, 0.0, 1.0, 0.5) == pytest.approx(1.3)
    with pytest.raises(spice.SimulationError):
        ser_8to2.circular_delay([], 0.0, 1.0, 0.0)


def test_bytes_tell_even_from_odd():
    for value in ser_8to2.BYTES:
        bits = [(value >> k) & 1 for k in range(8)]
        assert sum(even != odd for even, odd in zip(bits[0::2], bits[1::2])) >= 2
    assert len(set(ser_8to2.BYTES)) == len(ser_8to2.BYTES)


def test_stream_order_known_answer():
    even, odd = ser_8to2.expected_streams([0b00000001, 0b10000000])
    assert even == [1, 0, 0, 0, 0, 0, 0, 0]
    assert odd == [0, 0, 0, 0, 0, 0, 0, 1]


def synthetic_streams(byte_values, vdd, delay, swap=False):
    even_bits, odd_bits = ser_8to2.expected_streams(byte_values)
    if swap:
        even_bits, odd_bits = odd_bits, even_bits
    start = sources.pair_start(0, 0) + delay
    times = np.arange(start - 2e-9, start + (len(even_bits) + 2) * sources.I_PERIOD, 5e-12)
    pad = [0]
    return (times, square(times, pad + even_bits + pad, start - sources.I_PERIOD, sources.I_PERIOD, vdd),
            square(times, pad + odd_bits + pad, start - sources.I_PERIOD, sources.I_PERIOD, vdd))


def test_measure_reads_launched_streams():
    times, even, odd = synthetic_streams(ser_8to2.BYTES, 1.2, 230e-12)
    delay, even_bits, odd_bits = ser_8to2.measure(times, even, odd, ser_8to2.BYTES, 1.2)
    assert delay == pytest.approx(230e-12, abs=2e-12)
    assert (even_bits, odd_bits) == ser_8to2.expected_streams(ser_8to2.BYTES)


def test_measure_catches_swapped_streams():
    times, even, odd = synthetic_streams(ser_8to2.BYTES, 1.2, 230e-12, swap=True)
    _, even_bits, odd_bits = ser_8to2.measure(times, even, odd, ser_8to2.BYTES, 1.2)
    expected_even, expected_odd = ser_8to2.expected_streams(ser_8to2.BYTES)
    assert ser_8to2.count_errors(even_bits, expected_even) >= 8
    assert ser_8to2.count_errors(odd_bits, expected_odd) >= 8


def test_missing_waveform_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "serializer.data", 2)
    (tmp_path / "serializer.data").write_text("0 0.1 0 0.2\n")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "serializer.data", 2)


# SOURCES
def test_pwl_bits_known_answer():
    line = sources.pwl_bits("a", [1, 1, 0], 1e-9, 2e-9, 0, 1.2, 50e-12)
    assert line.startswith("va a 0 pwl(")
    values = [float(word) for word in line[line.index("(") + 1:-1].split()]
    assert values == pytest.approx([0, 0, 1.975e-9, 0, 2.025e-9, 1.2, 3.975e-9, 1.2, 4.025e-9, 0])


@pytest.mark.parametrize("bits", [[], [0, 2], [1, None]])
def test_pwl_bits_rejects_garbage(bits):
    with pytest.raises(ValueError):
        sources.pwl_bits("a", bits, 1e-9, 0, 0, 1.2, 50e-12)


def test_clock_sources_set_quadrature():
    lines = sources.clock_sources(1.2)
    delays = {line.split()[0][1:]: float(line.split("(")[1].split()[2]) for line in lines if line.startswith("v")}
    assert set(delays) == {"cki", "ckib", "ckq", "ckqb", "ck625", "ck312"}
    assert delays["ckq"] - delays["cki"] == pytest.approx(200e-12)
    assert delays["ckib"] == pytest.approx(delays["cki"])
    assert all(f"r{name} {name}_source {name} 50" in lines for name in delays)


def test_data_sources_reject_bad_bytes():
    assert sum(line.startswith("xbuffer") for line in sources.data_sources([1, 2], 1.2)) == 8
    with pytest.raises(ValueError):
        sources.data_sources([256], 1.2)
    with pytest.raises(ValueError):
        sources.data_sources([], 1.2)


def test_sampling_plan_is_consistent():
    for byte in range(3):
        second = sources.sample_625(byte) - sources.sample_312(byte)
        assert 2400e-12 <= second < 4000e-12
        cycles = (sources.sample_625(byte) - sources.I_RISE - sources.PHASE_625) / sources.PERIOD_625
        assert cycles == pytest.approx(round(cycles), abs=1e-6)
        retime = sources.retime_edge(byte, 0) - sources.pair_start(byte, 0)
        assert 400e-12 <= retime < 1200e-12
    assert sources.tap_bit_start(9, 0) - sources.tap_bit_start(8, 0) == pytest.approx(sources.UI)
    assert sources.tap_bit_start(8, 3) - sources.tap_bit_start(8, 0) == pytest.approx(1.5 * sources.UI)
    assert sources.tap_bit_start(8, 0) - sources.tap_bit_start(0, 0) == pytest.approx(sources.PERIOD_312)


# TRANSISTORS AT TT
def test_ser_8to2_order_at_tt(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    figures = ser_8to2.run(folder=tmp_path)
    assert figures["bits"] == 8 * len(ser_8to2.BYTES)
    assert figures["errors"] == 0
    assert 100 < figures["launch_delay_ps"] < 400
