import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import driver_pulse, impedance, ser_8to2, slice_setup, sources, spice, tap_retimer, zcal_bench

FOLDER = spice.ROOT / "build" / "crossings"

# Only the schematic leaves and the crossing's own model sections are used, whatever the caller's
# environment holds.
SIGNOFF_VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                     "SIGNOFF_PROCESS", "SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_HBT")

# The signed run sets pre2 and post1 negative and leaves pre1 and post2 positive, so it carries
# every sign swap in both states and every mux. The unsigned run would add nothing but its CPU time.
RETIMER_SETTING = "signs"

# Latch outputs that the retimer bench records, with the clock of the mux that selects them and
# the direction of the edge that selects them.
LATCH_SELECTS = {"e0": ("ci", 1), "o1": ("ci", -1), "e1": ("cq", 1), "o2": ("cq", -1), "e2": ("ci", -1)}

SETTLE_LIMIT_PS = 100
CLOCK_ERROR_LIMIT_PS = 10
MUX_EDGE_LIMIT_PS = 70
FIRST_LATCH_LIMIT_PS = 150
FAST_CODE0_MIN_OHM = 55
SLOW_CODE63_MAX_OHM = 45
STEP_LIMIT_PCT = 2
BAND_OHM = (45, 55)
RETURN_LOSS_MAX_DB = -12
DEEMPHASIS_MIN_DB = 9
DEEMPHASIS_STEP_DB = 1
DEEMPHASIS_ZERO_DB = 0.2


@dataclass
class Row:
    block: str
    bench: str
    crossing: str
    figure: str
    value: float | None
    limit: str
    result: str  # pass, fail or info


def judge(value, low=None, high=None):
    if value is None or not np.isfinite(value):
        return "fail"
    if low is not None and value < low:
        return "fail"
    if high is not None and value > high:
        return "fail"
    return "pass"


def limit_text(low=None, high=None, unit=""):
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f">= {low:g}{unit}"
    if high is not None:
        return f"<= {high:g}{unit}"
    return "-"


def row(block, bench, crossing, figure, value, low=None, high=None, unit="", info=False):
    result = "info" if info else judge(value, low, high)
    return Row(block, bench, crossing, figure, value, "-" if info else limit_text(low, high, unit), result)


# MEASUREMENTS
def settle_margins(output_edges, select_edges, half_period):
    """Time from each output edge to the select edge within half a period of it, late edges negative.

    Select edges of one direction are a full period apart, so exactly one lies within half a
    period of an output edge. Output edges with no select edge that close are outside the clocked
    time and are left out.
    """
    output_edges = np.sort(np.asarray(output_edges, dtype=float))
    select_edges = np.sort(np.asarray(select_edges, dtype=float))
    if not len(select_edges):
        raise spice.SimulationError("no select edges")
    if len(select_edges) > 1 and np.min(np.diff(select_edges)) < 1.5 * half_period:
        raise spice.SimulationError("select edges closer than a period")
    margins = []
    for edge in output_edges:
        nearest = select_edges[np.argmin(np.abs(select_edges - edge))]
        if abs(nearest - edge) <= half_period:
            margins.append(nearest - edge)
    if not margins:
        raise spice.SimulationError("no latch output edge near a select edge")
    return margins


def latch_settle_ps(waves, times, start, vdd):
    """Smallest margin from a recorded latch output edge to the select edge of its mux."""
    worst = {}
    window = times > start
    for latch, (clock, direction) in LATCH_SELECTS.items():
        instants, directions = ser_8to2.crossings(times[window], waves[clock][window], vdd / 2)
        outputs, _ = ser_8to2.crossings(times[window], waves[latch][window], vdd / 2)
        worst[latch] = min(settle_margins(outputs, instants[directions == direction], sources.UI)) * 1e12
    return worst


def impedance_rows(crossing, sweeps, process):
    """Rows of the trim sweep, and the codes nearest 50 Ohm (zpu, zpd) on txp."""
    rows = []
    legs = ("z_pu_txp", "z_pu_txn", "z_pd_txp", "z_pd_txn")
    missing = [leg for leg in legs if leg not in sweeps]
    if missing:
        raise spice.SimulationError(f"impedance sweep lacks {', '.join(missing)}")
    if process == "ff":
        value = min(float(sweeps[leg][0]) for leg in legs)
        rows.append(row("sst_unit", "impedance", crossing, "code 0, lowest leg (Ohm)", value,
                        low=FAST_CODE0_MIN_OHM))
    elif process == "ss":
        value = max(float(sweeps[leg][-1]) for leg in legs)
        rows.append(row("sst_unit", "impedance", crossing, "code 63, highest leg (Ohm)", value,
                        high=SLOW_CODE63_MAX_OHM))
    step = max(impedance.largest_step_pct(sweeps[leg]) for leg in legs)
    rows.append(row("sst_unit", "impedance", crossing, "largest trim step (%)", step, high=STEP_LIMIT_PCT))
    for direction, pair in (("pull-up", legs[:2]), ("pull-down", legs[2:])):
        nearest = [float(sweeps[leg][impedance.closest_code(sweeps[leg])]) for leg in pair]
        value = max(nearest, key=lambda ohm: abs(ohm - impedance.TARGET_OHM))
        rows.append(row("sst_unit", "impedance", crossing, f"{direction} code nearest 50 Ohm (Ohm)", value,
                        low=BAND_OHM[0], high=BAND_OHM[1]))
    codes = impedance.closest_code(sweeps["z_pu_txp"]), impedance.closest_code(sweeps["z_pd_txp"])
    return rows, codes


