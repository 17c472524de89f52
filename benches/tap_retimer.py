import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import sources, spice
from benches.ser_8to2 import (BYTES, DECISION_MARGIN, circular_delay, count_errors, crossings, decide,
                              leaf_netlist, run_folder)

TAPS = ("pre2", "pre1", "main", "post1", "post2")
SIGN_PINS = ("pre2_s", "pre1_s", "post1_s", "post2_s")
TAP_UNITS = (15, 15, 84, 15, 31)
UNIT_LOAD = 1.5e-15  # input of one driver unit, where the driver is not there to load the predrivers
DRIVER = spice.ROOT / "circuits" / "levels" / "sst_driver.spice"
MAGNITUDE_BITS = ([f"pre2_m{bit}" for bit in range(4)] + [f"pre1_m{bit}" for bit in range(4)]
                  + [f"post1_m{bit}" for bit in range(4)] + [f"post2_m{bit}" for bit in range(5)])
PAD_OHMS = 50

# About half of every tap's segments carry the tap, so main drives 47 of its 8 to 84 units, the
# middle of the load range its predriver is sized for.
BENCH_MAGNITUDES = {"pre2": 7, "pre1": 8, "post1": 7, "post2": 15}
SIGN_SETTINGS = {"no_signs": (), "signs": ("pre2", "post1")}

# A latch's clock-to-q is counted only where its input settled at least this long before the latch
# opened.
SETTLED = 30e-12

# Latches whose clock-to-q is measured, with their input and their clock net.
TIMED_LATCHES = {"e1": ("e0", "cqb"), "e2": ("e1", "cib_n"), "o1": ("o0", "cib_n"), "o2": ("o1", "cq")}
MUX_OUTPUTS = tuple(f"xm{tap}.{net}" for tap in (0, 1, 3, 4) for net in ("q", "qb"))  # inside tap_side and tap_post2
CLOCKS = ("ci", "ci_n", "cib", "cib_n", "cq", "cqb")


# MEASUREMENTS
def first_latch_margins(data_edges, close_edges):
    """Smallest setup (closing edge less data edge) and hold (data edge less closing edge).

    Each data edge is set against the closing edges on both sides of it; edges with a closing edge
    on one side only give that side's figure.
    """
    data_edges = np.sort(np.asarray(data_edges, dtype=float))
    close_edges = np.sort(np.asarray(close_edges, dtype=float))
    if not len(data_edges) or not len(close_edges):
        raise spice.SimulationError("no data or clock edges at the first latch")
    following = np.searchsorted(close_edges, data_edges)
    setups = [close_edges[k] - edge for k, edge in zip(following, data_edges) if k < len(close_edges)]
    holds = [edge - close_edges[k - 1] for k, edge in zip(following, data_edges) if k > 0]
    if not setups or not holds:
        raise spice.SimulationError("data edges lie outside the clocked time")
    return min(setups), min(holds)


def clock_to_q(q_edges, d_edges, open_edges, settled=SETTLED):
    """Delays from the opening clock edge to q, for the q edges whose input settled before it."""
    q_edges = np.sort(np.asarray(q_edges, dtype=float))
    d_edges = np.sort(np.asarray(d_edges, dtype=float))
    open_edges = np.sort(np.asarray(open_edges, dtype=float))
    delays = []
    for edge in q_edges:
        opened = open_edges[open_edges < edge]
        changed = d_edges[d_edges < edge]
        if len(opened) and len(changed) and changed[-1] < opened[-1] - settled:
            delays.append(edge - opened[-1])
    return delays


def edge_time(times, volts, vdd, low=0.2, high=0.8):
    """Longest low-to-high share of vdd transition time over all full-swing edges."""
    lower, _ = crossings(times, volts, low * vdd)
    upper, _ = crossings(times, volts, high * vdd)
    if not len(lower) or not len(upper):
        raise spice.SimulationError("no full-swing edge")
    marks = sorted([(t, 0) for t in lower] + [(t, 1) for t in upper])
    spans = [b[0] - a[0] for a, b in zip(marks, marks[1:]) if a[1] != b[1]]
    return max(spans)


