import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from benches import spice

BOARD_OHM = 600.0
CODES = 64
LEAVES = ["zq_drive", "zq_vref", "zq_sel", "zq_cmp"]

# COMPARATOR CLOCK
# cal_ck as tx_logic makes it: one rise a word clock, high for 4.8 ns, and the logic samples
# 3.2 ns after the rise.
WORD_PERIOD = 6.4e-9
CLOCK_HIGH = 4.8e-9
SAMPLE_AFTER = 3.2e-9
FIRST_RISE = 1.0e-9
EDGE = 50e-12

# OFFSET SEARCH
# Every trial clocks the comparator CYCLES times at one input and reads the last decision, as
# the logic reads a decision after several clocks at one code.
CYCLES = 2
BRACKETS_V = (0.05, 0.2)   # board supply either side, 12.5 mV at the node and then 50 mV
STEPS = 7                  # 0.2 mV at the node
OVERDRIVE_V = 1e-3    # at the node, for the decision time

SEARCHES = {"lo": dict(node="zqd", reference="vref_lo", board="vbd", select=0),
            "hi": dict(node="zqu", reference="vref_hi", board="vbu", select=1)}


def netlist():
    """Leaf cells: signoff's netlist when it is set, else the project's schematics with these leaves."""
    text = spice.netlist()
    if not os.environ.get("SIGNOFF_NETLIST"):
        text += "".join(f'.include "{spice.ROOT / "circuits" / (leaf + ".spice")}"\n' for leaf in LEAVES)
    return text + spice.level("zq_replica")


def code_ports():
    return [f"zpu{bit}" for bit in range(6)] + [f"zpd{bit}" for bit in range(6)]


def deck(corner, control):
    """The calibration front end on its board resistors, with the given control section.

    Every run uses this same netlist, so a mismatch sample draws the same devices in each of them.
    """
    vdd = spice.corner(corner)["vdd"]
    lines = ["* zq replica, reference, selector and comparator", spice.header(corner), netlist(),
             f'.include "{spice.STDCELLS}"']

    # SUPPLIES AND BOARD
    # The board resistors end on their own sources, so the offset search can move one node finely.
    lines += ["vdd vdd 0 {vdd}", "vss vss 0 0", "vbench vddb 0 {vdd}",
              "vbd bd 0 {vdd}", f"rzqd bd zqd {BOARD_OHM}", "vbu bu 0 0", f"rzqu zqu bu {BOARD_OHM}",
              "xpadd zqd vdd vss pad_esd", "xpadu zqu vdd vss pad_esd"]

    # STATIC INPUTS THROUGH 50 OHM
    # One swept source for both codes, split into bits.
    lines += ["ven sen 0 {vdd}", "ren sen cal_en 50", "vpu spu 0 0", "rpu spu cal_pu 50", "vcode code 0 0"]
    for bit in range(6):
        lines += [f"bcode{bit} scode{bit} 0 v={{vdd}}*(floor(v(code)/{2 ** bit}+0.01)"
                  f"-2*floor(v(code)/{2 ** (bit + 1)}+0.01))",
                  f"rzpu{bit} scode{bit} zpu{bit} 50", f"rzpd{bit} scode{bit} zpd{bit} 50"]

    # COMPARATOR CLOCK
    lines += [f"vck sck 0 pulse(0 {vdd} {FIRST_RISE} {EDGE} {EDGE} {CLOCK_HIGH - EDGE} {WORD_PERIOD})",
              "rck sck cka 50", "xckbuf cal_ck cka vddb 0 sg13g2_buf_2", "xwck cal_ck 0 cparasitic c=20f"]

    # BLOCKS
    lines += ["xreplica zqd zqu " + " ".join(code_ports()) + " cal_en vdd vss zq_replica",
              "xvref vref_lo vref_hi cal_en vdd vss zq_vref",
              "xsel zqd zqu vref_lo vref_hi cal_pu inp inn vdd vss zq_sel",
              "xcmp inp inn cal_ck cal_out cal_valid vdd vss zq_cmp"]

    # LOGIC INPUTS
    lines += ["xloadout out_load cal_out vddb 0 sg13g2_inv_1", "xloadvalid valid_load cal_valid vddb 0 sg13g2_inv_1"]

    return "\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n"


