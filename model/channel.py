import functools
import math
import tomllib
from pathlib import Path

import numpy as np
import scipy.linalg
import skrf

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "channel"
NAMES = ("long", "short")
PORTS = ("a1p", "a1n", "vp", "vn", "a2p", "a2n")
CONDUCTORS = len(PORTS)
Z0 = 50.0                       # single-ended reference, 100 Ohm differential
LOAD_CAPACITANCE = 200e-15      # far end, each line to ground
F_REFERENCE = 1.25e9
F_CEILING = 40e9                # the far-end response above this is taken as zero
UI = 400e-12
EDGE = 50e-12

PAIRS = {"victim": (2, 3), 1: (0, 1), 2: (4, 5)}


# PARAMETERS

def parameters(name, folder=FOLDER):
    """The channel's parameter file as a dict with numpy matrices in SI units."""
    path = Path(folder) / f"{name}.toml"
    if not path.is_file():
        raise FileNotFoundError(f"no channel parameter file {path}")
    with open(path, "rb") as handle:
        raw = tomllib.load(handle)
    return check(raw, str(path))


def check(raw, source="parameters"):
    """Validate a raw parameter dict and convert it to SI units."""
    try:
        line = raw["line"]
        values = dict(
            length=float(raw["length_m"]),
            sections=int(raw["ladder"]["sections"]),
            loss_every=int(raw["ladder"]["loss_every"]),
            skin_poles=int(raw["ladder"]["skin_poles"]),
            dielectric_poles=int(raw["ladder"]["dielectric_poles"]),
            fit_band=tuple(float(f) for f in raw["ladder"]["fit_band_hz"]),
            damper_resistance=float(raw["ladder"]["damper_ohm"]),
            damper_corner=float(raw["ladder"]["damper_corner"]),
            inductance=np.array(line["inductance_nh_per_m"], dtype=float) * 1e-9,
            capacitance=np.array(line["capacitance_pf_per_m"], dtype=float) * 1e-12,
            rdc=float(line["rdc_ohm_per_m"]),
            rs=float(line["rs_ohm_per_m_sqrt_ghz"]) / math.sqrt(1e9),
            tan_delta=float(line["tan_delta"]),
            connectors=[dict(position=float(c["position_m"]), inductance=float(c["series_nh"]) * 1e-9,
                             capacitance=float(c["shunt_pf"]) * 1e-12)
                        for c in raw.get("connector", [])],
        )
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{source}: bad or missing channel parameter ({error})") from error

    shape = (CONDUCTORS, CONDUCTORS)
    for key in ("inductance", "capacitance"):
        matrix = values[key]
        if matrix.shape != shape or not np.allclose(matrix, matrix.T, rtol=0, atol=1e-6 * np.abs(matrix).max()):
            raise ValueError(f"{source}: {key} must be a symmetric 6x6 matrix")
        if np.any(np.linalg.eigvalsh(matrix) <= 0):
            raise ValueError(f"{source}: {key} matrix is not positive definite")
    if values["length"] <= 0 or values["sections"] < 1 or values["loss_every"] < 1:
        raise ValueError(f"{source}: length and section counts must be positive")
    if values["sections"] % values["loss_every"]:
        raise ValueError(f"{source}: sections must be a multiple of loss_every")
    if min(values["rdc"], values["rs"], values["tan_delta"]) < 0:
        raise ValueError(f"{source}: negative loss parameter")
    if values["damper_resistance"] < 0 or (values["damper_resistance"] > 0 and not values["damper_corner"] > 0):
        raise ValueError(f"{source}: a damper needs a positive resistance and corner")
    for connector in values["connectors"]:
        if not 0 < connector["position"] < values["length"]:
            raise ValueError(f"{source}: connector outside the line")
    return values


def _resolve(channel):
    if isinstance(channel, str):
        return parameters(channel)
    if isinstance(channel, dict) and "inductance" in channel:
        return channel
    return check(channel)


# PER-UNIT-LENGTH LINE

def dielectric_exponent(tan_delta):
    """Exponent of the constant-loss-angle dielectric, Y = jwC (jw/jw_ref)^-exponent."""
    return 2.0 / math.pi * math.atan(tan_delta)


