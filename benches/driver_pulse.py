import argparse
import os
import sys
from pathlib import Path

import numpy as np

from benches import devices, spice
from benches.impedance import DATA, MAGNITUDES, driver_ports

ROOT = Path(__file__).resolve().parent.parent
UI = 400e-12
EDGE = 50e-12
GRID = 1e-12
START = 300e-12  # first select edge at the source, after the operating point settles
SPAN = 1.6e-9  # record of one edge response
STEP = 10e-12  # largest simulator step; crossings move by under 0.5 ps against 4 ps
LOAD_OHM = 50.0
SOURCE_OHM = 50.0
TAPS = {0: "pre2", 1: "pre1", 2: "main", 3: "post1", 4: "post2"}
TAP_CLOCK = {0: "i", 1: "q", 2: "i", 3: "q", 4: "i"}
MAIN = 2
UNITS = 84
MAIN_FIXED = 8
WIDTH_TARGET = UI

# CODE SET
def tap_units(codes, zero_units):
    """Magnitude, sign and units of every tap, a side tap at zero driving zero_units units taken
    from main."""
    from model import fir

    fir.weights(codes)
    found = {}
    for tap, name in TAPS.items():
        if tap == MAIN:
            continue
        magnitude, negative = int(codes[name][0]), bool(codes[name][1])
        if not 0 <= magnitude <= fir.MAGNITUDE_LIMIT[name]:
            raise ValueError(f"{name} magnitude {magnitude} is out of range")
        found[name] = (max(magnitude, zero_units), negative and magnitude > 0)
    main = UNITS - sum(magnitude for magnitude, _ in found.values())
    if main < MAIN_FIXED:
        raise ValueError(f"main keeps only {main} units")
    found["main"] = (main, False)
    return found


def applied_codes(codes):
    """Every tap once the zero-tap rule is applied: a side tap stored at zero gets its 1-unit
    segment, taken from main, so it still has a response."""
    return tap_units(codes, 1)


def loaded_codes(codes):
    """Every tap exactly as training loads the set: a side tap at zero drives no unit and main
    drives every unit that no side tap takes."""
    return tap_units(codes, 0)


def driven_taps(applied):
    """Taps that drive at least one unit, in tap order."""
    return tuple(tap for tap, name in TAPS.items() if applied[name][0] > 0)


def magnitude_levels(applied):
    """Magnitude pins of the driver for an applied code set, {pin: True for a set bit}."""
    levels = {}
    for bit in MAGNITUDES:
        name, index = bit.split("_m")
        levels[bit] = bool(applied[name][0] >> int(index) & 1)
    return levels


def main_only(units):
    """Applied code set with every side tap off, so main drives 8 units (units=8) or all 84."""
    if units not in (MAIN_FIXED, UNITS):
        raise ValueError("main alone drives either 8 or 84 units")
    full = {"pre2": 15, "pre1": 15, "post1": 15, "post2": 31}
    applied = {name: (full[name] if units == MAIN_FIXED else 0, False) for name in full}
    applied["main"] = (units, False)
    return applied


# SCHEDULES
# Events of the pulsed tap as (time, ck, de, do) in data bits; the select clock ck is high while de
# is selected. A response is named by its direction and the mux input that launches it. "model"
# gives the two edges of a pulse with a record long enough for the channel's model. "full" gives all
# four edges and both one-UI pulses, each edge with a shorter record, which is enough for crossings.
# A data bit changes only while the mux does not select it.
RECORDS = {"model": SPAN, "full": 1.0e-9}