def sweep_control(folder):
    return ["op", f"wrdata {Path(folder) / 'reference.txt'} v(vref_lo) v(vref_hi) v(inp) v(inn)",
            f"dc vcode 0 {CODES - 1} 1", f"wrdata {Path(folder) / 'replica.txt'} v(zqd) v(zqu)"]


def trial_control(folder, search, code, board_v):
    # Gear integration: with the trapezoidal rule a test deck of the comparator alone stopped on a
    # too small time step at its input in one mismatch sample.
    settings = SEARCHES[search]
    vdd = "{vdd}"
    stop = FIRST_RISE + (CYCLES - 1) * WORD_PERIOD + SAMPLE_AFTER + 0.5e-9
    return [f"alter vcode dc = {code}", f"alter vpu dc = {settings['select'] * 1.0}",
            f"alter {settings['board']} dc = {board_v:.9f}",
            "option method=gear", f"tran 50p {stop:.4g}",
            f"wrdata {Path(folder) / 'trial.txt'} v(cal_ck) v(cal_out) v(cal_valid) v(inp) v(inn)"]


# MEASUREMENTS

def replica_ohm(node, vdd, pull_up):
    """Replica resistance from its node against the 600 Ohm board resistor."""
    node = np.asarray(node, dtype=float)
    if node.size == 0 or not np.all(np.isfinite(node)) or np.any(node <= 0) or np.any(node >= vdd):
        raise ValueError("a replica node is outside the supply")
    if pull_up:
        return BOARD_OHM * (vdd - node) / node
    return BOARD_OHM * node / (vdd - node)


def crossing(time, volts, level, after, rising=True):
    """First time after `after` at which volts crosses level in the given direction."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    sign = 1 if rising else -1
    above = sign * (volts - level) > 0
    index = np.nonzero((time[1:] > after) & above[1:] & ~above[:-1])[0]
    if index.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V after {after:.3g} s")
    k = index[0]
    return float(time[k] + (level - volts[k]) * (time[k + 1] - time[k]) / (volts[k + 1] - volts[k]))


def last_decision(time, clock, out, valid, vdd):
    """Decision (0 or 1) and delay from the last cal_ck rise to cal_valid, from one trial."""
    time = np.asarray(time, dtype=float)
    rises = []
    start = 0.0
    while True:
        try:
            rises.append(crossing(time, clock, vdd / 2, start))
        except ValueError:
            break
        start = rises[-1] + WORD_PERIOD / 2
    if len(rises) < CYCLES:
        raise ValueError(f"{len(rises)} clock rises, {CYCLES} expected")
    edge = rises[-1]
    sample = edge + SAMPLE_AFTER
    if sample > time[-1]:
        raise ValueError("the record ends before the sample")
    delay = crossing(time, valid, vdd / 2, edge - 0.2e-9) - edge
    if delay > SAMPLE_AFTER:
        raise ValueError(f"cal_valid rose {delay * 1e9:.2f} ns after cal_ck, later than the sample")
    level = float(np.interp(sample, time, out))
    if vdd * 0.2 < level < vdd * 0.8:
        raise ValueError(f"cal_out at {level:.3f} V at the sample")
    return int(level > vdd / 2), delay


def bisect(decide, low, high, steps):
    """Bracket of the threshold after `steps` halvings, from a bracket that decides 0 at low and 1 at
    high. decide(step) returns (node minus reference, decision); the bracket ends are returned as
    (step, node minus reference) pairs."""
    found = {low: decide(low), high: decide(high)}
    if found[low][1] != 0 or found[high][1] != 1:
        raise ValueError("the comparator does not change its decision across the bracket")
    for _ in range(steps):
        middle = (low + high) / 2
        found[middle] = decide(middle)
        if found[middle][1]:
            high = middle
        else:
            low = middle
    return (low, found[low][0]), (high, found[high][0])


# RUNS

def sweep(folder, corner):
    vdd = spice.corner(corner)["vdd"]
    for old in folder.glob("*.txt"):
        old.unlink()
    spice.run(deck(corner, sweep_control(folder)), folder, "sweep")
    code, (zqd, zqu) = spice.read_wrdata(folder / "replica.txt", 2)
    if len(code) != CODES or not np.allclose(code, np.arange(CODES)):
        raise spice.SimulationError(f"the replica sweep does not hold the {CODES} codes")
    data = np.loadtxt(folder / "reference.txt", ndmin=2)
    if data.shape != (1, 8):
        raise spice.SimulationError("the reference operating point is unreadable")
    vref_lo, vref_hi = float(data[0, 1]), float(data[0, 3])
    return replica_ohm(zqd, vdd, False), replica_ohm(zqu, vdd, True), vref_lo, vref_hi


def trial(folder, corner, search, code, board_v):
    """One trial: node minus reference at the comparator's inputs (operating point before the
    clock starts), decision and delay."""
    vdd = spice.corner(corner)["vdd"]
    for old in folder.glob("trial*.txt"):
        old.unlink()
    spice.run(deck(corner, trial_control(folder, search, code, board_v)), folder, "trial")
    time, (clock, out, valid, plus, minus) = spice.read_wrdata(folder / "trial.txt", 5)
    if time[0] != 0:
        raise spice.SimulationError("the trial record does not start at its operating point")
    decision, delay = last_decision(time, clock, out, valid, vdd)
    return float(plus[0] - minus[0]), decision, delay


def offset(folder, corner, search, code, vdd):
    """Input offset (V) at one search's common mode, and the worst delay at 1 mV either side of it."""
    nominal = vdd if search == "lo" else 0.0

    def decide(step):
        difference, decision, _ = trial(folder, corner, search, code, nominal + step)
        return difference, decision

    for bracket in BRACKETS_V:
        try:
            (low, below), (high, above) = bisect(decide, -bracket, bracket, STEPS + 2 * (bracket != BRACKETS_V[0]))
            break
        except ValueError:
            if bracket == BRACKETS_V[-1]:
                raise
    threshold = (below + above) / 2
    gain = (above - below) / (high - low) if high > low else 0.0
    if not 0.1 < gain < 0.5:
        raise ValueError(f"the {search} node moves {gain:.3f} V a volt of its board supply")

    # DECISION TIME AT 1 MV
    delays = []
    for side in (1, -1):
        step = (low + high) / 2 + side * OVERDRIVE_V / gain
        _, decision, delay = trial(folder, corner, search, code, nominal + step)
        if decision != (side > 0):
            raise ValueError(f"the {search} search decides {decision} at {side:+d} mV from its threshold")
        delays.append(delay)
    return threshold, max(delays)


