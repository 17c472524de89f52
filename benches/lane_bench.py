import json
import os
import sys
from pathlib import Path

import numpy as np

from benches import devices, spice

UI = 400e-12
COMPARED_BITS = 128            # one PRBS7 period and a bit
PAD_DELAY = 0.8e-9             # select edge to pad, 0.56 ns at tt and 0.78 ns at slow
RUN_IN_SPARE_BITS = 3          # first compared bit after the first bit's arrival at the far end
TAIL_SPARE_BITS = 2          # the alignment reads one UI past the compared bits
CODES_FILE = spice.ROOT / "model" / "codes.json"
LANES = {"lane": "long", "lane_short": "short", "lane_trained": "long"}    # bench, channel and mode
COUNTS_FILE = spice.ROOT / "model" / "train_counts.json"
AGREEMENT_CORNER = "slow"     # the corner of the agreement row


def run_folder(name):
    base = os.environ.get("SIGNOFF_DIR")
    folder = Path(base) / name if base else spice.ROOT / "build" / "lane" / spice.corner_name() / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def figure(name, value):
    print(f"{name} = {value:.6g}")


# CODES

def register_codes(mode):
    """The stored register values of one mode, as written by `make codes`."""
    if not CODES_FILE.is_file():
        raise SystemExit(f"missing {CODES_FILE}; run make codes")
    stored = json.loads(CODES_FILE.read_text())
    if mode not in stored:
        raise SystemExit(f"{CODES_FILE} has no {mode} set")
    return stored[mode]


# MODEL STEPS

MODES = ("long", "short")


def corner_codes(folder):
    """Tap code sets of both modes as tx_regs loads them, and the trim that tx_zcal finds at this
    corner, both from tx_logic's own run against this corner's replica and comparator."""
    from benches import slice_setup

    found = slice_setup.calibrated(folder / "setup")
    return found["codes"], found["trim"]


def far_end_pulses(folder, codes, trim, channels=MODES):
    """Rising and falling tap responses at this corner, simulated with the code set of the channel's
    mode applied, as {channel: (pad edges, far-end edges)}."""
    from concurrent.futures import ThreadPoolExecutor

    from benches import driver_pulse
    from model import edges

    def simulated(name):
        pad = driver_pulse.tap_edges(folder / f"edges_{name}", codes[name], trim)
        return pad, edges.far_end_edges(name, pad)

    with ThreadPoolExecutor(max_workers=len(channels)) as pool:
        return dict(zip(channels, pool.map(simulated, channels)))


def model_codes(folder, codes, trim):
    """tau2 sweep and codes of each mode on the pulses rise(t) + fall(t - UI) of this corner's edges."""
    from model import edges, fir

    responses = far_end_pulses(folder, codes, trim)
    return responses, {name: fir.choose_codes(edges.pulses(far), UI) for name, (_, far) in responses.items()}


def mode_jobs():
    """Modes whose five tap runs go at once: both (ten runs) unless MODEL_MODE_JOBS says 1, which make
    counts sets to keep its model runs to five cores."""
    value = os.environ.get("MODEL_MODE_JOBS", str(len(MODES)))
    if value not in ("1", "2"):
        raise SystemExit(f"MODEL_MODE_JOBS is {value!r}, not 1 or 2")
    return int(value)


def usable_responses(folder, codes, trim):
    """far_end_pulses of each mode, both simulated at once: ({mode: (pad, far)} of the modes whose
    edges the model takes, {mode: error} of those it refuses). A simulation that fails still raises."""
    from concurrent.futures import ThreadPoolExecutor

    def simulated(name):
        try:
            return far_end_pulses(folder, codes, trim, channels=(name,))[name], None
        except ValueError as error:
            return None, error

    with ThreadPoolExecutor(max_workers=mode_jobs()) as pool:
        found = dict(zip(MODES, pool.map(simulated, MODES)))
    return ({name: response for name, (response, _) in found.items() if response is not None},
            {name: error for name, (_, error) in found.items() if error is not None})