def skin_impedance(values, freq):
    """Skin-effect part of the series impedance, Rs sqrt(f) (1 + j), per metre."""
    freq = np.asarray(freq, dtype=float)
    return values["rs"] * np.sqrt(freq) * (1 + 1j)


def dielectric_factor(values, freq):
    """Shunt admittance per farad of capacitance, so that Y = factor * C."""
    freq = np.asarray(freq, dtype=float)
    omega = 2 * np.pi * freq
    exponent = dielectric_exponent(values["tan_delta"])
    with np.errstate(divide="ignore", invalid="ignore"):
        factor = 1j * omega * (freq / F_REFERENCE) ** (-exponent) * np.exp(-0.5j * math.pi * exponent)
    return np.where(freq > 0, factor, 0)


def series_impedance(values, freq):
    freq = np.asarray(freq, dtype=float)
    diagonal = values["rdc"] + skin_impedance(values, freq)
    omega = 2 * np.pi * freq
    return (diagonal[:, None, None] * np.eye(CONDUCTORS)
            + 1j * omega[:, None, None] * values["inductance"])


def shunt_admittance(values, freq):
    return dielectric_factor(values, freq)[:, None, None] * values["capacitance"]


# S-PARAMETER ALGEBRA

def chain_to_s(chain):
    """12-port S (near ports then far ports) from a chain matrix [V1, I1] = T [V2, I2]."""
    n = CONDUCTORS
    a, b = chain[..., :n, :n], chain[..., :n, n:]
    c, d = chain[..., n:, :n], chain[..., n:, n:]
    eye = np.broadcast_to(np.eye(n), a.shape)
    p = np.block([[a + Z0 * c, -(b + Z0 * d)], [eye, Z0 * eye]])
    q = np.block([[a - Z0 * c, -b + Z0 * d], [eye, -Z0 * eye]])
    return np.linalg.solve(p.swapaxes(-1, -2), q.swapaxes(-1, -2)).swapaxes(-1, -2)


def star(first, second):
    """Cascade two 12-port S matrices, far ports of the first onto near ports of the second."""
    n = CONDUCTORS
    a11, a12, a21, a22 = first[..., :n, :n], first[..., :n, n:], first[..., n:, :n], first[..., n:, n:]
    b11, b12, b21, b22 = second[..., :n, :n], second[..., :n, n:], second[..., n:, :n], second[..., n:, n:]
    eye = np.eye(n)
    toward_b = np.linalg.solve(eye - a22 @ b11, a21)
    toward_a = np.linalg.solve(eye - b11 @ a22, b12)
    s11 = a11 + a12 @ b11 @ toward_b
    s21 = b21 @ toward_b
    s12 = a12 @ toward_a
    s22 = b22 + b21 @ a22 @ toward_a
    return np.block([[s11, s12], [s21, s22]])


def line_s(values, freq, length):
    """Exact multiconductor line of the given length: short pieces from the matrix exponential,
    doubled up by cascading, because the chain matrix of the whole line is too ill-conditioned."""
    freq = np.asarray(freq, dtype=float)
    z = series_impedance(values, freq)
    y = shunt_admittance(values, freq)
    velocity = 1 / math.sqrt(np.max(np.linalg.eigvals(values["inductance"] @ values["capacitance"]).real))
    phase = 2 * np.pi * max(float(np.max(freq)), 1e6) / velocity * length
    doublings = max(0, math.ceil(math.log2(phase / 0.5)))
    piece = length / 2 ** doublings
    zero = np.zeros_like(z)
    generator = np.block([[zero, z], [y, zero]]) * piece
    s = chain_to_s(scipy.linalg.expm(generator))
    for _ in range(doublings):
        s = star(s, s)
    return s