def high_times(times, volts, vdd):
    instants, directions = crossings(times, volts, vdd / 2)
    return [b - a for a, b, d in zip(instants, instants[1:], directions) if d > 0]


def quadrature_error(i_rises, q_rises):
    """Largest deviation of Q rise less the I rise before it from a quarter period."""
    i_rises = np.sort(np.asarray(i_rises, dtype=float))
    errors = []
    for edge in q_rises:
        before = i_rises[i_rises < edge]
        if len(before):
            errors.append(edge - before[-1] - sources.PHASE_Q)
    if not errors:
        raise spice.SimulationError("no I edge before a Q edge")
    return max(errors, key=abs)


def tap_bits(times, wave, tap, count, lowest, vdd):
    """Delay of a tap's differential output after its bit grid, and its first `count` bits.

    The delay is taken in [lowest, lowest + UI), and each bit is read half a UI after it.
    """
    origin = sources.tap_bit_start(0, tap)
    edges = crossings(times, wave, 0.0)[0]
    delay = circular_delay(edges[edges > origin], origin, sources.UI, lowest)
    instants = np.array([sources.tap_bit_start(k, tap) for k in range(count)]) + delay + sources.UI / 2
    return delay, decide(times, wave, instants, -2 * DECISION_MARGIN * vdd, 2 * DECISION_MARGIN * vdd)


def misplaced_taps(delays, tolerance=sources.UI / 4):
    """Taps whose delay after their own grid is off the median of all taps by more than tolerance.

    A tap that runs a whole half UI early or late reads its bits correctly, so only this catches it.
    """
    middle = float(np.median(delays))
    return [tap for tap, delay in enumerate(delays) if abs(delay - middle) > tolerance]


def expected_tap(bits, sign):
    return [bit ^ sign for bit in bits]


# BENCH
def deck(byte_values, negative, t_stop, trim):
    vdd = spice.corner()["vdd"]
    lines = [f"* tap_retimer bench, corner {spice.corner_name()}", spice.header(), leaf_netlist(),
             spice.level("ser_8to2"), spice.level("tap_retimer"), f"vdd vdd 0 {vdd}",
             *sources.clock_sources(vdd), *sources.data_sources(byte_values, vdd)]

    lines += ["* QUADRATURE CLOCK BUFFERS",
              "xbuffer_i cki ci ci_n vdd 0 clk_buf",
              "xbuffer_ib ckib cib cib_n vdd 0 clk_buf",
              "xbuffer_q ckq cq cq_n vdd 0 clk_buf",
              "xbuffer_qb ckqb cqb cqb_n vdd 0 clk_buf"]

    lines += ["* SIGNS"]
    for tap, pin in zip(("pre2", "pre1", "post1", "post2"), SIGN_PINS):
        lines.append(f"v{pin} {pin} 0 {vdd if tap in negative else 0}")

    lines += ["* DATA PATH",
              "xserializer d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck625 even odd vdd 0 ser_8to2",
              "xretimer even odd ci ci_n cib cib_n cq cq_n cqb cqb_n " + " ".join(SIGN_PINS)
              + " p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 vdd 0 tap_retimer"]

    lines += driver_load(vdd, trim)

    vectors = ["v(even)", "v(odd)"] + [f"v({clock})" for clock in CLOCKS]
    vectors += [f"v(p{tap})-v(n{tap})" for tap in range(5)]
    nets = sorted({net for latch, (d, _) in TIMED_LATCHES.items() for net in (latch, d)}) + list(MUX_OUTPUTS)
    vectors += [f"v(xretimer.{net})" for net in nets]
    lines += [f".tran 20p {t_stop:.6e}", ".control", "run",
              "wrdata retimer.data " + " ".join(vectors), "quit", ".endc", ".end"]
    names = ["even", "odd", *CLOCKS] + [f"tap{tap}" for tap in range(5)] + nets
    return "\n".join(lines) + "\n", names


