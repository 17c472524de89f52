import argparse
import os
import sys
from pathlib import Path

import numpy as np

from benches import impedance, logic_run, spice, zq_sweep

TARGET_OHM = 50.0
LEGS = ("txp", "txn")


def worse(values, target=TARGET_OHM):
    """The value farther from target."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise ValueError("no finite impedance to choose from")
    return max(values, key=lambda value: abs(value - target))


def larger_magnitude(first, second):
    """The signed value of the two with the larger magnitude."""
    first, second = float(first), float(second)
    if not (np.isfinite(first) and np.isfinite(second)):
        raise ValueError("an offset is not finite")
    return first if abs(first) >= abs(second) else second


def driver_figures(sweep, zpu, zpd):
    """Figures of the driver's own impedance sweep at the codes the logic found.

    sweep holds z_pu_txp, z_pd_txp, z_pu_txn and z_pd_txn over the 64 codes.
    """
    for name in ("zpu", "zpd"):
        code = {"zpu": zpu, "zpd": zpd}[name]
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < impedance.CODES:
            raise ValueError(f"{name} = {code!r} is not a trim code")
    tables = {}
    for side in ("pu", "pd"):
        for leg in LEGS:
            values = np.asarray(sweep[f"z_{side}_{leg}"], dtype=float)
            if values.shape != (impedance.CODES,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise ValueError(f"z_{side}_{leg} does not hold {impedance.CODES} impedances")
            tables[side, leg] = values
    return {
        "z_pu_ohm": worse([tables["pu", leg][zpu] for leg in LEGS]),
        "z_pd_ohm": worse([tables["pd", leg][zpd] for leg in LEGS]),
        "trim_step_pct": max(impedance.largest_step_pct(values) for values in tables.values()),
        "z_code0_ohm": min(values[0] for values in tables.values()),
        "z_code63_ohm": max(values[-1] for values in tables.values()),
    }


def run(folder):
    folder = Path(folder).resolve()
    params = zq_sweep.measure(folder)
    found = logic_run.calibrate(params, folder / "logic")
    driver = driver_figures(impedance.sweep(folder / "driver"), found["zpu"], found["zpd"])

    figures = dict(driver)
    figures.update({"zpu_code": found["zpu"], "zpd_code": found["zpd"], "cal_fail": found["cal_fail"],
                    "cal_timeout": found["cal_timeout"], "word_clocks": found["word_clocks"],
                    "cmp_offset_mv": larger_magnitude(params["offset_lo_v"], params["offset_hi_v"]) * 1e3,
                    "offset_lo_mv": params["offset_lo_v"] * 1e3, "offset_hi_mv": params["offset_hi_v"] * 1e3,
                    "decision_ns": params["decision_ns"],
                    "vref_lo_error_mv": (params["vref_lo"] - params["vdd"] / 4) * 1e3,
                    "vref_hi_error_mv": (params["vref_hi"] - 3 * params["vdd"] / 4) * 1e3})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibration loop at this corner: transistor figures, "
                                                 "the logic's codes and the driver's impedance at them.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR",
                                                           str(spice.ROOT / "build" / "zcal" / spice.corner_name())))
    args = parser.parse_args(argv)
    figures = run(args.folder)

    # Printed only once every run has passed, so a failed one leaves no figure.
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