def retimer_rows(crossing, figures, settle):
    taps = tap_retimer.TAPS
    negative = tap_retimer.SIGN_SETTINGS[RETIMER_SETTING]
    bench = "tap_retimer"
    rows = [
        row("clk_buf", bench, crossing, "I-Q error, ci to cq (ps)", figures["iq_error_ps"],
            -CLOCK_ERROR_LIMIT_PS, CLOCK_ERROR_LIMIT_PS),
        row("clk_buf", bench, crossing, "I-Q error, cib to cqb (ps)", figures["iq_error_b_ps"],
            -CLOCK_ERROR_LIMIT_PS, CLOCK_ERROR_LIMIT_PS),
        row("clk_buf", bench, crossing, "duty error (ps)", figures["duty_error_ps"],
            -CLOCK_ERROR_LIMIT_PS, CLOCK_ERROR_LIMIT_PS),
        row("rt_latch", bench, crossing, "first latch setup (ps)", figures["setup_ps"], low=FIRST_LATCH_LIMIT_PS),
        row("rt_latch", bench, crossing, "first latch hold (ps)", figures["hold_ps"], low=FIRST_LATCH_LIMIT_PS),
        row("rt_latch", bench, crossing, "settled before select, worst latch (ps)", min(settle.values()),
            low=SETTLE_LIMIT_PS),
        row("rt_latch", bench, crossing, "clock-to-q (ps)", figures["clock_to_q_ps"], info=True),
        row("sign_swap", bench, crossing, "errors, negated taps",
            sum(figures[f"{tap}_errors"] for tap in negative), high=0),
        row("tap_side", bench, crossing, "errors, pre2 pre1 post1 post2",
            sum(figures[f"{tap}_errors"] for tap in taps if tap != "main"), high=0),
        row("tap_main", bench, crossing, "errors, main", figures["main_errors"], high=0),
        row("tap_side", bench, crossing, f"errors at five taps, {figures['bits']} bits", figures["errors"],
            high=0),
        row("tap_side", bench, crossing, "taps off their T/2 slot", figures["misplaced_taps"], high=0),
        row("tap_side", bench, crossing, "tap delay spread (ps)", figures["tap_spread_ps"], info=True),
        row("tap_side", bench, crossing, "mux split edge 20-80 % (ps)", figures["mux_edge_ps"],
            high=MUX_EDGE_LIMIT_PS),
    ]
    return rows


def driver_rows(crossing, return_loss, deemphasis):
    figures = driver_pulse.deemphasis_figures(deemphasis)
    return [
        row("pad_esd", "driver", crossing, "worst Sdd11 to 1.25 GHz (dB)", return_loss, high=RETURN_LOSS_MAX_DB),
        row("seg_select", "driver", crossing, "largest de-emphasis (dB)", figures["deemph_max_db"],
            low=DEEMPHASIS_MIN_DB),
        row("seg_select", "driver", crossing, "largest step to 9 dB (dB)", figures["deemph_step_db"],
            high=DEEMPHASIS_STEP_DB),
        row("seg_select", "driver", crossing, "post2 off (dB)", figures["deemph_min_db"],
            -DEEMPHASIS_ZERO_DB, DEEMPHASIS_ZERO_DB),
    ]


# BENCHES
def run_impedance(crossing, folder, state):
    sweeps = impedance.sweep(folder / "impedance")
    rows, _ = impedance_rows(crossing, sweeps, spice.corner()["process"])
    state["sweeps"] = sweeps
    return rows