def lumped_s(freq, series_inductance, shunt_capacitance):
    """A connector: shunt C/2, series L, shunt C/2 on every conductor, uncoupled."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    n = len(omega)
    eye = np.eye(CONDUCTORS)
    z = (1j * omega * series_inductance)[:, None, None] * eye
    y = (0.5j * omega * shunt_capacitance)[:, None, None] * eye
    one = np.broadcast_to(eye, (n, CONDUCTORS, CONDUCTORS))
    chain = np.block([[one + z @ y, z], [2 * y + y @ z @ y, one + y @ z]])
    return chain_to_s(chain)


# DAMPERS

def section_cutoff(values):
    """Cutoff frequency of the ladder's sections, 1 / (pi sqrt(L C)) from the largest self
    inductance and capacitance of a section, where an undamped ladder rings after every edge."""
    piece = values["length"] / values["sections"]
    inductance = np.max(np.diag(values["inductance"])) * piece
    capacitance = np.max(np.diag(values["capacitance"])) * piece
    return 1 / (math.pi * math.sqrt(inductance * capacitance))


def damper(values):
    """(ohms, farads) of the series R-C across each section's inductance, or None without one."""
    ohms = values["damper_resistance"]
    if ohms == 0:
        return None
    corner = values["damper_corner"] * section_cutoff(values)
    return ohms, 1 / (2 * math.pi * corner * ohms)


def section_series_impedance(values, freq, piece):
    """Series impedance of one section: the coupled inductance with a damper across each
    conductor's, then the skin and DC resistance."""
    freq = np.asarray(freq, dtype=float)
    omega = 2 * np.pi * freq
    loss = (values["rdc"] + skin_impedance(values, freq)) * piece
    inductive = 1j * omega[:, None, None] * values["inductance"] * piece
    parts = damper(values)
    if parts is not None:
        ohms, farads = parts
        branch = 1j * omega * farads / (1 + 1j * omega * ohms * farads)
        admittance = np.linalg.inv(inductive) + branch[:, None, None] * np.eye(CONDUCTORS)
        inductive = np.linalg.inv(admittance)
    return inductive + loss[:, None, None] * np.eye(CONDUCTORS)


def section_s(values, freq, piece):
    """One symmetric (pi) section of the ladder: shunt Y/2, series Z, shunt Y/2, with the continuous
    skin and dielectric terms evaluated at each frequency."""
    z = section_series_impedance(values, freq, piece)
    y = shunt_admittance(values, freq) * piece
    one = np.broadcast_to(np.eye(CONDUCTORS), z.shape)
    chain = np.block([[one + z @ y / 2, z], [y + y @ z @ y / 4, one + y @ z / 2]])
    return chain_to_s(chain)


def repeat(s, count):
    """count identical pieces in cascade, by repeated doubling."""
    result = None
    while count:
        if count & 1:
            result = s if result is None else star(result, s)
        count >>= 1
        if count:
            s = star(s, s)
    return result


def connector_boundaries(values):
    """Section boundary of each connector, as the ladder places it."""
    piece = values["length"] / values["sections"]
    places = {}
    for connector in values["connectors"]:
        boundary = round(connector["position"] / piece)
        if not 0 < boundary < values["sections"] or boundary in places:
            raise ValueError(f"connector at {connector['position']} m has no free section boundary")
        places[boundary] = connector
    return places


def channel_s(values, freq, exact=False):
    """12-port S of the whole channel with its connectors: the lumped ladder that the netlist
    realises (continuous loss terms in every section), or with exact=True the distributed line."""
    freq = np.asarray(freq, dtype=float)
    piece = values["length"] / values["sections"]
    section = None if exact else section_s(values, freq, piece)
    places = connector_boundaries(values)
    start = 0
    total = None
    for boundary in sorted(places) + [values["sections"]]:
        count = boundary - start
        part = line_s(values, freq, count * piece) if exact else repeat(section, count)
        total = part if total is None else star(total, part)
        if boundary in places:
            connector = places[boundary]
            total = star(total, lumped_s(freq, connector["inductance"], connector["capacitance"]))
        start = boundary
    return total


# NETWORK AND FIGURES

def network(name, freq=None):
    """skrf Network of the channel: ports a1p a1n vp vn a2p a2n at the near end, then the far end."""
    values = _resolve(name)
    if freq is None:
        freq = np.linspace(0, 20e9, 2001)
    freq = np.asarray(freq, dtype=float)
    s = channel_s(values, np.maximum(freq, 1.0))
    names = [f"{port}" for port in PORTS] + [f"f{port}" for port in PORTS]
    result = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=Z0,
                          name=name if isinstance(name, str) else "channel")
    result.port_names = names
    return result