def schedule(kind):
    """(events, {edge: time}, {pulse: time}, stop time, record of an edge)."""
    if kind not in RECORDS:
        raise ValueError(f"unknown schedule {kind}")
    hold = RECORDS[kind]
    events = [(0.0, 0, 1, 0)]
    edges, pulses = {}, {}

    # One pulse before the first edge that is kept, because an edge from the operating point came
    # 8 ps late at the slow corner and no edge in the slice follows a rest.
    events += [(START, 1, 1, 0), (START + UI, 0, 1, 0)]
    t = START + UI + hold
    events.append((t, 1, 1, 0))
    edges["rise_de"] = t
    t += hold
    events.append((t, 0, 1, 0))
    edges["fall_do"] = t
    if kind == "full":
        # quiet select of de, then the do and de edges
        events.append((t + hold / 2, 0, 0, 0))
        t += hold
        events.append((t, 1, 0, 0))
        events.append((t + hold / 4, 1, 0, 1))
        t += hold / 2
        events.append((t, 0, 0, 1))
        edges["rise_do"] = t
        t += hold
        events.append((t, 1, 0, 1))
        edges["fall_de"] = t

        # pulse through do then de
        t += hold
        events.append((t, 0, 0, 1))
        events.append((t + UI, 1, 0, 1))
        pulses["width_do"] = t

        # quiet select of do, then the pulse through de then do
        t += UI + hold
        events.append((t, 1, 0, 0))
        t += hold / 4
        events.append((t, 0, 0, 0))
        events.append((t + hold / 4, 0, 1, 0))
        t += hold / 2
        events.append((t, 1, 1, 0))
        events.append((t + UI, 0, 1, 0))
        pulses["width_de"] = t
        t += UI
    return events, edges, pulses, t + hold, hold


def pwl(points, name):
    text = " ".join(f"{time:.6e} {level:.6g}" for time, level in points)
    return f"v{name} s{name} 0 pwl({text})"


def waveform(events, column, vdd):
    """Corners of one column of the events, edges of EDGE centred on each change."""
    points = [(0.0, vdd * events[0][column])]
    level = events[0][column]
    for time, *bits in events[1:]:
        bit = bits[column - 1]
        if bit != level:
            points += [(time - EDGE / 2, vdd * level), (time + EDGE / 2, vdd * bit)]
            level = bit
    return points