def measure(folder, corner=None):
    """Replica resistances, references and comparator offsets of one corner, from transistors."""
    name = corner or spice.corner_name()
    vdd = spice.corner(corner)["vdd"]
    folder = Path(folder).resolve()
    work = folder / "zq_runs"
    work.mkdir(parents=True, exist_ok=True)

    pd_ohm, pu_ohm, vref_lo, vref_hi = sweep(work, corner)

    # Each search is taken at the code nearest the node's balance point.
    codes = {"lo": int(np.argmin(np.abs(pd_ohm - BOARD_OHM / 3))),
             "hi": int(np.argmin(np.abs(pu_ohm - BOARD_OHM / 3)))}
    # The two searches run side by side, each in its own folder, because every bench that
    # calibrates waits on them.
    from concurrent.futures import ThreadPoolExecutor

    with ThreadPoolExecutor(max_workers=len(SEARCHES)) as pool:
        found = dict(zip(SEARCHES, pool.map(lambda search: offset(work / search, corner, search, codes[search], vdd),
                                            SEARCHES)))
    offsets = {search: found[search][0] for search in SEARCHES}
    delays = [found[search][1] for search in SEARCHES]

    params = {"corner": name, "vdd": vdd, "r_ext_ohm": BOARD_OHM,
              "pd_ohm": [float(value) for value in pd_ohm], "pu_ohm": [float(value) for value in pu_ohm],
              "vref_lo": vref_lo, "vref_hi": vref_hi,
              "offset_lo_v": offsets["lo"], "offset_hi_v": offsets["hi"],
              "decision_ns": max(delays) * 1e9}
    (folder / "zq_params.json").write_text(json.dumps(params, indent=1) + "\n")
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibration figures of the replica, reference and comparator.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(spice.ROOT / "build" / "zq")))
    parser.add_argument("--corner")
    args = parser.parse_args(argv)
    params = measure(args.folder, args.corner)
    for key in ("vref_lo", "vref_hi", "offset_lo_v", "offset_hi_v", "decision_ns"):
        print(f"{key} = {params[key]:.6g}")
    for key in ("pd_ohm", "pu_ohm"):
        print(f"{key}_code0 = {params[key][0]:.2f}")
        print(f"{key}_code63 = {params[key][-1]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