def _differential(s, out_pair, in_pair, far=True):
    """Sdd between two pairs of the 12-port S (out at the far end, in at the near end)."""
    offset = CONDUCTORS if far else 0
    op, on = out_pair[0] + offset, out_pair[1] + offset
    ip, in_ = in_pair
    return 0.5 * (s[..., op, ip] - s[..., op, in_] - s[..., on, ip] + s[..., on, in_])


def sdd21(name, freq):
    """Complex differential insertion gain of the victim pair, 100 Ohm reference."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    s = channel_s(_resolve(name), np.maximum(freq, 1.0))
    return _differential(s, PAIRS["victim"], PAIRS["victim"])


def fext_db(name, freq):
    """Far-end crosstalk in dB from each aggressor pair (rows 1 and 2) into the victim pair."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    s = channel_s(_resolve(name), np.maximum(freq, 1.0))
    with np.errstate(divide="ignore"):
        return np.array([20 * np.log10(np.abs(_differential(s, PAIRS["victim"], PAIRS[k]))) for k in (1, 2)])


def loss_db(name, freq=F_REFERENCE):
    """Differential insertion loss as a positive dB figure."""
    return -20 * np.log10(np.abs(sdd21(name, freq)))


# TIME DOMAIN

def far_end_reflection(freq):
    """Reflection matrix of the far-end bench termination: 100 Ohm across each pair and
    LOAD_CAPACITANCE from every line to ground."""
    n = CONDUCTORS
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    admittance = np.zeros((len(omega), n, n), dtype=complex)
    for pair in PAIRS.values():
        for line in pair:
            admittance[:, line, line] = 1 / (2 * Z0) + 1j * omega * LOAD_CAPACITANCE
        admittance[:, pair[0], pair[1]] = admittance[:, pair[1], pair[0]] = -1 / (2 * Z0)
    unit = np.eye(n)
    return np.linalg.solve((unit + Z0 * admittance).transpose(0, 2, 1),
                           (unit - Z0 * admittance).transpose(0, 2, 1)).transpose(0, 2, 1)


def _terminated_transfer(values, freq, source_pair):
    """Far-end differential voltage of the victim over the open-circuit differential source
    voltage on source_pair, with 50 Ohm from every near-end line to ground and the bench
    termination at every far end."""
    s = channel_s(values, np.maximum(freq, 1.0))
    n = CONDUCTORS
    s21, s22 = s[..., n:, :n], s[..., n:, n:]
    gamma = far_end_reflection(freq)
    incident = np.zeros(n)
    incident[source_pair[0]], incident[source_pair[1]] = 0.25, -0.25   # a = (V/2) / (2 sqrt Z0), times sqrt Z0
    outgoing = np.linalg.solve(np.eye(n) - s22 @ gamma, (s21 @ incident)[..., None])[..., 0]
    volts = outgoing + (gamma @ outgoing[..., None])[..., 0]
    victim = PAIRS["victim"]
    return volts[:, victim[0]] - volts[:, victim[1]]


@functools.lru_cache(maxsize=16)
def _transfer(name, source, points, step):
    values = parameters(name) if isinstance(name, str) else name.values
    freq = np.fft.rfftfreq(points, step)
    inside = freq <= F_CEILING
    transfer = np.zeros(len(freq), dtype=complex)
    transfer[inside] = _terminated_transfer(values, freq[inside], PAIRS[source])
    return transfer


class _Frozen:
    """Hashable holder so that a parameter dict can go through the cache."""

    def __init__(self, values):
        self.values = values


def _response(channel, source, time, volts, settle):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2:
        raise ValueError("time and volts must be 1-D arrays of the same length")
    step = time[1] - time[0]
    if step <= 0 or not np.allclose(np.diff(time), step, rtol=1e-6, atol=1e-18):
        raise ValueError("time must be uniformly spaced and increasing")
    # Hold the last value for the settling time before the zero padding, so that the band
    # edge ringing of the return to zero stays clear of the window.
    hold = math.ceil(settle / step)
    points = 1 << math.ceil(math.log2(len(time) + 2 * hold))
    key = channel if isinstance(channel, str) else _Frozen(_resolve(channel))
    transfer = _transfer(key, source, points, step)
    held = np.concatenate([volts - volts[0], np.full(hold, volts[-1] - volts[0])])
    spectrum = np.fft.rfft(held, points)
    return volts[0] * float(transfer[0].real) + np.fft.irfft(spectrum * transfer, points)[:len(time)]