def model_bench():
    from model import budget

    from concurrent.futures import ThreadPoolExecutor

    folder = run_folder("model")
    results = []

    # LADDER PULSES
    # Run beside the tap edges, because a planted fault reruns this bench alone at every corner.
    ladders = ThreadPoolExecutor(max_workers=len(MODES))
    pulses = []
    if spice.corner_name() == "tt":
        from model import channel
        pulses = [ladders.submit(channel.ladder_pulse_error_pct, name, folder / f"ladder_{name}") for name in MODES]
    try:
        # BUDGET WITH THE CORNER'S CODES
        codes, trim = corner_codes(folder)
        responses, refused = usable_responses(folder, codes, trim)
    finally:
        ladders.shutdown(wait=True)

    # A mode whose tap edges the model refuses is left out with its reason, so that the other
    # mode's rows are still judged. The rows of the mode left out get no figure and fail.
    for name, error in refused.items():
        print(f"# {name} mode left out: {error}", file=sys.stderr)
    if not responses:
        raise SystemExit("the model refused the tap edges of every mode")
    from model import edges, fir
    solved = {name: fir.choose_codes(edges.pulses(far), UI) for name, (_, far) in responses.items()}
    results += [("ladder_pulse_error_pct", pulse.result()) for pulse in pulses]
    vdd = spice.corner()["vdd"]
    for name in responses:
        pad, far = responses[name]
        for key, value in budget.budget(name, pad, far, codes[name], vdd).items():
            results.append((f"{name}_{key}", value))

    # STRETCH
    if "long" in responses:
        results += list(budget.stretch("long", responses["long"][1], codes["long"], vdd).items())
    results += [("rj_tx_ps_rms", budget.RJ_TX * 1e12), ("rj_clock_ps_rms", budget.RJ_CLOCK * 1e12)]

    # T/2 AGAINST T-SPACED
    # Printed only. The T-spaced set is solved on this corner's edges, with each T/2 tap standing
    # in for the T-spaced tap of its place.
    from model import compare
    for name in responses:
        tau2 = register_codes(compare.MODE_OF[name])["tau2_ui"]
        found, _ = compare.comparison(name, responses[name][1], codes[name], tau2, vdd)
        results += [(f"{name}_{key}", value) for key, value in found.items()]

    # THIS CORNER'S OWN SWEEP
    # Printed for comparison only; every row uses the corner's code sets.
    for name, chosen in solved.items():
        results += [(f"{name}_corner_sum_abs", chosen["S"]), (f"{name}_corner_tau2_ui", chosen["tau2_ui"])]

    # PRESETS
    # Every preset's eye, edge spread, timing margin, S and three-phase count, the pick and its
    # stretch figures. Every preset reuses the edges simulated with preset 0, each with its own
    # weights, on the driver's T/2 taps.
    from model import counts
    if not refused:
        results += counts.corner_figures({name: far for name, (_, far) in responses.items()}, codes, vdd,
                                         spice.corner_name(), folder)

    # Figures are printed only once every step that could run has run.
    results.append(("cpu_s", spice.cpu_seconds()))
    for name, value in results:
        figure(name, value)


# LANE DECK

