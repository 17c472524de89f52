import resource
import sys

import numpy as np

from benches import sources, spice, tap_retimer
from benches.ser_8to2 import count_errors, crossings, circular_delay, expected_streams, leaf_netlist, run_folder
from benches.ser_8to2 import measure as measure_streams

DECK = spice.ROOT / "benches" / "clock_window.sp"
COLUMNS = ["even", "odd", "ci", "cib"] + [f"tap{tap}" for tap in range(5)]

# Each byte has unlike even and odd bits, and the second is the complement of the first, so every
# data pin switches. By bit 12 every retiming latch has passed a rise and a fall, so the taps are
# read no further.
BYTES = (0x4B, 0xB4)
TAP_BITS = 12

# SCAN
STEP_PS = 10  # first step from a guessed edge, doubled until the verdict changes
RESOLUTION_PS = 10
COARSE_PS = 160  # grid on which a passing shift is sought when the bench phase fails
LIMIT_PS = 800  # one I period: further out a whole pair moves to another capture edge



class NoWindow(RuntimeError):
    pass


# WINDOW SEARCH
def find_edge(passes, inside, guess, direction, step=STEP_PS, resolution=RESOLUTION_PS, limit=LIMIT_PS):
    """Last passing shift beyond `inside` towards `direction` (+1 or -1), within resolution of a failing one.

    `inside` is known to pass. The search starts at `guess` and moves by steps that double until the
    verdict changes, then bisects.
    """
    if guess is None or (guess - inside) * direction <= 0:
        guess = inside + direction * step
    guess = max(-limit, min(limit, guess))
    if passes(guess):
        last, failing, offset = guess, None, step
        while failing is None:
            if abs(last) >= limit:
                raise NoWindow(f"every shift from {inside:+g} to {last:+g} ps passes, so the window has no edge")
            trial = max(-limit, min(limit, last + direction * offset))
            if passes(trial):
                last = trial
            else:
                failing = trial
            offset *= 2
    else:
        last, failing, offset = None, guess, step
        while last is None:
            trial = failing - direction * offset
            if (trial - inside) * direction <= 0:
                last = inside
            elif passes(trial):
                last = trial
            else:
                failing = trial
            offset *= 2
    while abs(failing - last) > resolution:
        middle = (last + failing) / 2
        if passes(middle):
            last = middle
        else:
            failing = middle
    return last


