import json
import math
from pathlib import Path

import numpy as np
from scipy.special import ndtr

from model import budget, edges, fir, measure, presets as preset_families

UI = fir.UI
ROOT = Path(__file__).resolve().parent.parent
PRESETS_FILE = ROOT / "model" / "presets.json"
TABLE_FILE = ROOT / "model" / "train_counts.json"
MODES = ("long", "short")
CORNERS = ("tt", "slow", "fast")

WINDOW_BITS = 4096
RUN_IN_BITS = 96        # ahead of the window, past the 32 ns reach of the responses
TAIL_BITS = 4           # after it, for the precursor taps of the last bits
VICTIM_SEED = 0x7fff    # tx_prbs's PRBS15 reset state
PHASES = 400            # sampling instants a UI, 1 ps apart
NOISE_MV_RMS = 4.0
MAX_THRESHOLD_MV = 2000
LIMIT_EYE_MVPPD = {"long": 60.0, "short": 250.0}
VERIFY_THRESHOLD_MV = {mode: eye / 2 for mode, eye in LIMIT_EYE_MVPPD.items()}


# WINDOW PATTERNS

def window_patterns():
    """Victim bits (run-in, window, tail) of PRBS15 from tx_prbs's reset seed and the bits of both
    aggressors on the same grid, all from the generator and gearbox in Icarus."""
    from benches import rtl_source

    count = RUN_IN_BITS + WINDOW_BITS + TAIL_BITS
    victim = rtl_source.serial_bits(rtl_source.victim_bytes(-(-count // 8), "prbs15", VICTIM_SEED))[:count]
    aggressors = [rtl_source.aggressor_bits(seed, count) for seed in rtl_source.AGGRESSOR_SEEDS]
    return victim, aggressors


def crosstalk_pulses(channel_name, far_edges, vdd):
    """Far-end crosstalk pulse of each aggressor on the grid of the victim's edges."""
    time = far_edges[fir.MAIN]["rise"][0]
    return time, [budget.aggressor_pulse(channel_name, aggressor, time, vdd) for aggressor in budget.AGGRESSORS]


# WINDOW SAMPLES
# The far end counts at its best instant and 0.1 UI (40 ps) either side, the wander of its clock
# recovery, and returns the sum, so a narrower eye counts more.

PHASE_OFFSETS_UI = (-0.1, 0.0, 0.1)
COUNT_LIMIT = 0xFFFF    # bc_count is 16 bits


class Window:
    """Noiseless far-end margins of the 4096 window bits of one code set, one row for each of the far
    end's three sampling instants (best less 0.1 UI, best, best plus 0.1 UI), the best being the
    instant of the window's largest eye height. height_v and width_ui are the window's eye."""

    def __init__(self, margins, height_v, width_ui, phase_s):
        self.margins = np.asarray(margins, dtype=float)
        self.height_v = float(height_v)
        self.width_ui = float(width_ui)
        self.phase_s = float(phase_s)


def sample_window(time, volts, bits, first_peak, run_in=RUN_IN_BITS, count=WINDOW_BITS, phases=PHASES,
                  offsets_ui=PHASE_OFFSETS_UI):
    """Window of a far-end waveform whose bit k peaks near first_peak + k UI.

    Each bit of the window is looked at over one UI centred on its peak, the eye height at each
    instant is the lowest one less the highest zero, and the best instant is that of the largest
    height. Every bit is sampled at the best instant and at each offset from it (in UI). A margin
    is the sample times +1 for a sent one and -1 for a zero; row k of the margins is offset k.
    """
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 1 or bits.size < run_in + count:
        raise ValueError(f"{bits.size} bits given, {run_in + count} needed for the window")
    window = bits[run_in:run_in + count]
    t_first = first_peak + (run_in - 0.5) * UI
    reach = max(abs(offset) for offset in offsets_ui) * UI
    if t_first - reach < time[0] or t_first + (count + 1) * UI + reach > time[-1]:
        raise ValueError("the waveform does not cover the window")
    offsets, heights = measure.eye_scan(time, volts, window, UI, t_first, phases)
    best = int(np.argmax(heights))
    signs = 2 * window - 1
    margins = [signs * np.interp(t_first + offsets[best] + offset * UI + UI * np.arange(count), time, volts)
               for offset in offsets_ui]

    inside = (time >= t_first) & (time <= t_first + count * UI)
    width = measure.eye_width(time[inside], volts[inside], UI, t_first)
    return Window(margins, heights[best], width, offsets[best])


def balanced(far_edges):
    """Far-end edges with each tap's rise and fall scaled to the mean of their settled levels.

    A rise and the fall after it must return the line to where it was. A simulated pair that
    settles 0.2 mV apart would otherwise move the level by that much at every pair of
    transitions, about 2000 times over the window.
    """
    found = {}
    for index, (rise, fall) in enumerate(edges.checked_edges(far_edges)):
        level = 0.5 * (rise[1][-1] - fall[1][-1])
        found[index] = {"rise": (rise[0], rise[1] * level / rise[1][-1]),
                        "fall": (fall[0], fall[1] * level / -fall[1][-1])}
    return found


def window(far_edges, weights, bits, crosstalk_time, crosstalk, aggressors, delay=budget.BENCH_DELAY):
    """Window samples of a code set: the victim superposed from the far-end edges with the given
    weights, plus every aggressor at the bench phase."""
    weights = np.asarray(weights, dtype=float)
    far_edges = balanced(far_edges)
    entries = [(crosstalk_time, pulse, pattern, delay) for pulse, pattern in zip(crosstalk, aggressors)]
    time, volts = edges.far_end_waveform(far_edges, weights, bits, crosstalk=entries)

    # The data pulse U(t) + D(t - T) of bit 0 sets where each bit is looked at.
    response_time, up, down = edges.transitions(far_edges, weights)
    data = edges.pulse((response_time, up), (response_time, down))[1]
    return sample_window(time, volts, bits, response_time[int(np.argmax(data))])


# COUNTS

def expected_count(margins, threshold_v, sigma_v):
    """Expected number of bits whose margin with Gaussian noise added lies below the threshold,
    rounded half up."""
    margins = np.asarray(margins, dtype=float)
    if margins.ndim != 1 or margins.size == 0 or not np.all(np.isfinite(margins)):
        raise ValueError("margins must be a non-empty finite sequence")
    if not (np.isfinite(threshold_v) and threshold_v > 0):
        raise ValueError("the threshold must be positive")
    if not (np.isfinite(sigma_v) and sigma_v > 0):
        raise ValueError("the noise must be positive")
    return int(math.floor(float(ndtr((threshold_v - margins) / sigma_v).sum()) + 0.5))


def threshold_mv(margin_sets, sigma_v=NOISE_MV_RMS * 1e-3, largest_mv=MAX_THRESHOLD_MV):
    """Threshold of a mode: the smallest whole mV at which every window given (each preset at each
    corner, the margins of all its sampling instants) counts at least one bit. It lies near the half
    eye of the best preset at its best corner, so the counts of every other preset and corner grow
    from there as their eyes close."""
    sets = [np.asarray(margins, dtype=float).ravel() for margins in margin_sets]
    if not sets:
        raise ValueError("the threshold needs the windows of the presets")
    for millivolts in range(1, largest_mv + 1):
        if all(expected_count(margins, millivolts * 1e-3, sigma_v) >= 1 for margins in sets):
            return float(millivolts)
    raise ValueError(f"no threshold up to {largest_mv} mV counts a bit in every window")


def window_count(samples, threshold_v, sigma_v):
    """Expected three-phase count of a window: the count of its bits over the far end's three
    sampling instants, summed, rounded half up once. Raises on a window without exactly three rows
    of margins of one length, or on a count past 16 bits."""
    if not isinstance(samples, Window):
        raise ValueError("a window count needs a Window")
    margins = samples.margins
    if margins.ndim != 2 or margins.shape[0] != len(PHASE_OFFSETS_UI) or margins.shape[1] == 0:
        raise ValueError(f"a window holds {len(PHASE_OFFSETS_UI)} rows of margins, one a sampling instant, "
                         f"not an array of shape {margins.shape}")
    count = expected_count(margins.ravel(), threshold_v, sigma_v)
    if count > COUNT_LIMIT:
        raise ValueError(f"a count of {count} does not fit 16 bits")
    return count


def limit_window(samples, limit_v):
    """A window's samples scaled about zero until its eye is limit_v."""
    if not samples.height_v > 0:
        raise ValueError("the window's eye is closed, so it cannot be scaled to the limit")
    return Window(samples.margins * limit_v / samples.height_v, limit_v, samples.width_ui, samples.phase_s)


def verify_count(samples, mode, sigma_v):
    """Three-phase count of a window at the mode's verify threshold, half its limit eye."""
    if mode not in VERIFY_THRESHOLD_MV:
        raise ValueError(f"no mode named {mode!r}")
    return window_count(samples, VERIFY_THRESHOLD_MV[mode] * 1e-3, sigma_v)


def reference_count(samples, mode, sigma_v):
    """Verify count of a window scaled to the mode's limit eye. A kept preset whose verify count is
    above it has less margin, in the far end's terms, than the limit eye."""
    if mode not in LIMIT_EYE_MVPPD:
        raise ValueError(f"no mode named {mode!r}")
    return verify_count(limit_window(samples, LIMIT_EYE_MVPPD[mode] * 1e-3), mode, sigma_v)


def pick(counts):
    """Index of the smallest count, the lower index on a tie."""
    counts = list(counts)
    if not counts:
        raise ValueError("no counts to pick from")
    return min(range(len(counts)), key=lambda index: (counts[index], index))


# FILES

def _mode(stored, mode, source):
    entry = stored.get(f"{mode}_mode")
    if not isinstance(entry, dict):
        raise ValueError(f"{source} has no {mode} mode")
    presets = entry.get("presets")
    if not isinstance(presets, list) or not 1 <= len(presets) <= 8:
        raise ValueError(f"{source}: the {mode} mode needs 1 to 8 presets")
    value = entry.get("threshold_mv")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{source}: {mode} threshold_mv is {value!r}")
    value = entry.get("verify_threshold_mv")
    if isinstance(value, bool) or value != VERIFY_THRESHOLD_MV[mode]:
        raise ValueError(f"{source}: {mode} verify_threshold_mv is {value!r}, not half the limit eye "
                         f"({VERIFY_THRESHOLD_MV[mode]:g} mV)")
    value = entry.get("verify_reference_count")
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= COUNT_LIMIT:
        raise ValueError(f"{source}: {mode} verify_reference_count is {value!r}, not a 16-bit count")
    for index, code in enumerate(presets):
        try:
            fir.weights(code)
        except ValueError as error:
            raise ValueError(f"{source}: {mode} preset {index}: {error}") from None
        family = code.get("family")
        if isinstance(family, bool) or family not in preset_families.FAMILIES:
            raise ValueError(f"{source}: {mode} preset {index} names no preset family (1 to 4): {family!r}")
        for key in ("tau2_ui", "S"):
            value = code.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{source}: {mode} preset {index}: {key} is {value!r}")
    return entry



def _window_file(path, generator):
    """A generated JSON table of this window; raises on a missing, unreadable or other file."""
    if not path.is_file():
        raise FileNotFoundError(f"missing {path}; run {generator}")
    try:
        stored = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from None
    if not isinstance(stored, dict) or stored.get("window_bits") != WINDOW_BITS:
        raise ValueError(f"{path} is not a table of {WINDOW_BITS}-bit windows")
    return stored

def read_presets(path=PRESETS_FILE):
    """The preset table, checked; raises on a missing or garbled file."""
    path = Path(path)
    stored = _window_file(path, "make presets")
    noise = stored.get("noise_mv_rms")
    if isinstance(noise, bool) or not isinstance(noise, (int, float)) or not noise > 0:
        raise ValueError(f"{path}: noise_mv_rms is {noise!r}")
    for mode in MODES:
        _mode(stored, mode, path)
    return stored


def read_table(path, corner, lengths, verify=False):
    """{mode: [count, ...]} of one corner from the committed count table, each list as long as
    lengths[mode]: the ranking counts, or with verify set the verify counts ({mode}_verify). Both
    lists are checked either way; raises on a missing file, corner or mode or a list of another
    length."""
    path = Path(path)
    stored = _window_file(path, "make counts")
    corners = stored.get("corners")
    if not isinstance(corners, dict) or not isinstance(corners.get(corner), dict):
        raise ValueError(f"{path} has no counts at {corner}")
    found = {}
    for mode, length in lengths.items():
        for key in (mode, f"{mode}_verify"):
            counts = corners[corner].get(key)
            if not isinstance(counts, list):
                raise ValueError(f"{path} has no {key} counts at {corner}")
            if len(counts) != length:
                raise ValueError(f"{path} holds {len(counts)} {key} counts at {corner}, the table {length} presets")
            if any(isinstance(count, bool) or not isinstance(count, int) or not 0 <= count <= COUNT_LIMIT
                   for count in counts):
                raise ValueError(f"{path}: {key} counts at {corner} are not 16-bit whole numbers")
        found[mode] = corners[corner][f"{mode}_verify" if verify else mode]
    return found


def table_diff(counts, table):
    """Largest absolute difference between two sets of counts, {mode: [count, ...]} each."""
    if set(counts) != set(table):
        raise ValueError("the counts and the table hold different modes")
    differences = []
    for mode in counts:
        if len(counts[mode]) != len(table[mode]):
            raise ValueError(f"{len(counts[mode])} {mode} counts against {len(table[mode])} in the table")
        differences += [abs(int(ours) - int(theirs)) for ours, theirs in zip(counts[mode], table[mode])]
    if not differences:
        raise ValueError("no counts to compare")
    return max(differences)


# MODEL BENCH

PRESET_FIGURES = ("cursor_less_isi_mvppd", "eye_mvppd", "edge_spread_ui", "timing_margin_ui")
PICK_FIGURES = ("timing_margin_ui", "edge_spread_ui", "eye_mvppd")


def corner_figures(far_by_mode, codes_by_mode, vdd, corner, folder, presets_file=PRESETS_FILE,
                   table_file=TABLE_FILE):
    """Figures of the presets at one corner, both modes: each preset's eye without crosstalk and with
    both aggressors at their worst phase, edge spread and 1e-12 timing margin (peak distortion, on
    the driver's T/2 taps), S from the table, its three-phase count at the ranking threshold and its
    verify count; the preset that the smallest count picks, its verify count beside the mode's
    reference count, and the picked set's stretch figures; the largest difference from the committed
    table, ranking and verify counts alike (at slow also from the reference counts of the preset
    table).

    Every preset reuses the far-end edges simulated with preset 0. The counts and figures are
    written to folder/counts.json before the table is read, so that a table of another shape can
    be generated again."""
    from model import compare

    stored = read_presets(presets_file)
    sigma = stored["noise_mv_rms"] * 1e-3
    victim, aggressors = window_patterns()
    found, reference, figures = {}, {}, []
    for mode in MODES:
        entry = stored[f"{mode}_mode"]
        if mode not in far_by_mode:
            raise ValueError(f"no {mode} edges at {corner}")
        far = far_by_mode[mode]
        if [int(value) for value in fir.weights(codes_by_mode[mode])] != \
                [int(value) for value in fir.weights(entry["presets"][0])]:
            raise ValueError(f"the {mode} edges were simulated with a set other than preset 0 of {presets_file}")
        time, pulses = crosstalk_pulses(mode, far, vdd)
        threshold = entry["threshold_mv"] * 1e-3
        crosstalk = compare.worst_crosstalk(mode, far, vdd)
        windows, sets = [], []
        for index, code in enumerate(entry["presets"]):
            weights = fir.weights(code)
            windows.append(window(far, weights, victim, time, pulses, aggressors))
            sets.append(compare.set_figures(far, weights, crosstalk, fir.UI / 2))
            figures += [(f"{mode}_preset{index}_{key}", sets[-1][key]) for key in PRESET_FIGURES]
            figures.append((f"{mode}_preset{index}_sum_abs", float(code["S"])))
        found[mode] = [window_count(samples, threshold, sigma) for samples in windows]
        found[f"{mode}_verify"] = [verify_count(samples, mode, sigma) for samples in windows]
        figures += [(f"{mode}_preset{index}_count", count) for index, count in enumerate(found[mode])]
        figures += [(f"{mode}_preset{index}_verify_count", count)
                    for index, count in enumerate(found[f"{mode}_verify"])]
        chosen = pick(found[mode])
        figures.append((f"{mode}_train_preset", chosen))
        figures += [(f"{mode}_pick_{key}", sets[chosen][key]) for key in PICK_FIGURES]
        figures.append((f"{mode}_pick_verify_count", found[f"{mode}_verify"][chosen]))
        if corner == "slow":
            reference[mode] = reference_count(windows[0], mode, sigma)
        figures.append((f"{mode}_verify_reference_count", reference.get(mode, entry["verify_reference_count"])))

    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "counts.json").write_text(json.dumps({"corner": corner, "counts": found,
                                                          "figures": dict(figures)}) + "\n")

    lengths = {mode: len(found[mode]) for mode in MODES}
    difference = max(table_diff({mode: found[mode] for mode in MODES}, read_table(table_file, corner, lengths)),
                     table_diff({mode: found[f"{mode}_verify"] for mode in MODES},
                                read_table(table_file, corner, lengths, verify=True)))
    if reference:
        difference = max(difference, max(abs(reference[mode] - stored[f"{mode}_mode"]["verify_reference_count"])
                                         for mode in MODES))
    figures.append(("train_table_diff", difference))
    return figures