# DECK
def deck(tap, applied, trim, kind, folder):
    vdd = spice.corner()["vdd"]
    events, _, _, stop, _ = schedule(kind)
    negative = applied[TAPS[tap]][1]
    lines = [f"* sst_driver edges of tap {tap}", spice.header(), spice.netlist(), spice.level("sst_driver")]

    # SUPPLY AND TERMINATION
    lines += ["vdd vdd 0 {vdd}", "vss vss 0 0", "vcm cm 0 {vdd/2}",
              f"rtp txp cm {LOAD_OHM}", f"rtn txn cm {LOAD_OHM}",
              "xesdp txp vdd vss pad_esd", "xesdn txn vdd vss pad_esd"]

    # SELECT CLOCKS
    # The I and Q buffers carry their own muxes and wire as in the slice, and Q the two retiming
    # latches that it clocks there. Both get the same source waveform, so only the pulsed tap's
    # phase matters.
    clock = waveform(events, 1, vdd)
    for phase in ("i", "q"):
        lines += [pwl(clock, f"ck{phase}"), f"rck{phase} sck{phase} ck{phase} {SOURCE_OHM}",
                  f"xwck{phase} ck{phase} vss cparasitic c=10f",
                  f"xbuffer_{phase} ck{phase} c{phase} c{phase}_n vdd vss clk_buf",
                  f"xwc{phase} c{phase} vss cparasitic c=30f", f"xwc{phase}n c{phase}_n vss cparasitic c=30f"]
    lines += ["rlatch llow vss 1k",
              "xlatch0 llow cq cq_n l0 l0b vdd vss rt_latch", "xlatch1 llow cq cq_n l1 l1b vdd vss rt_latch"]

    # MUX DATA
    # The sign swap sits ahead of the mux, so a tap with its sign set sees the complement.
    lines += ["rhigh high vdd 50", "rlow low vss 50"]
    for column, name in ((2, "de"), (3, "do")):
        points = [(time, level if not negative else vdd - level) for time, level in waveform(events, column, vdd)]
        lines += [pwl(points, name), f"r{name} s{name} {name} {SOURCE_OHM}", f"xw{name} {name} vss cparasitic c=2f"]

    # FINAL MUXES AND PREDRIVERS
    # Idle taps hold data 0, which is a high mux output for a tap whose sign is set.
    for other in TAPS:
        phase = TAP_CLOCK[other]
        clocks = f"c{phase} c{phase}_n"
        if other == tap:
            data = "de do"
        else:
            data = "high high" if applied[TAPS[other]][1] else "low low"
        if other == MAIN:
            lines.append(f"xmux2 {data} {clocks} p2 n2 vdd vss tap_main")
        else:
            cell = "tap_post2" if other == 4 else "tap_side"
            lines.append(f"xmux{other} {data} {clocks} p{other} n{other} vdd vss {cell}")
        wire = 40 if other == MAIN else 20  # as in tap_retimer
        lines += [f"xwp{other} p{other} vss cparasitic c={wire}f", f"xwn{other} n{other} vss cparasitic c={wire}f"]

    # CODES
    zpu, zpd = trim["zpu"], trim["zpd"]
    for bit, high in magnitude_levels(applied).items():
        lines.append(f"r{bit} {bit} {'vdd' if high else 'vss'} 50")
    for bit in range(6):
        lines.append(f"rzpu{bit} zpu{bit} {'vdd' if zpu >> bit & 1 else 'vss'} 50")
        lines.append(f"rzpd{bit} zpd{bit} {'vdd' if zpd >> bit & 1 else 'vss'} 50")
    lines.append("roe oe vdd 50")
    lines.append("xdut " + " ".join(driver_ports()) + " sst_driver")

    # TRANSIENT
    # Newton from the initial guess did not converge in 400 iterations at tt, and gmin stepping took
    # three times as many iterations as source stepping, so the operating point goes straight to
    # source stepping.
    lines += [".option noopiter gminsteps=0",
              f".tran {STEP:.3g} {stop:.6e} 0 {STEP:.3g}", ".control", "run",
              f"wrdata {Path(folder) / 'pad.txt'} v(txp)-v(txn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENTS
def record(time, volts, edge, span=SPAN):
    """Pad voltage after an edge less its level just before it, on a GRID from the edge over span."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or volts.shape != time.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise spice.SimulationError("pad waveform is not a rising time series")
    if not np.all(np.isfinite(volts)):
        raise spice.SimulationError("pad waveform holds non-finite samples")
    if time[0] > edge - 100e-12 or time[-1] < edge + span * 0.999:
        raise spice.SimulationError(f"pad waveform covers {time[0]:.3g} to {time[-1]:.3g} s, not the edge at {edge:.3g} s")
    before = (time > edge - 100e-12) & (time <= edge)
    if not np.any(before):
        raise spice.SimulationError(f"no samples before the edge at {edge:.3g} s")
    grid = np.arange(0, span - GRID / 2, GRID)
    return grid, np.interp(grid + edge, time, volts) - float(np.mean(volts[before]))


def settled(volts, tail=100):
    volts = np.asarray(volts, dtype=float)
    if volts.size < 2 * tail:
        raise ValueError("record too short for a settled level")
    return float(np.mean(volts[-tail:]))


def first_crossing(time, volts, level, rising):
    """First time volts passes level in the given direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    side = volts > level if rising else volts < level
    found = np.nonzero(~side[:-1] & side[1:])[0]
    if not found.size:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g}")
    k = found[0]
    return float(time[k] + (level - volts[k]) / (volts[k + 1] - volts[k]) * (time[k + 1] - time[k]))


def edge_delay(time, response, rising):
    """50 % crossing of a step response referred to zero, from the start of its record."""
    final = settled(response)
    if (final > 0) != rising or abs(final) < 1e-6:
        raise ValueError(f"a {'rising' if rising else 'falling'} response settles at {final:.4g} V")
    return first_crossing(time, response, final / 2, rising)


def pulse_width(time, pulse, step):
    """Time between the rising and the falling crossing of half the step."""
    if step <= 0:
        raise ValueError("the step of a pulse must be positive")
    up = first_crossing(time, pulse, step / 2, True)
    after = np.asarray(time) > up
    return first_crossing(np.asarray(time)[after], np.asarray(pulse)[after], step / 2, False) - up


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def slot_errors(delays):
    """Every delay less the mean of all of them, the slot reference of one code set."""
    if not delays:
        raise ValueError("no delays")
    slot = float(np.mean(list(delays.values())))
    return slot, {key: delay - slot for key, delay in delays.items()}