def driver_load(vdd, trim):
    """The sst_driver at BENCH_MAGNITUDES and the trim given, or 1.5 fF a unit each predriver can
    drive without it."""
    if not DRIVER.is_file():
        lines = ["* DRIVER INPUTS"]
        for tap, units in enumerate(TAP_UNITS):
            load = units * UNIT_LOAD
            lines += [f"xload_p{tap} p{tap} 0 cparasitic c={load:.4g}", f"xload_n{tap} n{tap} 0 cparasitic c={load:.4g}"]
        return lines

    zpu, zpd = trim["zpu"], trim["zpd"]
    lines = ["* DRIVER", spice.level("sst_driver"), f"vcommon common 0 {vdd / 2}",
             f"rtxp txp common {PAD_OHMS}", f"rtxn txn common {PAD_OHMS}",
             "xpad_p txp vdd 0 pad_esd", "xpad_n txn vdd 0 pad_esd"]
    for bit in MAGNITUDE_BITS:
        tap, index = bit.split("_m")
        lines.append(f"v{bit} {bit} 0 {vdd if BENCH_MAGNITUDES[tap] >> int(index) & 1 else 0}")
    lines += [f"vzpu{bit} zpu{bit} 0 {vdd if zpu >> bit & 1 else 0}" for bit in range(6)]
    lines += [f"vzpd{bit} zpd{bit} 0 {vdd if zpd >> bit & 1 else 0}" for bit in range(6)]
    lines += [f"voe oe 0 {vdd}",
              "xdriver p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 " + " ".join(MAGNITUDE_BITS)
              + " zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 oe txp txn vdd 0 sst_driver"]
    return lines


def measure(waves, times, byte_values, negative, vdd):
    figures = {}
    bits = sources.serial_bits(byte_values)
    start = sources.pair_start(0, 0)

    # FIRST LATCH
    # E0 and O0 close on the falling edge of cib.
    data_edges = np.concatenate([crossings(times, waves[name], vdd / 2)[0] for name in ("even", "odd")])
    data_edges = data_edges[data_edges > start]
    instants, directions = crossings(times, waves["cib"], vdd / 2)
    setup, hold = first_latch_margins(data_edges, instants[directions < 0])
    figures["setup_ps"], figures["hold_ps"] = setup * 1e12, hold * 1e12

    # CLOCK BUFFERS
    rises = {name: crossings(times, waves[name], vdd / 2) for name in CLOCKS}
    rises = {name: instants[(directions > 0) & (instants > start)] for name, (instants, directions) in rises.items()}
    buffer_delay = circular_delay(rises["ci"], sources.I_RISE, sources.I_PERIOD, 0.0)
    figures["clk_buf_delay_ps"] = buffer_delay * 1e12
    figures["iq_error_ps"] = quadrature_error(rises["ci"], rises["cq"]) * 1e12
    figures["iq_error_b_ps"] = quadrature_error(rises["cib"], rises["cqb"]) * 1e12
    duty = [high - sources.I_PERIOD / 2 for name in ("ci", "cib", "cq", "cqb")
            for high in high_times(times[times > start], waves[name][times > start], vdd)]
    figures["duty_error_ps"] = max(duty, key=abs) * 1e12

    # LATCHES AND MUXES
    # At slow the input of E1 can arrive after E1 opens, so a latch may give no figure.
    delays = []
    for latch, (d, clock) in TIMED_LATCHES.items():
        instants, directions = crossings(times, waves[clock], vdd / 2)
        delays += clock_to_q(crossings(times, waves[latch], vdd / 2)[0],
                             crossings(times, waves[d], vdd / 2)[0], instants[directions > 0])
    if not delays:
        raise spice.SimulationError("no latch output follows an opening edge with its input settled")
    figures["clock_to_q_ps"] = max(delays) * 1e12
    window = times > start
    figures["mux_edge_ps"] = max(edge_time(times[window], waves[name][window], vdd) for name in MUX_OUTPUTS) * 1e12

    # TAPS
    errors = 0
    delays = []
    for tap, name in enumerate(TAPS):
        # The output follows the select edge by the clock buffer and at least 50 ps of mux and
        # predriver at every corner.
        delay, received = tap_bits(times, waves[f"tap{tap}"], tap, len(bits), buffer_delay + 50e-12, vdd)
        tap_errors = count_errors(received, expected_tap(bits, int(name in negative)))
        figures[f"{name}_errors"] = tap_errors
        figures[f"{name}_delay_ps"] = delay * 1e12
        delays.append(delay)
        errors += tap_errors
    figures["tap_spread_ps"] = (max(delays) - min(delays)) * 1e12
    misplaced = misplaced_taps(delays)
    figures["misplaced_taps"] = len(misplaced)
    errors += len(bits) * len(misplaced)
    figures["errors"] = errors
    figures["bits"] = len(bits) * len(TAPS)
    return figures