def _settle(channel):
    values = _resolve(channel)
    delay = values["length"] * math.sqrt(np.max(np.linalg.eigvals(values["inductance"] @ values["capacitance"]).real))
    return max(64e-9, 8 * delay)


def far_end_pulse(name, time, volts):
    """Far-end differential voltage of the victim for a near-end open-circuit differential source
    waveform behind 100 Ohm (uniform time grid, starting from rest at volts[0])."""
    return _response(name, "victim", time, volts, _settle(name))


def far_end_fext_pulse(name, aggressor, time, volts):
    """Far-end differential voltage of the victim for a differential source waveform on aggressor 1 or 2."""
    if aggressor not in (1, 2):
        raise ValueError(f"aggressor must be 1 or 2, not {aggressor!r}")
    return _response(name, aggressor, time, volts, _settle(name))


# LADDER AGAINST THE MODEL

def pulse_source(time, start=100e-12, amplitude=1.0):
    """One-UI trapezoid with 50 ps edges, 400 ps between the half-amplitude points."""
    corners_t = [0, start, start + EDGE, start + UI, start + UI + EDGE]
    corners_v = [0, 0, amplitude, amplitude, 0]
    return np.interp(time, corners_t, corners_v, right=0.0), list(zip(corners_t, corners_v))


def ladder_file(name):
    """The generated ladder; a missing or stale file raises, so the check never runs on old values."""
    from channel import ladder

    path = ladder.OUTPUT / f"{name}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run python3 -m channel.ladder")
    if path.read_text() != ladder.subcircuit(name, parameters(name)):
        raise RuntimeError(f"{path} does not match channel/{name}.toml: run python3 -m channel.ladder")
    return path


def pulse_deck(name, path, points, step, corners):
    half = " ".join(f"{t:.6g} {v / 2:.6g}" for t, v in corners)
    minus = " ".join(f"{t:.6g} {-v / 2:.6g}" for t, v in corners)
    stop = (points - 1) * step
    lines = [
        f"* ladder pulse response, channel_{name}",
        f'.include "{path}"',
        f"vsp sp 0 pwl({half})",
        f"vsn sn 0 pwl({minus})",
        "rsp sp vp 50",
        "rsn sn vn 50",
    ]
    for port in ("a1p", "a1n", "a2p", "a2n"):
        lines.append(f"r{port} {port} 0 50")
    for pair in ("fa1", "fv", "fa2"):
        lines.append(f"r{pair} {pair}p {pair}n {2 * Z0:g}")
        lines += [f"c{pair}{side} {pair}{side} 0 {LOAD_CAPACITANCE:.6g}" for side in "pn"]
    lines += [
        f"xchannel a1p a1n vp vn a2p a2n fa1p fa1n fvp fvn fa2p fa2n channel_{name}",
        f".tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        ".control",
        "run",
        "linearize v(fvp) v(fvn)",
        "wrdata far.txt v(fvp) v(fvn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ladder_pulse_error_pct(name, folder, step=1e-12):
    """Largest difference between the ngspice ladder's far-end pulse and the model's, share of the peak."""
    from benches import spice

    folder = Path(folder)
    values = parameters(name)
    delay = values["length"] * math.sqrt(np.max(np.linalg.eigvals(values["inductance"] @ values["capacitance"]).real))
    points = int(round((2 * delay + 6e-9) / step)) + 1
    time = np.arange(points) * step
    volts, corners = pulse_source(time)
    spice.run(pulse_deck(name, ladder_file(name), points, step, corners), folder, f"pulse_{name}")
    simulated_time, (positive, negative) = spice.read_wrdata(folder / "far.txt", 2)
    simulated = np.interp(time, simulated_time, positive - negative)
    expected = far_end_pulse(name, time, volts)
    peak = np.max(np.abs(expected))
    if not peak > 0:
        raise RuntimeError(f"{name}: model pulse has no peak")
    return 100 * float(np.max(np.abs(simulated - expected))) / peak
