import os
import resource
import sys
from pathlib import Path

import numpy as np

from benches import sources, spice

DATAPATH_LEAVES = ["clk_buf", "ser_mux2", "rt_latch", "sign_swap", "tap_side", "tap_post2", "tap_main"]

# Every byte has even and odd bits that differ in at least two places, and no byte repeats, so a
# swap of the streams, a lost pair or a shift by one byte shows up as errors.
BYTES = (0x4B, 0xD2, 0x1E, 0xA7)

# A level is taken as a bit only when it is this share of vdd away from the middle.
DECISION_MARGIN = 0.25


# MEASUREMENTS
def crossings(times, volts, level):
    """Times at which volts crosses level, by linear interpolation, and +1 or -1 for the direction."""
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if times.ndim != 1 or times.shape != volts.shape or len(times) < 2:
        raise spice.SimulationError(f"waveform of shapes {times.shape} and {volts.shape}")
    if not np.all(np.isfinite(volts)) or np.any(np.diff(times) <= 0):
        raise spice.SimulationError("waveform is not finite or its time does not increase")
    above = volts > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    instants = times[index] + fraction * (times[index + 1] - times[index])
    return instants, np.where(above[index + 1], 1, -1)


def decide(times, volts, instants, low, high):
    """Bits at the given instants: 1 above high, 0 below low, None between."""
    if not len(instants):
        raise spice.SimulationError("no sampling instants")
    if np.min(instants) < times[0] or np.max(instants) > times[-1]:
        raise spice.SimulationError("sampling instant outside the simulated time")
    values = np.interp(instants, times, volts)
    return [1 if value > high else 0 if value < low else None for value in values]


def circular_delay(instants, grid_origin, period, lowest):
    """Mean delay of the instants after a grid of the given period, taken in [lowest, lowest + period)."""
    if not len(instants):
        raise spice.SimulationError("no transitions to measure a delay on")
    delays = lowest + np.mod(np.asarray(instants) - grid_origin - lowest, period)
    return float(np.mean(delays))


def count_errors(received, expected):
    if len(received) != len(expected):
        raise ValueError(f"{len(received)} bits received against {len(expected)} expected")
    return sum(1 for got, want in zip(received, expected) if got != want)


# BENCH
def leaf_netlist():
    """Every leaf cell, or only those of the data path while the driver's are not there."""
    if os.environ.get("SIGNOFF_NETLIST") or all((spice.ROOT / "circuits" / f"{leaf}.spice").is_file()
                                                 for leaf in spice.LEAVES):
        return spice.netlist()
    return "".join(f'.include "{spice.ROOT / "circuits" / (leaf + ".spice")}"\n' for leaf in DATAPATH_LEAVES)


def run_folder(bench):
    """signoff's run folder when it is set, else one under build/datapath for the bench and corner."""
    given = os.environ.get("SIGNOFF_DIR")
    if given:
        return Path(given) / bench
    return spice.ROOT / "build" / "datapath" / f"{bench}_{spice.corner_name()}"


def deck(byte_values, t_stop):
    vdd = spice.corner()["vdd"]
    lines = [f"* ser_8to2 bench, corner {spice.corner_name()}", spice.header(), leaf_netlist(),
             spice.level("ser_8to2"), f"vdd vdd 0 {vdd}",
             *sources.clock_sources(vdd), *sources.data_sources(byte_values, vdd),
             "xserializer d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck625 even odd vdd 0 ser_8to2",
             "* NEXT STAGE",
             "* Closed first retiming latches, for their input load.",
             "xeven_load even 0 vdd even_q even_qb vdd 0 rt_latch",
             "xodd_load odd 0 vdd odd_q odd_qb vdd 0 rt_latch",
             f".tran 20p {t_stop:.6e}",
             ".control", "run", "wrdata serializer.data v(even) v(odd)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def expected_streams(byte_values):
    bits = sources.serial_bits(byte_values)
    return bits[0::2], bits[1::2]


def measure(times, even, odd, byte_values, vdd):
    """Launch delay from ck625 at its source, and the even and odd bits sampled half a UI later."""
    launches = [sources.pair_start(byte, pair) for byte in range(len(byte_values)) for pair in range(4)]
    edges = np.concatenate([crossings(times, wave, vdd / 2)[0] for wave in (even, odd)])
    edges = edges[edges > launches[0] - sources.I_PERIOD / 2]
    delay = circular_delay(edges, launches[0], sources.I_PERIOD, 0.0)
    instants = np.array(launches) + delay + sources.I_PERIOD / 2
    low, high = (0.5 - DECISION_MARGIN) * vdd, (0.5 + DECISION_MARGIN) * vdd
    return delay, decide(times, even, instants, low, high), decide(times, odd, instants, low, high)


def run(byte_values=BYTES, folder=None):
    folder = folder or run_folder("ser_8to2")
    vdd = spice.corner()["vdd"]
    t_stop = sources.pair_start(len(byte_values) - 1, 3) + 2 * sources.I_PERIOD
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck(byte_values, t_stop), folder, "serializer")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    times, (even, odd) = spice.read_wrdata(folder / "serializer.data", 2)
    delay, even_bits, odd_bits = measure(times, even, odd, byte_values, vdd)
    even_expected, odd_expected = expected_streams(byte_values)
    return {
        "errors": count_errors(even_bits, even_expected) + count_errors(odd_bits, odd_expected),
        "bits": len(even_expected) + len(odd_expected),
        "launch_delay_ps": delay * 1e12,
        "cpu_s": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime,
    }


def main():
    figures = run()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if figures["errors"]:
        sys.exit(f"ser_8to2: {figures['errors']} of {figures['bits']} bits out of order")


if __name__ == "__main__":
    main()