def lane_deck(pins, byte_values, aggressors, t_stop, channel="long"):
    from benches import sources

    if channel not in MODES:
        raise ValueError(f"no channel named {channel!r}")
    vdd = spice.corner()["vdd"]
    order = ([f"pre2_m{b}" for b in range(4)] + ["pre2_s"] + [f"pre1_m{b}" for b in range(4)] + ["pre1_s"]
             + [f"post1_m{b}" for b in range(4)] + ["post1_s"] + [f"post2_m{b}" for b in range(5)] + ["post2_s"]
             + [f"zpu{b}" for b in range(6)] + [f"zpd{b}" for b in range(6)] + ["oe"])
    missing = [pin for pin in order + ["cal_en", "cal_pu", "cal_ck"] if pin not in pins]
    if missing:
        raise ValueError(f"no level for {', '.join(missing)}")

    lines = [f"* orcfirdriver lane, {channel} channel, corner {spice.corner_name()}",
             spice.header(), spice.netlist(),
             spice.level("ser_8to2"), spice.level("tap_retimer"), spice.level("sst_driver"), spice.level("zq_replica"),
             spice.level("tx_slice"),
             f'.include "{spice.ROOT / "build" / "channel" / (channel + ".spice")}"']

    # SUPPLIES
    # The slice has its own source so its energy excludes the bench buffers.
    lines += [f"vslice vdd 0 {vdd}", f"vbench vddb 0 {vdd}"]

    # CODES
    # tx_logic leaves cal_en, cal_pu and cal_ck low after ready, so the energy is taken with the
    # replicas, reference and comparator off.
    lines += [f"vcode_{pin} {pin} 0 {vdd if pins[pin] else 0}" for pin in order + ["cal_en", "cal_pu", "cal_ck"]]
    lines += ["rcal_out cal_out 0 1meg", "rcal_valid cal_valid 0 1meg", "rzqd zqd vddb 600", "rzqu zqu 0 600"]

    # CLOCKS AND DATA
    lines += sources.clock_sources(vdd)
    lines += sources.data_sources(byte_values, vdd, supply="vddb")

    # SLICE
    ports = ([f"d{b}" for b in range(8)] + ["ck312", "ck625", "cki", "ckib", "ckq", "ckqb"] + order
             + ["cal_en", "cal_pu", "cal_ck", "cal_out", "cal_valid", "zqd", "zqu", "txp", "txn", "vdd", "0"])
    lines.append("xslice " + " ".join(ports) + " tx_slice")

    # CHANNEL AND FAR END
    lines.append(f"xchannel a1p a1n txp txn a2p a2n fa1p fa1n fvp fvn fa2p fa2n channel_{channel}")
    for pair in ("fa1", "fv", "fa2"):
        lines += [f"rterm_{pair} {pair}p {pair}n 100", f"cterm_{pair}p {pair}p 0 200f", f"cterm_{pair}n {pair}n 0 200f"]

    # AGGRESSORS
    for index, bits in enumerate(aggressors, start=1):
        start = sources.AGGRESSOR_T0
        lines.append(sources.pwl_bits(f"sa{index}p", bits, UI, start, 0, vdd, 50e-12))
        lines.append(sources.pwl_bits(f"sa{index}n", [1 - b for b in bits], UI, start, 0, vdd, 50e-12))
        lines += [f"ra{index}p sa{index}p a{index}p 50", f"ra{index}n sa{index}n a{index}n 50"]

    # Only the vectors that the figures read are saved, because every node of the slice and the
    # ladder at every time point would take about 1.4 GB of memory.
    # trtol at twice its default drops the steps that the ladder's dampers leave rejected. KLU, no
    # gmin stepping and a 12 ps largest step kept the far end within 1.9 mV of the default solver
    # and 10 ps over the first 50 bits of the long lane at tt, slow and fast, and within 7.1 mV, about
    # 1 % of its eye, on the short lane. At slow KLU starts the short lane from another state of
    # its latches, which the run-in flushes.
    # The operating point comes from a 100 ns ramp in 1 ns steps (optran), without gmin or source
    # stepping. Source stepping failed on the long lane at slow and fast after about 2100
    # iterations, each refactoring the KLU matrix, and cost 250 to 300 CPU-s before ngspice's own
    # ramp took over.
    options, step = "trtol=14 klu gminsteps=0", "12p"
    lines += [".save v(fvp) v(fvn) i(vslice)",
              f".options {options}",
              f".tran {step} {t_stop:.4g}",
              ".control", "optran 0 0 0 1n 100n 0", "run",
              "wrdata far.txt v(fvp)-v(fvn) i(vslice)",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def channel_delay(name):
    from model import channel

    values = channel.parameters(name)
    return values["length"] * np.sqrt(np.max(np.linalg.eigvals(values["inductance"] @ values["capacitance"]).real))


def model_lane_waveform(folder, codes, trim, sent, aggressors, t_stop):
    """The model's far-end waveform of the lane's own run: this corner's rising and falling tap
    responses, simulated with the lane's codes applied, through the long channel and superposed at
    every transition of the victim bits at the lane's launch times, plus the crosstalk of both
    aggressor waveforms, on a 1 ps grid of lane time."""
    from benches import sources
    from model import channel, edges, fir

    vdd = spice.corner()["vdd"]
    _, far = far_end_pulses(folder, {"long": codes}, trim, channels=("long",))["long"]
    victim_time, victim = edges.far_end_waveform(far, fir.weights(codes), sent)
    grid = np.arange(0.0, t_stop, 1e-12)

    # Victim bit k leaves on the select clock of its pre2 tap at the source.
    volts = np.interp(grid, victim_time + sources.tap_bit_start(0, 0), victim, left=victim[0], right=victim[-1])

    # Aggressors as driven, 0 to vdd a leg behind 50 Ohm
    for index, bits in enumerate(aggressors, start=1):
        legs = [np.interp(grid, *zip(*sources.pwl_points(pattern, UI, sources.AGGRESSOR_T0, 0, vdd, 50e-12)))
                for pattern in (bits, [1 - bit for bit in bits])]
        volts += channel.far_end_fext_pulse("long", index, grid, legs[0] - legs[1])
    return grid, volts


def lane_plan(channel="long"):
    """Timing and patterns of the lane run through a channel: (byte_values, sent, aggressors, t_stop,
    run_in)."""
    from benches import rtl_source, sources

    # TIMING
    # The compared bits start a few UI after the first bit reaches the far end, because every
    # simulated bit costs about as much as a compared one.
    first_far = sources.tap_bit_start(0, 2) + PAD_DELAY + channel_delay(channel)
    run_in = int(np.ceil(first_far / UI)) + RUN_IN_SPARE_BITS
    byte_count = -(-(COMPARED_BITS + RUN_IN_SPARE_BITS + TAIL_SPARE_BITS) // 8) + 1
    t_stop = (run_in + COMPARED_BITS + TAIL_SPARE_BITS) * UI

    # PATTERNS
    byte_values = rtl_source.victim_bytes(byte_count, pattern="prbs7")
    sent = rtl_source.serial_bits(byte_values)
    aggressor_count = int(np.ceil((t_stop - sources.AGGRESSOR_T0) / UI)) + 1
    aggressors = [rtl_source.aggressor_bits(seed, aggressor_count) for seed in rtl_source.AGGRESSOR_SEEDS]
    return byte_values, sent, aggressors, t_stop, run_in


def lane_bench(name="lane"):
    from benches import slice_setup

    # The binding lane runs the drawn blocks as extracted, so a netlist without them is refused.
    spice.require_extracted()
    channel = LANES[name]
    folder = run_folder(name)
    if name == "lane_trained":
        counts, verify_counts = trained_counts(channel)
        setup = slice_setup.trained(folder / "setup", counts, verify_counts=verify_counts)
    else:
        setup = slice_setup.calibrated(folder / "setup")
    codes, pins, trim = setup["codes"][channel], setup["pins"][channel], setup["trim"]
    byte_values, sent, aggressors, t_stop, run_in = lane_plan(channel)

    # DEVICES
    # Counted in the deck as written, so a subcircuit that the netlist lacks stops the bench here.
    deck = lane_deck(pins, byte_values, aggressors, t_stop, channel)
    (folder / "lane.sp").write_text(deck)
    mosfets = devices.deck_mosfets(folder / "lane.sp", "tx_slice")

    # TRANSIENT
    started = spice.cpu_seconds()
    spice.run(deck, folder, "lane")
    lane_cpu = spice.cpu_seconds() - started
    figure("zpu_code", trim["zpu"])
    figure("zpd_code", trim["zpd"])
    figure("cal_fail", setup["flags"]["cal_fail"])
    figure("cal_timeout", setup["flags"]["cal_timeout"])
    for key in ("train_preset", "train_done", "train_fail", "train_timeout"):
        if key in setup:
            figure(key, setup[key])
    figure("mosfets", mosfets)
    figure("cpu_s", lane_cpu)
    figure("simulated_bits", t_stop / UI)
    figure("cpu_s_per_bit", lane_cpu / (t_stop / UI))
    height = lane_figures(folder, sent, run_in)

    # The agreement rows are judged at slow alone, and their tap edges cost about three minutes.
    # The trained lane's edges are simulated with the set that training left loaded.
    if name in ("lane", "lane_trained") and spice.corner_name() == AGREEMENT_CORNER:
        model_agreement(folder, codes, trim, sent, aggressors, t_stop, run_in, height)


def trained_counts(mode, path=COUNTS_FILE):
    """The model's back-channel count and verify count of every preset of a mode at this corner,
    from `make counts`, as two lists."""
    if not Path(path).is_file():
        raise SystemExit(f"missing {path}; run make counts")
    table = json.loads(Path(path).read_text())
    corner = spice.corner_name()
    found = []
    for key in (mode, f"{mode}_verify"):
        try:
            counts = table["corners"][corner][key]
        except (KeyError, TypeError):
            raise SystemExit(f"{path} has no {key} counts at {corner}")
        if not isinstance(counts, list) or not counts or not all(isinstance(count, int) and not isinstance(count, bool)
                                                                 and count >= 0 for count in counts):
            raise SystemExit(f"{path}: the {key} counts at {corner} are not a list of counts")
        found.append(counts)
    if len(found[0]) != len(found[1]):
        raise SystemExit(f"{path}: {len(found[0])} {mode} counts and {len(found[1])} verify counts at {corner}")
    return found[0], found[1]


def lane_figures(folder, sent, run_in):
    """Print the lane's errors, bits, eye and energy, and return its eye height (V)."""
    from model import measure

    times, (far, current) = spice.read_wrdata(folder / "far.txt", 2)
    t_first, latency, errors, compared = measure.lane_alignment(times, far, sent, UI, run_in, COMPARED_BITS)
    (folder / "alignment.json").write_text(json.dumps({"t_first": t_first, "latency": latency, "run_in": run_in,
                                                       "compared": compared}))
    window = (times >= t_first) & (times <= t_first + compared * UI)
    energy = measure.energy_per_bit(times, current, spice.corner()["vdd"], t_first, compared, UI)
    height = measure.eye_height(times, far, sent[latency:latency + compared], UI, t_first)
    figure("errors", errors)
    figure("bits", compared)
    figure("eye_height_mvppd", 1e3 * height)
    figure("eye_width_ui", measure.eye_width(times[window], far[window], UI))
    figure("energy_pj_per_bit", energy * 1e12)
    return height


def model_agreement(folder, codes, trim, sent, aggressors, t_stop, run_in, height):
    """The lane's eye definition on the model's waveform of the same victim and aggressor bits, long
    channel only."""
    from model import measure

    grid, model_far = model_lane_waveform(folder, codes, trim, sent, aggressors, t_stop)
    model_first, model_latency, model_errors, _ = measure.lane_alignment(grid, model_far, sent, UI, run_in,
                                                                         COMPARED_BITS)
    model_height = measure.eye_height(grid, model_far, sent[model_latency:model_latency + COMPARED_BITS], UI,
                                      model_first)
    figure("model_eye_height_mvppd", model_height * 1e3)
    figure("model_errors", model_errors)
    figure("eye_agreement_pct", 100 * abs(model_height - height) / abs(height))


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", *LANES):
        raise SystemExit("usage: python3 -m benches.lane_bench model|lane|lane_short|lane_trained")
    if argv[1] == "model":
        model_bench()
    else:
        lane_bench(argv[1])


if __name__ == "__main__":
    main(sys.argv)
