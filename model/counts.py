import json
import math
from pathlib import Path

import numpy as np
from scipy.special import ndtr

from model import budget, edges, fir, measure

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

class Window:
    """Noiseless far-end samples of the 4096 window bits of one code set, each bit taken at the
    instant of the window's largest eye height."""

    def __init__(self, margins, height_v, width_ui, phase_s):
        self.margins = np.asarray(margins, dtype=float)
        self.height_v = float(height_v)
        self.width_ui = float(width_ui)
        self.phase_s = float(phase_s)


def sample_window(time, volts, bits, first_peak, run_in=RUN_IN_BITS, count=WINDOW_BITS, phases=PHASES):
    """Window of a far-end waveform whose bit k peaks near first_peak + k UI.

    Each bit of the window is looked at over one UI centred on its peak, the eye height at each
    instant is the lowest one less the highest zero, and every bit is sampled at the instant of the
    largest height. A margin is the sample times +1 for a sent one and -1 for a zero.
    """
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 1 or bits.size < run_in + count:
        raise ValueError(f"{bits.size} bits given, {run_in + count} needed for the window")
    window = bits[run_in:run_in + count]
    t_first = first_peak + (run_in - 0.5) * UI
    if t_first < time[0] or t_first + (count + 1) * UI > time[-1]:
        raise ValueError("the waveform does not cover the window")
    offsets, heights = measure.eye_scan(time, volts, window, UI, t_first, phases)
    best = int(np.argmax(heights))
    instants = t_first + offsets[best] + UI * np.arange(count)
    signs = 2 * window - 1
    margins = signs * np.interp(instants, time, volts)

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
    corner) counts at least one bit. It lies near the half eye of the best preset at its best corner,
    so the counts of every other preset and corner grow from there as their eyes close."""
    sets = [np.asarray(margins, dtype=float) for margins in margin_sets]
    if not sets:
        raise ValueError("the threshold needs the windows of the presets")
    for millivolts in range(1, largest_mv + 1):
        if all(expected_count(margins, millivolts * 1e-3, sigma_v) >= 1 for margins in sets):
            return float(millivolts)
    raise ValueError(f"no threshold up to {largest_mv} mV counts a bit in every window")


def fail_count(samples, limit_v, threshold_v, sigma_v):
    """Count of a window's samples scaled about zero until its eye is limit_v."""
    if not samples.height_v > 0:
        raise ValueError("the window's eye is closed, so it cannot be scaled to the limit")
    return expected_count(samples.margins * limit_v / samples.height_v, threshold_v, sigma_v)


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
    for key in ("threshold_mv", "fail_count"):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{source}: {mode} {key} is {value!r}")
    for index, code in enumerate(presets):
        try:
            fir.weights(code)
        except ValueError as error:
            raise ValueError(f"{source}: {mode} preset {index}: {error}") from None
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


def read_table(path, corner, lengths):
    """{mode: [count, ...]} of one corner from the committed count table, each list as long as
    lengths[mode]; raises on a missing file, corner or mode or a list of another length."""
    path = Path(path)
    stored = _window_file(path, "make counts")
    corners = stored.get("corners")
    if not isinstance(corners, dict) or not isinstance(corners.get(corner), dict):
        raise ValueError(f"{path} has no counts at {corner}")
    found = {}
    for mode, length in lengths.items():
        counts = corners[corner].get(mode)
        if not isinstance(counts, list):
            raise ValueError(f"{path} has no {mode} counts at {corner}")
        if len(counts) != length:
            raise ValueError(f"{path} holds {len(counts)} {mode} counts at {corner}, the table {length} presets")
        if any(isinstance(count, bool) or not isinstance(count, int) or count < 0 for count in counts):
            raise ValueError(f"{path}: {mode} counts at {corner} are not whole numbers")
        found[mode] = counts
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

def corner_figures(far_by_mode, codes_by_mode, vdd, corner, folder, presets_file=PRESETS_FILE,
                   table_file=TABLE_FILE):
    """Figures of the preset counts at one corner: every preset's count of both modes, the preset
    that the smallest count picks, and the largest difference from the committed table (at slow
    also from the failing counts of the preset table). The counts are written to folder/counts.json
    before the table is read, so that a table of another shape can be generated again."""
    stored = read_presets(presets_file)
    sigma = stored["noise_mv_rms"] * 1e-3
    victim, aggressors = window_patterns()
    found, failing, figures = {}, {}, []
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
        windows = [window(far, fir.weights(code), victim, time, pulses, aggressors) for code in entry["presets"]]
        found[mode] = [expected_count(samples.margins, threshold, sigma) for samples in windows]
        figures += [(f"{mode}_preset{index}_count", count) for index, count in enumerate(found[mode])]
        figures.append((f"{mode}_train_preset", pick(found[mode])))
        if corner == "slow":
            failing[mode] = fail_count(windows[0], LIMIT_EYE_MVPPD[mode] * 1e-3, threshold, sigma)
            figures.append((f"{mode}_fail_count", failing[mode]))

    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "counts.json").write_text(json.dumps({"corner": corner, "counts": found}) + "\n")

    table = read_table(table_file, corner, {mode: len(values) for mode, values in found.items()})
    difference = table_diff(found, table)
    if failing:
        difference = max(difference, max(abs(failing[mode] - stored[f"{mode}_mode"]["fail_count"]) for mode in MODES))
    figures.append(("train_table_diff", difference))
    return figures
