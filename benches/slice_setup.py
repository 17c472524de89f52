from pathlib import Path

MODES = ("long", "short")


def calibrated(folder, corner=None):
    """Trim and tap codes of both modes as tx_logic sets them at a corner.

    The replica, reference and comparator are simulated at the corner (with the run's mismatch
    sample, if any), and tx_logic then runs in Icarus from reset to ready against a model with
    exactly those figures, once for each mode. Returns {"trim", "codes", "pins", "flags", "params"}.
    """
    from benches import logic_run, zq_sweep

    folder = Path(folder)
    params = zq_sweep.measure(folder / "zq", corner)
    found = {mode: logic_run.slice_codes(params, mode, folder / f"logic_{mode}") for mode in MODES}

    # Both modes calibrate on the same figures, so a difference in trim means the logic is wrong.
    trims = {(result["zpu"], result["zpd"]) for result in found.values()}
    if len(trims) != 1:
        raise logic_run.LogicError(f"the modes calibrated to different trims: {sorted(trims)}")
    zpu, zpd = trims.pop()
    return {
        "trim": {"zpu": zpu, "zpd": zpd},
        "codes": {mode: result["codes"] for mode, result in found.items()},
        "pins": {mode: result["pins"] for mode, result in found.items()},
        "flags": {key: max(result[key] for result in found.values()) for key in ("cal_fail", "cal_timeout")},
        "params": params,
    }


def trained(folder, counts, mode="long", corner=None, verify_counts=None):
    """As calibrated, for one mode, then tx_train run around the model's count and verify count of
    every preset at the corner, with the far end answering by the code set on the slice's pins. The
    codes and pins are those of the set that training leaves loaded."""
    from benches import logic_run, zq_sweep

    folder = Path(folder)
    params = zq_sweep.measure(folder / "zq", corner)
    result = logic_run.trained_codes(params, mode, counts, folder / f"logic_{mode}_trained",
                                     verify_counts=verify_counts)
    return {
        "trim": {"zpu": result["zpu"], "zpd": result["zpd"]},
        "codes": {mode: result["codes"]},
        "pins": {mode: result["pins"]},
        "flags": {key: result[key] for key in ("cal_fail", "cal_timeout")},
        "params": params,
        "train_preset": result["preset"],
        **{key: result[key] for key in ("train_done", "train_fail", "train_timeout")},
    }


def trim_pins(trim):
    """Static levels of zpu0..5 and zpd0..5 for a trim."""
    return {f"{side}{bit}": (trim[side] >> bit) & 1 for side in ("zpu", "zpd") for bit in range(6)}
