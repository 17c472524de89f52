import argparse
import sys
from pathlib import Path

import numpy as np

from benches import spice

ROOT = Path(__file__).resolve().parent.parent
TARGET_OHM = 50.0
LOAD_OHM = 50.0
CODES = 64
DATA = ["p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3", "p4", "n4"]
MAGNITUDES = [f"{tap}_m{bit}" for tap, bits in (("pre2", 4), ("pre1", 4), ("post1", 4), ("post2", 5))
              for bit in range(bits)]


def driver_ports():
    codes = [f"zpu{k}" for k in range(6)] + [f"zpd{k}" for k in range(6)]
    return DATA + MAGNITUDES + codes + ["oe", "txp", "txn", "vdd", "vss"]


def sweep_points():
    """Points of the code sweep as (level of each code bit, code or None).

    A step that sets any bit above bit 0 first stops with every changing bit 3/4 of the way.
    """
    def bits(code):
        return [(code >> bit) & 1 for bit in range(6)]

    points = []
    for code in range(CODES):
        if code and any(new > old for old, new in zip(bits(code - 1)[1:], bits(code)[1:])):
            points.append(([old + 0.75 * (new - old) for old, new in zip(bits(code - 1), bits(code))], None))
        points.append((bits(code), code))
    return points


def deck(folder):
    """Two DC sweeps of the trim code, txp high then txp low, pads loaded with 50 Ohm to vdd/2."""
    lines = ["* sst_driver output impedance", spice.header(), spice.netlist(), spice.level("sst_driver")]

    # SUPPLY AND TERMINATION
    lines += ["vdd vdd 0 {vdd}", "vss vss 0 0", "vcm cm 0 {vdd/2}",
              f"rtp txp cm {LOAD_OHM}", f"rtn txn cm {LOAD_OHM}",
              "xesdp txp vdd vss pad_esd", "xesdn txn vdd vss pad_esd"]

    # STATIC INPUTS THROUGH 50 OHM
    # The code is one swept source, split into bits, so each point starts from its neighbour's solution.
    # Under the mismatch sections a step that sets a pull-up bit above bit 0 failed to converge from
    # its neighbour, which cost a gmin-stepping operating point at about half the codes. The stop
    # on the way lets every step converge directly.
    for name in DATA:
        lines += [f"v{name} s{name} 0 0", f"r{name} s{name} {name} 50"]
    for name in MAGNITUDES:
        lines += [f"r{name} {name} vss 50"]
    lines.append("vcode code 0 0")
    points = sweep_points()
    for bit in range(6):
        table = ",".join(f"{index},{levels[bit]:g}" for index, (levels, _) in enumerate(points))
        lines += [f"bcode{bit} scode{bit} 0 v={{vdd}}*pwl(v(code),{table})",
                  f"rzpu{bit} scode{bit} zpu{bit} 50", f"rzpd{bit} scode{bit} zpd{bit} 50"]
    lines += ["voe soe 0 {vdd}", "roe soe oe 50"]
    lines.append("xdut " + " ".join(driver_ports()) + " sst_driver")

    # CODE SWEEPS
    vdd = spice.corner()["vdd"]
    control = [".control"]
    for high in (1, 0):
        for name in DATA:
            control.append(f"alter v{name} dc = {vdd if name.startswith('p') == bool(high) else 0}")
        control += [f"dc vcode 0 {len(points) - 1} 1", f"wrdata {Path(folder) / f'pads_{high}.txt'} v(txp) v(txn)"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def parse(folder, vdd):
    """Impedances from the swept pad levels: dict of arrays z_pu_txp, z_pd_txp, z_pu_txn, z_pd_txn."""
    points = sweep_points()
    rows = [index for index, (_, code) in enumerate(points) if code is not None]
    result = {}
    for high, up, down in ((1, "txp", "txn"), (0, "txn", "txp")):
        index, (txp, txn) = spice.read_wrdata(Path(folder) / f"pads_{high}.txt", 2)
        if len(index) != len(points) or not np.allclose(index, np.arange(len(points))):
            raise spice.SimulationError(f"sweep {high} does not hold the {len(points)} points of the {CODES} codes")
        pads = {"txp": txp[rows], "txn": txn[rows]}
        result[f"z_pu_{up}"] = pull_up_ohm(pads[up], vdd)
        result[f"z_pd_{down}"] = pull_down_ohm(pads[down], vdd)
    return {key: result[key] for key in ("z_pu_txp", "z_pd_txp", "z_pu_txn", "z_pd_txn")}


def pull_up_ohm(pad, vdd):
    pad = np.asarray(pad, dtype=float)
    current = (pad - vdd / 2) / LOAD_OHM
    if not np.all(current > 0):
        raise ValueError("a pad level does not pull up")
    return (vdd - pad) / current


def pull_down_ohm(pad, vdd):
    pad = np.asarray(pad, dtype=float)
    current = (vdd / 2 - pad) / LOAD_OHM
    if not np.all(current > 0):
        raise ValueError("a pad level does not pull down")
    return pad / current


def sweep(folder):
    folder = Path(folder).resolve() / spice.corner_name()
    for old in folder.glob("pads_*.txt"):
        old.unlink()
    spice.run(deck(folder), folder, "impedance")
    return parse(folder, spice.corner()["vdd"])


def closest_code(impedance, target=TARGET_OHM):
    impedance = np.asarray(impedance, dtype=float)
    if impedance.size == 0 or not np.all(np.isfinite(impedance)):
        raise ValueError("no impedance to choose from")
    return int(np.argmin(np.abs(impedance - target)))


def largest_step_pct(impedance):
    """Largest change between neighbouring codes, percent of the lower code's impedance."""
    impedance = np.asarray(impedance, dtype=float)
    if impedance.size < 2 or not np.all(np.isfinite(impedance)):
        raise ValueError("need at least two finite impedances")
    return float(np.max(np.abs(np.diff(impedance)) / impedance[:-1]) * 100)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "driver" / "impedance"))
    args = parser.parse_args(argv)
    result = sweep(args.folder)
    for key, values in result.items():
        code = closest_code(values)
        print(f"impedance.{key}_code0 = {values[0]:.2f}")
        print(f"impedance.{key}_code63 = {values[-1]:.2f}")
        print(f"impedance.{key}_step_pct = {largest_step_pct(values):.2f}")
        print(f"impedance.{key}_closest_code = {code}")
        print(f"impedance.{key}_closest = {values[code]:.2f}")
        if not np.all(np.diff(values) < 0):
            print(f"impedance.{key}_monotonic = 0")
    table = Path(args.folder).resolve() / spice.corner_name() / "impedance.txt"
    np.savetxt(table, np.column_stack([np.arange(CODES)] + list(result.values())), fmt="%.4f",
               header="code " + " ".join(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
