from benches import spice

# TIMING
UI = 400e-12
I_PERIOD = 2 * UI
PERIOD_625 = 4 * UI
PERIOD_312 = 8 * UI
EDGE = 50e-12
SOURCE_OHMS = 50

I_RISE = 1.0e-9  # first rising edge of I at its source
PHASE_Q = 200e-12  # Q after I

# One setting for every corner, in the middle of the window in which ck625 and ck312 can move
# together against cki at tt, slow, fast and the four crossings (clock window bench). The first
# ser_mux2 stage switches about half a ck625 period from the rise that samples it.
PHASE_625 = 110e-12  # a ck625 rise after an I rise
PHASE_312 = 840e-12  # a ck312 rise after an I rise

# The data buffers take about this long at tt, so a byte is applied this much ahead of the middle
# of the ck312 period that the first ser_mux2 latches sample it in.
BUFFER_ADVANCE = 60e-12
FIRST_BYTE_TIME = I_RISE + PHASE_312 - PERIOD_312 / 2 - BUFFER_ADVANCE


# SAMPLING PLAN
def sample_312(byte):
    """Rising ck312 edge at the source on which the first stage samples byte number `byte`."""
    return I_RISE + PHASE_312 + byte * PERIOD_312


def sample_625(byte):
    """Rising ck625 edge at the source on which the second stage samples the first two pairs of a byte.

    It is the first ck625 rise at least half a ck312 period after the first stage has switched.
    """
    first = sample_312(byte) + PERIOD_312 / 2 + PERIOD_625 / 2
    offset = (first - I_RISE - PHASE_625) % PERIOD_625
    return first + (PERIOD_625 - offset) % PERIOD_625


def pair_start(byte, pair):
    """Source clock edge that launches even bit 2 pair and odd bit 2 pair + 1 on even and odd."""
    return sample_625(byte) + PERIOD_625 / 2 + pair * I_PERIOD


def retime_edge(byte, pair):
    """I rise at the source on which the first retiming latches capture that pair.

    It is the first I rise at least half an I period after the pair is launched.
    """
    first = pair_start(byte, pair) + I_PERIOD / 2
    offset = (first - I_RISE) % I_PERIOD
    return first + (I_PERIOD - offset) % I_PERIOD


def tap_bit_start(index, tap):
    """Select clock edge at the source that starts serial bit `index` at the output of tap `tap`."""
    byte, bit = divmod(index, 8)
    return retime_edge(byte, bit // 2) + (bit % 2) * UI + tap * UI / 2


# Bench aggressors switch on the grid of the main tap's bits at the clock sources. The pad follows
# by the clock-to-pad delay of the slice.
AGGRESSOR_T0 = tap_bit_start(0, 2)


# SOURCES
def pwl_points(bits, ui, t0, vlow, vhigh, edge):
    """Corners of an NRZ waveform, bit k held from t0 + k ui to t0 + (k + 1) ui.

    Edges are centred on the bit boundaries. The waveform sits at vlow before t0.
    """
    if not len(bits):
        raise ValueError("no bits")
    points = [(0.0, vlow)]
    level = vlow
    for k, bit in enumerate(bits):
        if bit not in (0, 1):
            raise ValueError(f"bit {bit!r} is not 0 or 1")
        target = vhigh if bit else vlow
        if target != level:
            middle = t0 + k * ui
            points.append((middle - edge / 2, level))
            points.append((middle + edge / 2, target))
            level = target
    return points


def pwl_bits(node, bits, ui, t0, vlow, vhigh, edge):
    """PWL source on `node` to ground, with the corners of pwl_points."""
    try:
        points = pwl_points(bits, ui, t0, vlow, vhigh, edge)
    except ValueError as error:
        raise ValueError(f"{node}: {error}") from None
    text = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
    return f"v{node} {node} 0 pwl({text})"


def _clock(name, period, rise, vdd, inverted=False):
    low, high = (vdd, 0) if inverted else (0, vdd)
    delay = rise - EDGE / 2
    width = period / 2 - EDGE
    return [f"v{name} {name}_source 0 pulse({low} {high} {delay:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{width:.6e} {period:.6e})",
            f"r{name} {name}_source {name} {SOURCE_OHMS}"]


def clock_sources(vdd):
    """List of SPICE lines driving cki ckib ckq ckqb ck625 ck312 through 50 Ohm with 50 ps edges."""
    lines = ["* CLOCK SOURCES"]
    lines += _clock("cki", I_PERIOD, I_RISE, vdd)
    lines += _clock("ckib", I_PERIOD, I_RISE, vdd, inverted=True)
    lines += _clock("ckq", I_PERIOD, I_RISE + PHASE_Q, vdd)
    lines += _clock("ckqb", I_PERIOD, I_RISE + PHASE_Q, vdd, inverted=True)
    lines += _clock("ck625", PERIOD_625, I_RISE + PHASE_625, vdd)
    lines += _clock("ck312", PERIOD_312, I_RISE + PHASE_312, vdd)
    return lines


def data_sources(byte_values, vdd, supply="vdd"):
    """List of SPICE lines driving d0..d7 from PWL sources through 50 Ohm and kit sg13g2_buf_2 cells.

    Byte number i is applied at FIRST_BYTE_TIME + i PERIOD_312, bit k of it on d<k>. The buffers run
    from nets `supply` and 0.
    """
    if not byte_values:
        raise ValueError("no bytes")
    for value in byte_values:
        if not 0 <= value <= 255:
            raise ValueError(f"byte {value!r} out of range")
    lines = ["* DATA SOURCES", f'.include "{spice.STDCELLS}"']
    for k in range(8):
        bits = [(value >> k) & 1 for value in byte_values]
        lines.append(pwl_bits(f"d{k}_source", bits, PERIOD_312, FIRST_BYTE_TIME, 0, vdd, EDGE))
        lines.append(f"rd{k} d{k}_source d{k}_pin {SOURCE_OHMS}")
        lines.append(f"xbuffer{k} d{k} d{k}_pin {supply} 0 sg13g2_buf_2")
    return lines


def serial_bits(byte_values):
    """Bits in line order, d[0] of the first byte first."""
    return [(value >> k) & 1 for value in byte_values for k in range(8)]