def find_window(passes, early_guess=None, late_guess=None, coarse=COARSE_PS, limit=LIMIT_PS, **search):
    """Early and late edges of the passing window, each the last passing shift before a failing one.

    The scan starts at 0. If that fails it tries the middle of the guesses, then a grid of `coarse`.
    """
    candidates = [0]
    if early_guess is not None and late_guess is not None and early_guess < late_guess:
        candidates.append((early_guess + late_guess) / 2)
    count = int(limit // coarse)
    candidates += [sign * k * coarse for k in range(1, count + 1) for sign in (1, -1)]
    inside = next((shift for shift in candidates if abs(shift) <= limit and passes(shift)), None)
    if inside is None:
        raise NoWindow(f"no shift from {-count * coarse} to {count * coarse} ps passes")
    early = find_edge(passes, inside, early_guess, -1, limit=limit, **search)
    late = find_edge(passes, inside, late_guess, 1, limit=limit, **search)
    return early, late


def window_figures(early, late):
    if early > late:
        raise ValueError(f"early edge {early} after late edge {late}")
    return {"window_early_ps": early, "window_late_ps": late, "window_ps": late - early,
            "clock_margin_ps": min(-early, late)}


# BENCH
def include(shift, t_stop):
    """Corner, cells, sources and analysis for a shift of ck625, ck312 and the data against cki.

    The quadrature clocks move by -shift instead, which keeps ck625, ck312 and the bytes on the
    plan of benches/sources.py.
    """
    vdd = spice.corner()["vdd"]
    rise = sources.I_RISE - shift
    lines = [spice.header(), leaf_netlist(), spice.level("ser_8to2"), spice.level("tap_retimer"),
             f"vdd vdd 0 {vdd}", "* CLOCK SOURCES"]
    lines += sources._clock("cki", sources.I_PERIOD, rise, vdd)
    lines += sources._clock("ckib", sources.I_PERIOD, rise, vdd, inverted=True)
    lines += sources._clock("ckq", sources.I_PERIOD, rise + sources.PHASE_Q, vdd)
    lines += sources._clock("ckqb", sources.I_PERIOD, rise + sources.PHASE_Q, vdd, inverted=True)
    lines += sources._clock("ck625", sources.PERIOD_625, sources.I_RISE + sources.PHASE_625, vdd)
    lines += sources._clock("ck312", sources.PERIOD_312, sources.I_RISE + sources.PHASE_312, vdd)
    lines += sources.data_sources(BYTES, vdd)
    lines.append(f".tran 100p {t_stop:.6e}")
    return "\n".join(lines) + "\n"


def stop_time(shift):
    taps = sources.tap_bit_start(TAP_BITS, 4) + 2 * sources.UI - shift
    streams = sources.pair_start(len(BYTES) - 1, 3) + sources.I_PERIOD
    return max(taps, streams)


def buffer_delay(times, ci, vdd):
    instants, directions = crossings(times, ci, vdd / 2)
    return circular_delay(instants[directions > 0], sources.I_RISE, sources.I_PERIOD, 0.0)


def check(times, waves, shift, vdd):
    """Errors in even and odd and at the five final muxes, the tap bits read on the unshifted grid."""
    _, even, odd = measure_streams(times, waves["even"], waves["odd"], BYTES, vdd)
    even_expected, odd_expected = expected_streams(BYTES)
    stream_errors = count_errors(even, even_expected) + count_errors(odd, odd_expected)

    # Time as seen by the quadrature clocks, on which the tap grid is laid.
    local = times + shift
    clock_delay = buffer_delay(local, waves["ci"], vdd)
    bits = sources.serial_bits(BYTES)[:TAP_BITS]
    tap_errors, delays = 0, []
    for tap in range(5):
        try:
            delay, received = tap_retimer.tap_bits(local, waves[f"tap{tap}"], tap, len(bits),
                                                   clock_delay + 50e-12, vdd)
        except spice.SimulationError:
            # A tap output that never switches carries no bits.
            tap_errors += len(bits)
            continue
        tap_errors += count_errors(received, tap_retimer.expected_tap(bits, 0))
        delays.append(delay)
    misplaced = tap_retimer.misplaced_taps(delays) if delays else []
    return stream_errors, tap_errors + len(bits) * len(misplaced)


def simulate(shift, folder):
    vdd = spice.corner()["vdd"]
    folder = folder / f"shift_{shift:+.1f}ps"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "clock_window.inc").write_text(include(shift * 1e-12, stop_time(shift * 1e-12)))
    spice.run(DECK.read_text(), folder, "window")
    times, columns = spice.read_wrdata(folder / "window.data", len(COLUMNS))
    waves = dict(zip(COLUMNS, columns))
    figures = {}
    if shift == 0:
        data_edges = np.concatenate([crossings(times, waves[name], vdd / 2)[0] for name in ("even", "odd")])
        instants, directions = crossings(times, waves["cib"], vdd / 2)
        setup, hold = tap_retimer.first_latch_margins(data_edges[data_edges > sources.pair_start(0, 0)],
                                                      instants[directions < 0])
        figures = {"setup_ps": setup * 1e12, "hold_ps": hold * 1e12,
                   "clk_buf_delay_ps": buffer_delay(times, waves["ci"], vdd) * 1e12}
    return check(times, waves, shift * 1e-12, vdd), figures


def run(folder=None):
    folder = folder or run_folder("clock")
    results, extra = {}, {}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    def passes(shift):
        if shift not in results:
            (stream_errors, tap_errors), figures = simulate(shift, folder)
            results[shift] = stream_errors + tap_errors
            extra.update(figures)
            verdict = "pass" if not results[shift] else "fail"
            print(f"shift {shift:+7.1f} ps: {verdict}, {stream_errors} stream and {tap_errors} tap errors",
                  flush=True)
        return results[shift] == 0

    # The first retiming latches take their bit roughly one clk_buf delay before cib falls, so the
    # first trial at each edge is the margin at the bench phase less that delay. The late edge at
    # slow lies further in and costs a few more runs.
    passes(0)
    buffer_delay = extra["clk_buf_delay_ps"]
    early, late = find_window(passes, early_guess=round(-extra["hold_ps"] - buffer_delay),
                              late_guess=round(extra["setup_ps"] - buffer_delay))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = window_figures(early, late)
    figures.update(extra)
    figures["runs"] = len(results)
    figures["cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return figures


def main():
    print(f"corner {spice.corner_name()}, ck625 {sources.PHASE_625 * 1e12:.0f} ps and ck312 "
          f"{sources.PHASE_312 * 1e12:.0f} ps after an I rise")
    try:
        figures = run()
    except NoWindow as error:
        sys.exit(f"clock: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
