import json
import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/tx_prbs.sv", "rtl/tx_gearbox.sv", "rtl/tx_regs.sv", "rtl/tx_zcal.sv", "rtl/tx_seq.sv", "rtl/tx_train.sv",
       "rtl/tx_logic.sv"]
MODEL = ["tb/zq_loop_model.sv"]
RUN_BENCH = ["tb/bc_far_end.sv", "tb/tb_logic_run.sv"]
INCLUDE_DIRS = []                       # searched ahead of rtl/, for an include of test input
PRESETS_FILE = ROOT / "model/presets.json"
CODES_FILE = ROOT / "model/codes.json"
TABLE_SIZE = 8
CODES = 64
MODES = {"long": 0, "short": 1}
TAPS = {"pre2": 4, "pre1": 4, "post1": 4, "post2": 5}
UNITS = 84

# Static pins of tx_slice that tx_logic drives
PINS = ([f"pre2_m{k}" for k in range(4)] + ["pre2_s"] + [f"pre1_m{k}" for k in range(4)] + ["pre1_s"]
        + [f"post1_m{k}" for k in range(4)] + ["post1_s"] + [f"post2_m{k}" for k in range(5)]
        + ["post2_s"] + [f"zpu{k}" for k in range(6)] + [f"zpd{k}" for k in range(6)]
        + ["oe", "cal_en", "cal_pu", "cal_ck"])

FIGURE = re.compile(r"^(\w+) = (\S+)$")
PIN = re.compile(r"^pin (\w+) = (\S+)$")
DONE = "logic_run done"


class LogicError(RuntimeError):
    pass


# FIGURES FILE

def _real(params, key):
    value = params.get(key) if isinstance(params, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"params[{key!r}] is not a finite number: {value!r}")
    return float(value)


def _table(params, key):
    values = params.get(key)
    if not isinstance(values, (list, tuple)) or len(values) != CODES:
        raise ValueError(f"params[{key!r}] must hold {CODES} resistances")
    table = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise ValueError(f"params[{key!r}] holds {value!r}, not a positive resistance")
        table.append(float(value))
    return table


def check_params(params):
    """The figures of zq_sweep.measure as floats, in the order of the model's file; raises ValueError."""
    if not isinstance(params, dict):
        raise ValueError("params must be the dict of benches.zq_sweep.measure")
    scalars = {key: _real(params, key) for key in ("vdd", "r_ext_ohm", "vref_lo", "vref_hi",
                                                   "offset_lo_v", "offset_hi_v", "decision_ns")}
    if scalars["vdd"] <= 0 or scalars["r_ext_ohm"] <= 0 or scalars["decision_ns"] <= 0:
        raise ValueError("vdd, r_ext_ohm and decision_ns must be positive")
    if not 0 < scalars["vref_lo"] < scalars["vref_hi"] < scalars["vdd"]:
        raise ValueError("references must lie in 0 < vref_lo < vref_hi < vdd")
    return scalars, _table(params, "pd_ohm"), _table(params, "pu_ohm")


def write_figures(params, path):
    """The model's plain text file of reals (see tb/zq_loop_model.sv)."""
    scalars, pd, pu = check_params(params)
    numbers = [CODES] + [scalars[key] for key in ("vdd", "r_ext_ohm", "vref_lo", "vref_hi",
                                                    "offset_lo_v", "offset_hi_v", "decision_ns")]
    numbers += pd + pu
    Path(path).write_text("".join(f"{value!r}\n" for value in map(float, numbers)))
    return path


# RUN