# SIMULATION
def simulate(folder, tap, applied, trim, kind):
    """Pad responses of one tap, per unit and with its sign taken out: ({edge: (time, volts)},
    {pulse: (time, volts)}, step per unit)."""
    folder = Path(folder).resolve()
    path = folder / "pad.txt"
    if path.exists():
        path.unlink()
    spice.run(deck(tap, applied, trim, kind, folder), folder, "edges")
    time, (volts,) = spice.read_wrdata(path, 1)
    _, edges, pulses, _, hold = schedule(kind)
    units, negative = applied[TAPS[tap]]
    scale = (-1 if negative else 1) / units
    responses = {name: record(time, volts, at, hold) for name, at in edges.items()}
    responses = {name: (grid, scale * values) for name, (grid, values) in responses.items()}
    shaped = {name: record(time, volts, at, UI + hold) for name, at in pulses.items()}
    shaped = {name: (grid, scale * values) for name, (grid, values) in shaped.items()}
    step = settled(responses["rise_de"][1])
    return responses, shaped, step


def run_taps(folder, applied, trim, kind, taps=tuple(TAPS)):
    from concurrent.futures import ThreadPoolExecutor

    # Every tap at once: the planted model fault reruns these runs after every other check, when
    # most cores are free. TAP_JOBS caps the runs at once for a make target on a shared machine.
    folder = Path(folder).resolve() / spice.corner_name()
    jobs = os.environ.get("TAP_JOBS", str(len(taps)))
    if not jobs.isdigit() or int(jobs) < 1:
        raise SystemExit(f"TAP_JOBS is {jobs!r}, not a whole number of runs")
    with ThreadPoolExecutor(max_workers=min(len(taps), int(jobs))) as pool:
        results = pool.map(lambda tap: simulate(folder / f"tap{tap}", tap, applied, trim, kind), taps)
        return dict(zip(taps, results))


def tap_edges(folder, codes, trim):
    """{tap: {"rise": (time, volts), "fall": (time, volts)}} per unit, under the code set, with time
    from the select-clock edge at its source. rise is launched by the select clock's rise and fall by
    its fall, the two edges of a one-UI pulse."""
    found = run_taps(folder, applied_codes(codes), trim, "model")
    return {tap: {"rise": responses["rise_de"], "fall": responses["fall_do"]}
            for tap, (responses, _, _) in found.items()}


def tap_pulses(folder, codes, trim):
    """{tap: (time, volts)}: the one-UI pulse rise(t) + fall(t - UI) of each tap, per unit."""
    shift = int(round(UI / GRID))
    pulses = {}
    for tap, edges in tap_edges(folder, codes, trim).items():
        time, rise = edges["rise"]
        fall = np.zeros_like(rise)
        fall[shift:] = edges["fall"][1][:-shift]
        pulses[tap] = (time, rise + fall)
    return pulses


# TIMING FIGURES
EDGE_KINDS = ("rise_de", "fall_do", "rise_do", "fall_de")


def timing_figures(found):
    """Slot errors of every edge and pulse widths of every tap from run_taps(..., "full")."""
    delays = {}
    widths = {}
    for tap, (responses, shaped, step) in found.items():
        for kind in EDGE_KINDS:
            delays[(tap, kind)] = edge_delay(*responses[kind], kind.startswith("rise"))
        for name, (time, pulse) in shaped.items():
            widths[(tap, name)] = pulse_width(time, pulse, step)
    slot, errors = slot_errors(delays)
    return slot, delays, errors, widths


def main_load_skew(found):
    """Delay of main driving 84 units less that at 8, the worst over the four edges."""
    delays = {units: {kind: edge_delay(*found[units][0][kind], kind.startswith("rise")) for kind in EDGE_KINDS}
              for units in (MAIN_FIXED, UNITS)}
    return worst(delays[UNITS][kind] - delays[MAIN_FIXED][kind] for kind in EDGE_KINDS), delays


