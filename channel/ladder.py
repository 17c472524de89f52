import math
import sys
from pathlib import Path

import numpy as np
import scipy.optimize

from model import channel

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "channel"
NEAR = ("a1p", "a1n", "vp", "vn", "a2p", "a2n")
FAR = tuple("f" + port for port in NEAR)
FIT_POINTS = 200


# BRANCH FITS

def _poles(values, count):
    low, high = values["fit_band"]
    return np.geomspace(low / 2, high * 2, count)


def fit_skin(values):
    """Parallel R-L branches in series, sum of R jw tau / (1 + jw tau), against Rs sqrt(f) (1 + j).

    Returns (resistance per metre, time constant) for each branch."""
    freq = np.geomspace(*values["fit_band"], FIT_POINTS)
    poles = _poles(values, values["skin_poles"])
    if values["rs"] == 0:
        return [(0.0, 1 / (2 * math.pi * pole)) for pole in poles]
    taus = 1 / (2 * np.pi * poles)
    jwt = 1j * 2 * np.pi * freq[:, None] * taus[None, :]
    basis = jwt / (1 + jwt)
    target = channel.skin_impedance(values, freq)
    weight = 1 / (values["rdc"] + np.abs(target))
    matrix = np.vstack([basis.real * weight[:, None], basis.imag * weight[:, None]])
    rhs = np.concatenate([target.real * weight, target.imag * weight])
    resistance, _ = scipy.optimize.nnls(matrix, rhs)
    return list(zip(resistance, taus))


def fit_dielectric(values):
    """Share of each capacitor left plain and series R-C branches beside it, so that
    c_plain + sum c / (1 + jw tau) follows the constant-loss-angle permittivity.

    Returns (c_plain, [(c, tau), ...]) as shares of the capacitance at the reference frequency."""
    freq = np.geomspace(*values["fit_band"], FIT_POINTS)
    poles = _poles(values, values["dielectric_poles"])
    taus = 1 / (2 * np.pi * poles)
    if values["tan_delta"] == 0:
        return 1.0, [(0.0, tau) for tau in taus]
    target = channel.dielectric_factor(values, freq) / (2j * np.pi * freq)
    basis = np.hstack([np.ones((len(freq), 1)), 1 / (1 + 2j * np.pi * freq[:, None] * taus[None, :])])
    # Weight the loss part by 1/tan_delta and the capacitance part ten times less, because a
    # 0.1 % capacitance error moves the long channel's delay by several picoseconds.
    real_weight, imag_weight = 10.0, 1 / values["tan_delta"]
    matrix = np.vstack([basis.real * real_weight, basis.imag * imag_weight])
    rhs = np.concatenate([target.real * real_weight, target.imag * imag_weight])
    shares, _ = scipy.optimize.nnls(matrix, rhs)
    return shares[0], list(zip(shares[1:], taus))


# NETLIST

def _number(value):
    return f"{value:.6g}"


class _Writer:
    def __init__(self):
        self.lines = []
        self.count = 0

    def add(self, kind, *fields):
        self.count += 1
        self.lines.append(f"{kind}{self.count} " + " ".join(str(f) for f in fields))


def _capacitors(values):
    """SPICE capacitors per metre from the Maxwell matrix: (node index or None for ground, other, farads)."""
    maxwell = values["capacitance"]
    result = []
    for i in range(channel.CONDUCTORS):
        result.append((i, None, float(maxwell[i].sum())))
        for j in range(i + 1, channel.CONDUCTORS):
            if abs(maxwell[i, j]) > 1e-6 * maxwell[i, i]:
                result.append((i, j, float(-maxwell[i, j])))
    return result


def subcircuit(name, values):
    """The coupled RLGC ladder as a .subckt text."""
    sections = values["sections"]
    every = values["loss_every"]
    piece = values["length"] / sections
    skin = fit_skin(values)
    plain, branches = fit_dielectric(values)
    capacitors = _capacitors(values)
    inductance = values["inductance"]
    conductors = channel.CONDUCTORS
    places = channel.connector_boundaries(values)
    damping = channel.damper(values)

    def node(boundary, i, side=""):
        if boundary == 0:
            return NEAR[i]
        if boundary == sections:
            return FAR[i]
        return f"n{boundary}{side}_{i}"

    writer = _Writer()
    writer.lines.append(f".subckt channel_{name} " + " ".join(NEAR + FAR))

    for boundary in range(sections + 1):
        weight = 0.5 if boundary in (0, sections) else 1.0
        here = [node(boundary, i) for i in range(conductors)]

        # PLAIN CAPACITANCE
        for i, j, farads in capacitors:
            other = "0" if j is None else here[j]
            writer.add("C", here[i], other, _number(farads * piece * weight * plain))

        # DIELECTRIC BRANCHES
        if boundary % every == 0:
            share = every * weight
            for i, j, farads in capacitors:
                other = "0" if j is None else here[j]
                for k, (fraction, tau) in enumerate(branches):
                    if fraction <= 0:
                        continue
                    inner = f"d{boundary}_{i}_{'g' if j is None else j}_{k}"
                    cap = farads * piece * share * fraction
                    writer.add("C", here[i], inner, _number(cap))
                    writer.add("R", inner, other, _number(tau / cap))

        # CONNECTOR
        if boundary in places:
            connector = places[boundary]
            after = [node(boundary, i, "c") for i in range(conductors)]
            for i in range(conductors):
                writer.add("C", here[i], "0", _number(connector["capacitance"] / 2))
                writer.add("L", here[i], after[i], _number(connector["inductance"]))
                writer.add("C", after[i], "0", _number(connector["capacitance"] / 2))
                here[i] = after[i]

        if boundary == sections:
            break

        # SERIES BRANCH
        lossy = (boundary + 1) % every == 0
        names = []
        for i in range(conductors):
            start = here[i]
            end = node(boundary + 1, i)
            middle = f"s{boundary}_{i}_0" if lossy else end
            writer.add("L", start, middle, _number(inductance[i, i] * piece))
            names.append(f"L{writer.count}")
            if damping is not None:
                inner = f"r{boundary}_{i}"
                writer.add("R", start, inner, _number(damping[0]))
                writer.add("C", inner, middle, _number(damping[1]))
            if not lossy:
                continue
            length = every * piece
            point = middle
            for k, (ohms, tau) in enumerate(skin):
                if ohms <= 0:
                    continue
                following = f"s{boundary}_{i}_{k + 1}"
                writer.add("R", point, following, _number(ohms * length))
                writer.add("L", point, following, _number(ohms * length * tau))
                point = following
            if values["rdc"] > 0:
                writer.add("R", point, end, _number(values["rdc"] * length))
            else:
                writer.add("R", point, end, "1e-6")
        for i in range(conductors):
            for j in range(i + 1, conductors):
                # Zero couplings are written too, because ngspice notes every incomplete K set
                coupling = inductance[i, j] / math.sqrt(inductance[i, i] * inductance[j, j])
                writer.add("K", names[i], names[j], _number(coupling))

    writer.lines.append(f".ends channel_{name}")
    return "\n".join(writer.lines) + "\n"


def write(name, folder=OUTPUT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(subcircuit(name, channel.parameters(name)))
    return path


def main(arguments):
    names = arguments or list(channel.NAMES)
    for name in names:
        print(write(name))


if __name__ == "__main__":
    main(sys.argv[1:])