def run_calibration(crossing, folder, state):
    """tx_logic's calibration against the replica, reference and comparator at the crossing, and
    the driver's own impedance at the codes it finds."""
    if "sweeps" not in state:
        raise spice.SimulationError("no driver sweep, since the impedance sweep did not finish")
    setup = slice_setup.calibrated(folder / "setup")
    trim = setup["trim"]
    state["trim"] = trim
    found = zcal_bench.driver_figures(state["sweeps"], trim["zpu"], trim["zpd"])
    blocks = "zq_replica zq_vref zq_sel zq_cmp"
    return [
        row(blocks, "calibration", crossing, "cal_fail", setup["flags"]["cal_fail"], high=0),
        row(blocks, "calibration", crossing, "cal_timeout", setup["flags"]["cal_timeout"], high=0),
        row(blocks, "calibration", crossing, "zpu found", trim["zpu"], info=True),
        row(blocks, "calibration", crossing, "zpd found", trim["zpd"], info=True),
        row(blocks, "calibration", crossing, "pull-up at the found code, worse leg (Ohm)", found["z_pu_ohm"],
            low=BAND_OHM[0], high=BAND_OHM[1]),
        row(blocks, "calibration", crossing, "pull-down at the found code, worse leg (Ohm)", found["z_pd_ohm"],
            low=BAND_OHM[0], high=BAND_OHM[1]),
    ]


def run_ser_8to2(crossing, folder, state):
    figures = ser_8to2.run(folder=folder / "ser_8to2")
    return [row("ser_mux2", "ser_8to2", crossing, f"bits out of order, of {figures['bits']}", figures["errors"],
                high=0)]


def run_tap_retimer(crossing, folder, state):
    if "trim" not in state:
        raise spice.SimulationError("no trim code, since the calibration did not finish")
    byte_values = ser_8to2.BYTES[:3]
    negative = tap_retimer.SIGN_SETTINGS[RETIMER_SETTING]
    vdd = spice.corner()["vdd"]
    t_stop = sources.tap_bit_start(8 * len(byte_values), 4) + 2 * sources.UI
    text, names = tap_retimer.deck(byte_values, negative, t_stop, state["trim"])
    run_folder = folder / "tap_retimer" / RETIMER_SETTING
    spice.run(text, run_folder, "retimer")
    times, columns = spice.read_wrdata(run_folder / "retimer.data", len(names))
    waves = dict(zip(names, columns))
    figures = tap_retimer.measure(waves, times, byte_values, negative, vdd)
    settle = latch_settle_ps(waves, times, sources.pair_start(0, 0), vdd)
    return retimer_rows(crossing, figures, settle)


def run_driver(crossing, folder, state):
    if "trim" not in state:
        raise spice.SimulationError("no trim code, since the calibration did not finish")
    return driver_rows(crossing, driver_pulse.return_loss_db(folder / "driver", state["trim"]),
                       driver_pulse.deemphasis(folder / "driver", state["trim"]))


# The impedance sweep runs first and the calibration second, because the other driver-loaded
# benches run at the trim that tx_logic finds there. The driver's tap timing at the pad is judged
# by the driver bench at the three corners alone.
BENCHES = [
    ("impedance", "sst_unit", run_impedance),
    ("calibration", "zq_replica zq_vref zq_sel zq_cmp", run_calibration),
    ("ser_8to2", "ser_mux2", run_ser_8to2),
    ("tap_retimer", "clk_buf rt_latch sign_swap tap_side tap_post2 tap_main", run_tap_retimer),
    ("driver", "pad_esd seg_select", run_driver),
]


# SUMMARY
COLUMNS = ("block", "bench", "crossing", "figure", "value", "limit", "result")


def format_value(value):
    if value is None:
        return "-"
    if isinstance(value, (int, np.integer)):
        return f"{value}"
    return f"{value:.2f}"


def table(rows):
    cells = [COLUMNS] + [(r.block, r.bench, r.crossing, r.figure, format_value(r.value), r.limit, r.result)
                         for r in rows]
    widths = [max(len(line[k]) for line in cells) for k in range(len(COLUMNS))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
                     for line in cells) + "\n"


def run_crossing(crossing, state=None):
    os.environ["SIGNOFF_CORNER"] = crossing
    folder = FOLDER / crossing
    state = {} if state is None else state
    rows = []
    for bench, blocks, function in BENCHES:
        try:
            rows += function(crossing, folder, state)
        except (spice.SimulationError, ValueError, KeyError) as error:
            rows.append(Row(blocks, bench, crossing, f"bench did not finish: {error}", None, "-", "fail"))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    unknown = [name for name in argv if name not in spice.CROSSINGS]
    if unknown:
        sys.exit(f"unknown crossing {', '.join(unknown)}; known: {', '.join(spice.CROSSINGS)}")
    for name in SIGNOFF_VARIABLES:
        os.environ.pop(name, None)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    rows = []
    for crossing in argv or spice.CROSSINGS:
        rows += run_crossing(crossing)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    failed = [r for r in rows if r.result == "fail"]
    text = table(rows)
    text += (f"\nSchematic leaves at the crossings of benches/spice.py, one ngspice run at a time. "
             f"tap_retimer is the run with pre2 and post1 negative. {len(failed)} of "
             f"{sum(r.result != 'info' for r in rows)} judged figures fail. CPU {cpu:.0f} s.\n")
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "summary.txt").write_text(text)
    print(text, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