def simulate(setting, byte_values, folder, trim):
    negative = SIGN_SETTINGS[setting]
    vdd = spice.corner()["vdd"]
    t_stop = sources.tap_bit_start(8 * len(byte_values), 4) + 2 * sources.UI
    text, names = deck(byte_values, negative, t_stop, trim)
    log = spice.run(text, folder / setting, "retimer")
    del log
    times, columns = spice.read_wrdata(folder / setting / "retimer.data", len(names))
    return measure(dict(zip(names, columns)), times, byte_values, negative, vdd)


def run(byte_values=BYTES[:3], folder=None):
    """Both sign settings, simulated side by side; figures of each under its setting's name."""
    from benches import slice_setup

    folder = folder or run_folder("tap_retimer")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    trim = slice_setup.calibrated(folder / "setup")["trim"]
    with ThreadPoolExecutor(max_workers=len(SIGN_SETTINGS)) as pool:
        results = dict(zip(SIGN_SETTINGS, pool.map(lambda setting: simulate(setting, byte_values, folder, trim),
                                                   SIGN_SETTINGS)))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {f"{setting}_{name}": value for setting, found in results.items() for name, value in found.items()}
    figures["errors"] = sum(found["errors"] for found in results.values())
    figures["setup_ps"] = min(found["setup_ps"] for found in results.values())
    figures["hold_ps"] = min(found["hold_ps"] for found in results.values())
    figures["cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return figures


# TX_SLICE
def slice_deck(byte_values, t_stop, pins):
    """tx_slice with every magnitude bit and sign clear, so main alone drives both pads, at the
    trim and calibration levels that tx_logic leaves after ready."""
    vdd = spice.corner()["vdd"]
    codes = dict(pins)
    codes.update({bit: 0 for bit in MAGNITUDE_BITS + list(SIGN_PINS)})
    code_pins = ([f"pre2_m{bit}" for bit in range(4)] + ["pre2_s"] + [f"pre1_m{bit}" for bit in range(4)]
                 + ["pre1_s"] + [f"post1_m{bit}" for bit in range(4)] + ["post1_s"]
                 + [f"post2_m{bit}" for bit in range(5)] + ["post2_s"]
                 + [f"zpu{bit}" for bit in range(6)] + [f"zpd{bit}" for bit in range(6)] + ["oe"])
    lines = [f"* tx_slice, main only, corner {spice.corner_name()}", spice.header(), leaf_netlist(),
             spice.level("ser_8to2"), spice.level("tap_retimer"), spice.level("sst_driver"),
             spice.level("zq_replica"), spice.level("tx_slice"), f"vdd vdd 0 {vdd}",
             *sources.clock_sources(vdd), *sources.data_sources(byte_values, vdd)]
    lines += [f"v{pin} {pin} 0 {vdd if codes[pin] else 0}" for pin in code_pins + ["cal_en", "cal_pu", "cal_ck"]]
    lines += ["rcal_out cal_out 0 1meg", "rcal_valid cal_valid 0 1meg", "rzqd zqd vdd 600", "rzqu zqu 0 600",
              f"vcommon common 0 {vdd / 2}", f"rtxp txp common {PAD_OHMS}", f"rtxn txn common {PAD_OHMS}"]
    ports = ([f"d{bit}" for bit in range(8)] + ["ck312", "ck625", "cki", "ckib", "ckq", "ckqb"] + code_pins
             + ["cal_en", "cal_pu", "cal_ck", "cal_out", "cal_valid", "zqd", "zqu", "txp", "txn", "vdd", "0"])
    lines.append("xslice " + " ".join(ports) + " tx_slice")
    lines += [f".tran 20p {t_stop:.6e}", ".control", "run",
              "wrdata slice.data v(txp)-v(txn) v(xslice.ci)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def slice_run(byte_values=BYTES[:2], folder=None):
    folder = folder or run_folder("tx_slice")
    vdd = spice.corner()["vdd"]
    bits = sources.serial_bits(byte_values)
    t_stop = sources.tap_bit_start(len(bits), 2) + 2 * sources.UI
    from benches import slice_setup

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    pins = slice_setup.calibrated(folder / "setup")["pins"]["long"]
    spice.run(slice_deck(byte_values, t_stop, pins), folder, "slice")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    times, (pad, clock) = spice.read_wrdata(folder / "slice.data", 2)
    instants, directions = crossings(times, clock, vdd / 2)
    buffer_delay = circular_delay(instants[directions > 0], sources.I_RISE, sources.I_PERIOD, 0.0)
    origin = sources.tap_bit_start(0, 2)
    edges = crossings(times, pad, 0.0)[0]
    delay = circular_delay(edges[edges > origin], origin, sources.UI, buffer_delay + 50e-12)
    instants = np.array([sources.tap_bit_start(k, 2) for k in range(len(bits))]) + delay + sources.UI / 2
    received = decide(times, pad, instants, -DECISION_MARGIN * vdd, DECISION_MARGIN * vdd)
    swing = np.abs(np.interp(instants, times, pad))
    return {"errors": count_errors(received, bits), "bits": len(bits), "pad_delay_ps": delay * 1e12,
            "swing_min_mv": 1e3 * swing.min(), "swing_max_mv": 1e3 * swing.max(),
            "devices": device_count("tx_slice"), "driver_devices": device_count("sst_driver"),
            "cpu_s": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime}


# DEVICE COUNT
def subcircuits():
    """Body lines of every subcircuit in circuits/ and circuits/levels/, continuation lines joined."""
    bodies = {}
    for path in sorted((spice.ROOT / "circuits").glob("*.spice")) + sorted((spice.ROOT / "circuits" / "levels").glob("*.spice")):
        joined = []
        for line in path.read_text().splitlines():
            line = line.split("$")[0].rstrip()
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                joined.append(line)
        name = None
        for line in joined:
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                bodies[name] = []
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                bodies[name].append(words)
    return bodies


def device_count(cell, bodies=None):
    """MOS transistors in a cell, its subcircuits flattened."""
    bodies = bodies or subcircuits()
    if cell not in bodies:
        raise KeyError(f"no subcircuit {cell}")
    total = 0
    for words in bodies[cell]:
        if not words[0].lower().startswith("x"):
            continue
        model = [word for word in words[1:] if "=" not in word][-1]
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            total += 1
        elif model in bodies:
            total += device_count(model, bodies)
    return total


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["slice"]:
        figures = slice_run()
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        if figures["errors"]:
            sys.exit(f"tx_slice: {figures['errors']} bits wrong at the pads")
        return
    if argv:
        sys.exit("usage: python3 -m benches.tap_retimer [slice]")
    figures = run()
    figures["devices"] = device_count("tap_retimer")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if figures["errors"]:
        sys.exit(f"tap_retimer: {figures['errors']} bits wrong at the predriver outputs")


if __name__ == "__main__":
    main()
