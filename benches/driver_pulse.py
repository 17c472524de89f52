import argparse
import os
import sys
from pathlib import Path

import numpy as np

from benches import spice
from benches.impedance import DATA, MAGNITUDES, driver_ports

ROOT = Path(__file__).resolve().parent.parent
UI = 400e-12
EDGE = 50e-12
GRID = 1e-12
START = 300e-12  # first edge of the pulse source, after the operating point settles
SPAN = 1.6e-9  # response kept from the pulse's start
STEP = 4e-12  # largest simulator step, 12 points an edge
LOAD_OHM = 50.0
TAPS = {0: "pre2", 1: "pre1", 2: "main", 3: "post1", 4: "post2"}
UNITS = {0: 15, 1: 15, 2: 84, 3: 15, 4: 31}

# HAND TRIM CODES
# The codes closest to 50 Ohm in the impedance sweep of each corner (zpu, zpd), used until the
# calibration loop sets them.
HAND_CODES = {"tt": (26, 24), "slow": (45, 45), "fast": (10, 12)}


def magnitude_levels(tap):
    """Magnitude bits for a pulse on tap: all of its bits set, or none for main."""
    name = TAPS[tap]
    return {bit: name != "main" and bit.startswith(name + "_") for bit in MAGNITUDES}


def deck(tap, width, folder):
    vdd = spice.corner()["vdd"]
    zpu, zpd = HAND_CODES[spice.corner_name()]
    lines = [f"* sst_driver pulse on tap {tap}", spice.header(), f'.include "{spice.STDCELLS}"',
             spice.netlist(), spice.level("sst_driver")]

    # SUPPLY AND TERMINATION
    lines += ["vdd vdd 0 {vdd}", "vss vss 0 0", "vcm cm 0 {vdd/2}",
              f"rtp txp cm {LOAD_OHM}", f"rtn txn cm {LOAD_OHM}",
              "xesdp txp vdd vss pad_esd", "xesdn txn vdd vss pad_esd"]

    # FINAL MUXES AND PREDRIVERS
    # Every tap is driven through its own final mux and predriver, so the pulses carry the delay and
    # edge of the predriver that drives them in the slice. As in the lane, the select clock times
    # the pulse: the pulsed tap holds de high and do low, and its ck is high for one pulse width.
    # Idle is txp low.
    rise, fall = START, START + width
    for name, (idle, active) in (("ck", (0, vdd)), ("ckb", (vdd, 0))):
        points = [(0, idle), (rise, idle), (rise + EDGE, active), (fall, active), (fall + EDGE, idle)]
        pwl = " ".join(f"{time:.4g} {level}" for time, level in points)
        lines += [f"v{name} s{name} 0 pwl({pwl})", f"r{name} s{name} a{name} 50",
                  f"xb2{name} b{name} a{name} vdd vss sg13g2_buf_2",
                  f"xb8{name} {name} b{name} vdd vss sg13g2_buf_8"]
    lines += ["rhigh high vdd 50", "rlow low vss 50"]
    for other in TAPS:
        pins = "high low ck ckb" if other == tap else "low low high low"
        if other == 2:
            lines.append(f"xmux2 {pins} p2 n2 vdd vss tap_main")
        else:
            lines += [f"xmux{other} {pins} m{other} mb{other} vdd vss final_mux",
                      f"xpredriver{other} m{other} mb{other} p{other} n{other} vdd vss predrv_tap "
                      f"units={UNITS[other]}"]

    for bit, high in magnitude_levels(tap).items():
        lines.append(f"r{bit} {bit} {'vdd' if high else 'vss'} 50")
    for bit in range(6):
        lines.append(f"rzpu{bit} zpu{bit} {'vdd' if zpu >> bit & 1 else 'vss'} 50")
        lines.append(f"rzpd{bit} zpd{bit} {'vdd' if zpd >> bit & 1 else 'vss'} 50")
    lines.append("roe oe vdd 50")
    lines.append("xdut " + " ".join(driver_ports()) + " sst_driver")

    # TRANSIENT
    stop = START + SPAN
    lines += [f".tran {STEP:.3g} {stop:.4g} 0 {STEP:.3g}", ".control", "run",
              f"wrdata {Path(folder) / f'pulse_{tap}.txt'} v(txp)-v(txn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def response(path, units):
    """Differential pad voltage less its idle level, per unit, on a 1 ps grid from the pulse's start."""
    time, (volts,) = spice.read_wrdata(path, 1)
    if time[0] > 0 or time[-1] < START + SPAN * 0.99:
        raise spice.SimulationError(f"waveform {path} covers {time[0]:.3g} to {time[-1]:.3g} s")
    idle_window = (time > START - 100e-12) & (time <= START)
    if not np.any(idle_window):
        raise spice.SimulationError(f"waveform {path} has no idle level")
    idle = float(np.mean(volts[idle_window]))
    grid = np.arange(0, SPAN, GRID)
    return grid, (np.interp(grid + START, time, volts) - idle) / units


def tap_pulse(folder, tap, width=UI):
    folder = Path(folder).resolve() / spice.corner_name()
    path = folder / f"pulse_{tap}.txt"
    if path.exists():
        path.unlink()
    spice.run(deck(tap, width, folder), folder, f"pulse_{tap}")
    return response(path, UNITS[tap])


def tap_pulses(folder):
    """dict tap -> (time, volts per unit) for a one-UI pulse on each tap."""
    return {tap: tap_pulse(folder, tap) for tap in TAPS}


def divider_per_unit(vdd, source_ohm=LOAD_OHM):
    """Differential step per unit of a 50 Ohm leg into 50 Ohm a side."""
    return vdd / 84 * 2 * LOAD_OHM / (source_ohm + LOAD_OHM)


def static_inputs(levels, zpu, zpd):
    """Data, magnitude, code and enable inputs held through 50 Ohm; levels maps each data input to 0 or 1."""
    lines = [f"r{name} {name} {'vdd' if levels[name] else 'vss'} 50" for name in DATA]
    for bit in range(6):
        lines.append(f"rzpu{bit} zpu{bit} {'vdd' if zpu >> bit & 1 else 'vss'} 50")
        lines.append(f"rzpd{bit} zpd{bit} {'vdd' if zpd >> bit & 1 else 'vss'} 50")
    lines.append("roe oe vdd 50")
    return lines


IDLE = {name: 0 if name.startswith("p") else 1 for name in DATA}


# RETURN LOSS
# Each pad sees a 50 Ohm port biased at vdd/2, driven by +-0.5 V of AC, so Sdd11 = 2 Vdiff - 1.
RETURN_LOSS_BAND = (10e6, 1.25e9)


def return_loss_deck(folder):
    zpu, zpd = HAND_CODES[spice.corner_name()]
    lines = ["* sst_driver differential return loss", spice.header(), spice.netlist(), spice.level("sst_driver"),
             "vdd vdd 0 {vdd}", "vss vss 0 0",
             "vpp sp 0 dc {vdd/2} ac 0.5", f"rpp sp txp {LOAD_OHM}",
             "vpn sn 0 dc {vdd/2} ac 0.5 180", f"rpn sn txn {LOAD_OHM}",
             "xesdp txp vdd vss pad_esd", "xesdn txn vdd vss pad_esd"]
    lines += static_inputs(IDLE, zpu, zpd)
    lines += [f"r{bit} {bit} vss 50" for bit in MAGNITUDES]
    lines.append("xdut " + " ".join(driver_ports()) + " sst_driver")
    low, high = RETURN_LOSS_BAND
    lines += [".control", f"ac dec 40 {low:.4g} {high:.4g}",
              f"wrdata {Path(folder) / 'sdd11.txt'} real(2*(v(txp)-v(txn))-1) imag(2*(v(txp)-v(txn))-1)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def worst_return_loss_db(frequency, real, imaginary, band=RETURN_LOSS_BAND):
    """Largest |Sdd11| in dB over the band."""
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    if not np.any(inside) or frequency[inside].max() < band[1] * 0.999:
        raise spice.SimulationError("the return loss sweep does not cover the band")
    magnitude = np.hypot(np.asarray(real)[inside], np.asarray(imaginary)[inside])
    return float(20 * np.log10(magnitude.max()))


def return_loss_db(folder):
    folder = Path(folder).resolve() / spice.corner_name()
    path = folder / "sdd11.txt"
    if path.exists():
        path.unlink()
    spice.run(return_loss_deck(folder), folder, "return_loss")
    frequency, (real, imaginary) = spice.read_wrdata(path, 2)
    return worst_return_loss_db(frequency, real, imaginary)


# DE-EMPHASIS
# Every post2 code in one DC sweep; the transition bit has main and post2 data alike, the held bit
# has them opposite, and both pads are loaded with 50 Ohm to vdd/2.
POST2_CODES = 32
POST2_BITS = [f"post2_m{bit}" for bit in range(5)]


def deemphasis_deck(folder):
    zpu, zpd = HAND_CODES[spice.corner_name()]
    vdd = spice.corner()["vdd"]
    lines = ["* sst_driver de-emphasis levels", spice.header(), spice.netlist(), spice.level("sst_driver"),
             "vdd vdd 0 {vdd}", "vss vss 0 0", "vcm cm 0 {vdd/2}",
             f"rtp txp cm {LOAD_OHM}", f"rtn txn cm {LOAD_OHM}",
             "xesdp txp vdd vss pad_esd", "xesdn txn vdd vss pad_esd",
             "vp4 sp4 0 {vdd}", "rp4 sp4 p4 50", "vn4 sn4 0 0", "rn4 sn4 n4 50"]
    levels = {name: name.startswith("p") for name in DATA}
    lines += [line for line in static_inputs(levels, zpu, zpd) if not line.startswith(("rp4 ", "rn4 "))]
    lines += [f"r{bit} {bit} vss 50" for bit in MAGNITUDES if bit not in POST2_BITS]
    lines.append("vcode code 0 0")
    for bit, name in enumerate(POST2_BITS):
        lines += [f"bcode{bit} s{name} 0 v={{vdd}}*(floor(v(code)/{2 ** bit}+0.01)"
                  f"-2*floor(v(code)/{2 ** (bit + 1)}+0.01))", f"r{name} s{name} {name} 50"]
    lines.append("xdut " + " ".join(driver_ports()) + " sst_driver")
    control = [".control"]
    for state, (p4, n4) in (("transition", (vdd, 0)), ("held", (0, vdd))):
        control += [f"alter vp4 dc = {p4}", f"alter vn4 dc = {n4}", f"dc vcode 0 {POST2_CODES - 1} 1",
                    f"wrdata {Path(folder) / f'deemph_{state}.txt'} v(txp)-v(txn)"]
    lines += control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def deemphasis_db(transition, held):
    """De-emphasis of each post2 code from the differential levels of a transition and a held bit."""
    transition = np.asarray(transition, dtype=float)
    held = np.asarray(held, dtype=float)
    if transition.shape != held.shape or transition.size == 0:
        raise ValueError("levels of unlike shape")
    if not np.all(transition > 0) or not np.all(held > 0):
        raise ValueError("a level is not positive")
    return 20 * np.log10(transition / held)


def deemphasis_figures(decibels, limit_db=9.0):
    """Largest, smallest and the largest step up to the first code past limit_db."""
    decibels = np.asarray(decibels, dtype=float)
    if decibels.size < 2:
        raise ValueError("need at least two codes")
    past = np.nonzero(decibels > limit_db)[0]
    last = int(past[0]) if past.size else decibels.size - 1
    steps = np.abs(np.diff(decibels[:last + 1]))
    return dict(deemph_max_db=float(decibels.max()), deemph_step_db=float(steps.max()),
                deemph_min_db=float(decibels[0]))


def deemphasis(folder):
    folder = Path(folder).resolve() / spice.corner_name()
    for old in folder.glob("deemph_*.txt"):
        old.unlink()
    spice.run(deemphasis_deck(folder), folder, "deemphasis")
    levels = {}
    for state in ("transition", "held"):
        code, (volts,) = spice.read_wrdata(folder / f"deemph_{state}.txt", 1)
        if len(code) != POST2_CODES or not np.allclose(code, np.arange(POST2_CODES)):
            raise spice.SimulationError(f"the {state} sweep does not hold the {POST2_CODES} codes")
        levels[state] = volts
    return deemphasis_db(levels["transition"], levels["held"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("job", choices=["pulses", "rows"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR",
                                                            str(ROOT / "build" / "driver" / "pulse")))
    args = parser.parse_args(argv)
    if args.job == "rows":
        print(f"sdd11_db = {return_loss_db(args.folder):.2f}")
        for name, value in deemphasis_figures(deemphasis(args.folder)).items():
            print(f"{name} = {value:.3f}")
        return 0
    for tap, (time, volts) in tap_pulses(args.folder).items():
        peak = int(np.argmax(volts))
        print(f"tap{tap}_peak_mv_per_unit = {volts[peak] * 1e3:.3f}")
        print(f"tap{tap}_peak_ps = {time[peak] * 1e12:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