def timing_rows(folder, trim, code_sets):
    """Printed figures of tap timing at this corner for the code sets of both modes and main alone."""
    figures = {}
    skews, width_errors, main_errors = [], [], []
    slots = {}
    for mode, codes in code_sets.items():
        found = run_taps(Path(folder) / mode, applied_codes(codes), trim, "full")
        slot, delays, errors, widths = timing_figures(found)
        slots[mode] = slot
        figures[f"{mode}_slot_ps"] = slot * 1e12
        for (tap, kind), error in errors.items():
            figures[f"{mode}_{TAPS[tap]}_{kind}_ps"] = error * 1e12
        for (tap, name), width in widths.items():
            figures[f"{mode}_{TAPS[tap]}_{name}_ps"] = width * 1e12
        skews.append(worst(errors.values()))
        width_errors.append(worst(width - WIDTH_TARGET for width in widths.values()))

    # MAIN ALONE AT BOTH ENDS OF ITS LOAD
    found = {units: run_taps(Path(folder) / f"main{units}", main_only(units), trim, "full", (MAIN,))[MAIN]
             for units in (MAIN_FIXED, UNITS)}
    skew, delays = main_load_skew(found)
    figures["main_load_skew_ps"] = skew * 1e12
    for units in (MAIN_FIXED, UNITS):
        for kind, delay in delays[units].items():
            for mode, slot in slots.items():
                main_errors.append(delay - slot)
    figures["main_extreme_slot_ps"] = worst(main_errors) * 1e12
    figures["tap_skew_ps"] = abs(worst(skews)) * 1e12
    figures["pulse_width_error_ps"] = abs(worst(width_errors)) * 1e12
    return figures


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


def return_loss_deck(folder, trim):
    zpu, zpd = trim["zpu"], trim["zpd"]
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


def return_loss_db(folder, trim):
    folder = Path(folder).resolve() / spice.corner_name()
    path = folder / "sdd11.txt"
    if path.exists():
        path.unlink()
    spice.run(return_loss_deck(folder, trim), folder, "return_loss")
    frequency, (real, imaginary) = spice.read_wrdata(path, 2)
    return worst_return_loss_db(frequency, real, imaginary)


# DE-EMPHASIS
# Every post2 code in one DC sweep; the transition bit has main and post2 data alike, the held bit
# has them opposite, and both pads are loaded with 50 Ohm to vdd/2.
POST2_CODES = 32
POST2_BITS = [f"post2_m{bit}" for bit in range(5)]


def deemphasis_deck(folder, trim):
    zpu, zpd = trim["zpu"], trim["zpd"]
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


def deemphasis(folder, trim):
    folder = Path(folder).resolve() / spice.corner_name()
    for old in folder.glob("deemph_*.txt"):
        old.unlink()
    spice.run(deemphasis_deck(folder, trim), folder, "deemphasis")
    levels = {}
    for state in ("transition", "held"):
        code, (volts,) = spice.read_wrdata(folder / f"deemph_{state}.txt", 1)
        if len(code) != POST2_CODES or not np.allclose(code, np.arange(POST2_CODES)):
            raise spice.SimulationError(f"the {state} sweep does not hold the {POST2_CODES} codes")
        levels[state] = volts
    return deemphasis_db(levels["transition"], levels["held"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("job", choices=["edges", "rows"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR",
                                                            str(ROOT / "build" / "driver" / "pulse")))
    args = parser.parse_args(argv)
    from benches import slice_setup

    # The driver's rows are judged on the drawn blocks as extracted, so a netlist without them is refused.
    if args.job == "rows":
        spice.require_extracted()

    setup = slice_setup.calibrated(Path(args.folder) / "setup")
    trim, code_sets = setup["trim"], setup["codes"]
    if args.job == "rows":
        figures = {"zpu_code": trim["zpu"], "zpd_code": trim["zpd"]}
        figures["sdd11_db"] = return_loss_db(args.folder, trim)
        mosfets = devices.deck_mosfets(Path(args.folder).resolve() / spice.corner_name() / "return_loss.sp",
                                       "sst_driver")
        figures.update(deemphasis_figures(deemphasis(args.folder, trim)))
        figures.update(timing_rows(Path(args.folder) / "timing", trim, code_sets))
        figures["cpu_s"] = spice.cpu_seconds()
        for name, value in figures.items():
            print(f"{name} = {value:.3f}")
        print(f"mosfets = {mosfets}")
        return 0
    for mode, codes in code_sets.items():
        for tap, edges in tap_edges(Path(args.folder) / mode, codes, trim).items():
            for name, (time, volts) in edges.items():
                rising = name == "rise"
                print(f"{mode}_{TAPS[tap]}_{name}_delay_ps = {edge_delay(time, volts, rising) * 1e12:.1f}")
                print(f"{mode}_{TAPS[tap]}_{name}_mv_per_unit = {settled(volts) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