def compile_bench(folder, bench, name):
    """Compile the RTL, the model and a bench into folder/name.vvp once; raises LogicError."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    if image.exists():
        image.unlink()
    sources = [str(ROOT / source) for source in RTL + MODEL + bench]
    includes = [argument for folder in [*INCLUDE_DIRS, ROOT / "rtl", ROOT / "tb"] for argument in ("-I", str(folder))]
    done = subprocess.run(["iverilog", "-g2012", *includes, "-o", str(image), *sources],
                          capture_output=True, text=True)
    (folder / f"{name}_iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog failed in {folder}:\n{done.stdout}{done.stderr}")
    return image


def run_image(image, arguments, timeout=1200):
    """Run vvp on a compiled bench; returns its output, raises LogicError on any failure.

    The time-out is a third of the logic bench's own, because under CI the bench runs at the lowest
    priority and can wait for the lanes' cores.
    """
    image = Path(image)
    try:
        done = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True,
                              cwd=image.parent, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise LogicError(f"vvp timed out on {image}") from None
    text = done.stdout + done.stderr
    image.with_suffix(".log").write_text(text)
    if done.returncode != 0 or re.search(r"FATAL|ERROR|error:", text):
        raise LogicError(f"vvp failed on {image}:\n{text}")
    return text


def parse_run(text):
    """Figures and pins of tb_logic_run's output; raises LogicError on garbled or short output."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if DONE not in lines:
        raise LogicError("the logic run did not finish (no end line)")
    figures, pins = {}, {}
    for line in lines[:lines.index(DONE)]:
        match = PIN.match(line)
        target = pins
        if not match:
            match = FIGURE.match(line)
            target = figures
        if not match:
            continue
        name, value = match.groups()
        if name in target:
            raise LogicError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"{name} = {value} is not a known number")
        target[name] = int(value)
    for name in ("zpd", "zpu", "cal_fail", "cal_timeout", "ready", "word_clocks"):
        if name not in figures:
            raise LogicError(f"the logic run printed no {name}")
    for name in ("zpd", "zpu"):
        if not 0 <= figures[name] < CODES:
            raise LogicError(f"{name} = {figures[name]} is not a 6-bit code")
    for name in ("cal_fail", "cal_timeout", "ready"):
        if figures[name] not in (0, 1):
            raise LogicError(f"{name} = {figures[name]} is not a bit")
    missing = [pin for pin in PINS if pin not in pins]
    if missing:
        raise LogicError(f"the logic run printed no level for {', '.join(missing)}")
    extra = [pin for pin in pins if pin not in PINS]
    if extra:
        raise LogicError(f"unknown pins {', '.join(extra)}")
    if any(level not in (0, 1) for level in pins.values()):
        raise LogicError("a pin is not 0 or 1")
    return figures, pins


def decode_codes(pins):
    """The tap code set on the pins, in model/codes.json form."""
    codes = {}
    for tap, bits in TAPS.items():
        magnitude = sum(pins[f"{tap}_m{k}"] << k for k in range(bits))
        codes[tap] = [magnitude, bool(pins[f"{tap}_s"])]
    codes["main"] = UNITS - sum(codes[tap][0] for tap in TAPS)
    return codes


def _run(params, folder, r_ext_pd_ohm, r_ext_pu_ohm, valid, mode, extra=()):
    check_params(params)
    r_pd = params["r_ext_ohm"] if r_ext_pd_ohm is None else r_ext_pd_ohm
    r_pu = params["r_ext_ohm"] if r_ext_pu_ohm is None else r_ext_pu_ohm
    for name, value in (("r_ext_pd_ohm", r_pd), ("r_ext_pu_ohm", r_pu)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise ValueError(f"{name} must be a positive resistance, got {value!r}")
    if not isinstance(valid, bool):
        raise ValueError(f"valid must be True or False, got {valid!r}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures_file = write_figures(params, folder / "zq_figures.txt")
    image = compile_bench(folder, RUN_BENCH, "tb_logic_run")
    text = run_image(image, [f"+figures={figures_file}", f"+r_pd={float(r_pd)!r}",
                             f"+r_pu={float(r_pu)!r}", f"+valid={int(valid)}", f"+mode={MODES[mode]}",
                             *extra])
    figures, pins = parse_run(text)
    if figures["ready"] != 1:
        raise LogicError("the sequence did not reach ready")
    return figures, pins


def calibrate(params, folder, r_ext_pd_ohm=None, r_ext_pu_ohm=None, valid=True):
    """tx_zcal's searches against the model: {zpu, zpd, cal_fail, cal_timeout, word_clocks}."""
    figures, _ = _run(params, folder, r_ext_pd_ohm, r_ext_pu_ohm, valid, "long")
    return {key: figures[key] for key in ("zpu", "zpd", "cal_fail", "cal_timeout", "word_clocks")}


def slice_codes(params, mode, folder):
    """tx_logic from reset to ready in mode ("long" or "short"): codes, flags and static pins."""
    if mode not in MODES:
        raise ValueError(f"mode must be 'long' or 'short', got {mode!r}")
    figures, pins = _run(params, folder, None, None, True, mode)
    return _slice_result(figures, pins)


def _slice_result(figures, pins):
    for pin in ("cal_en", "cal_pu", "cal_ck"):
        if pins[pin] != 0:
            raise LogicError(f"{pin} is high after ready")
    if pins["oe"] != 1:
        raise LogicError("oe is low after ready")
    zpu = sum(pins[f"zpu{k}"] << k for k in range(6))
    zpd = sum(pins[f"zpd{k}"] << k for k in range(6))
    if (zpu, zpd) != (figures["zpu"], figures["zpd"]):
        raise LogicError("trim pins differ from the printed codes")
    return {"zpu": zpu, "zpd": zpd, "cal_fail": figures["cal_fail"],
            "cal_timeout": figures["cal_timeout"], "ready": figures["ready"], "pins": pins,
            "codes": decode_codes(pins)}


# TRAINING

def mode_presets(mode, presets=None):
    """The mode's preset code sets from a preset file (model/presets.json) or its parsed dict."""
    from model import codes_rtl

    if presets is None or isinstance(presets, (str, Path)):
        path = Path(presets) if presets is not None else PRESETS_FILE
        if not path.is_file():
            raise ValueError(f"no preset file {path}")
        presets = json.loads(path.read_text())
    codes_rtl.check_presets(presets, json.loads(CODES_FILE.read_text()))
    return presets[f"{mode}_mode"]["presets"]


def trained_codes(params, mode, counts, folder, presets=None, verify_counts=None):
    """tx_logic from reset to ready in mode, then training against a far end that answers each code
    set with its count from counts (one a preset of the mode, in preset order), and each verify
    request with its verify count from verify_counts (0 for every preset if none are given).

    Returns slice_codes's result with the kept preset, train_done, train_timeout, train_fail,
    train_stray (an answer with another tag met a request), the counts read back from the count
    registers and the verify counts of the kept preset and of preset 0 (verify_kept, verify_first)."""
    if mode not in MODES:
        raise ValueError(f"mode must be 'long' or 'short', got {mode!r}")
    sets = mode_presets(mode, presets)
    if not isinstance(counts, (list, tuple)) or len(counts) != len(sets):
        raise ValueError(f"{len(sets)} counts wanted for the {mode} presets, got {counts!r}")
    if verify_counts is None:
        verify_counts = [0] * len(sets)
    if not isinstance(verify_counts, (list, tuple)) or len(verify_counts) != len(sets):
        raise ValueError(f"{len(sets)} verify counts wanted for the {mode} presets, got {verify_counts!r}")
    for count in list(counts) + list(verify_counts):
        if isinstance(count, bool) or not isinstance(count, int) or not 0 <= count <= 0xFFFF:
            raise ValueError(f"count {count!r} is not a 16-bit count")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    lines = [str(len(sets))]
    for codes, count, verify in zip(sets, counts, verify_counts):
        lines.append(" ".join([f"{codes[tap][0]} {int(codes[tap][1])}" for tap in TAPS] + [str(count), str(verify)]))
    table = folder / "far_end_table.txt"
    table.write_text("\n".join(lines) + "\n")

    figures, pins = _run(params, folder, None, None, True, mode, [f"+train={table}"])
    names = ["train_busy", "train_done", "train_timeout", "train_fail", "train_stray", "train_preset", "far_end_requests",
             "far_end_misses", "bc_req", "verify_kept", "verify_first"] + [f"count_{k}" for k in range(TABLE_SIZE)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise LogicError(f"the training run printed no {', '.join(missing)}")
    if figures["train_busy"] or figures["bc_req"]:
        raise LogicError("training still running at the end of the run")
    if figures["far_end_misses"]:
        raise LogicError(f"{figures['far_end_misses']} code sets on the pins are not presets of the {mode} table")
    found = _slice_result(figures, pins)
    preset = figures["train_preset"]
    if preset >= len(sets):
        raise LogicError(f"training kept preset {preset} of {len(sets)}")
    wanted = {key: sets[preset][key] for key in ("pre2", "pre1", "post1", "post2", "main")}
    if found["codes"] != wanted:
        raise LogicError(f"the pins hold {found['codes']}, not preset {preset} {wanted}")
    found.update(preset=preset, train_done=figures["train_done"], train_timeout=figures["train_timeout"],
                 train_fail=figures["train_fail"], train_stray=figures["train_stray"],
                 counts=[figures[f"count_{k}"] for k in range(len(sets))], verify_kept=figures["verify_kept"],
                 verify_first=figures["verify_first"])
    return found
