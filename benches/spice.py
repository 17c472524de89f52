import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# CORNERS
# The same three as the locked limits; signoff's header takes precedence when it is set.
CORNERS = {
    "tt": dict(process="tt", vdd=1.20, temp=27, res="typ", cap="typ", hbt="typ", dio="tt"),
    "slow": dict(process="ss", vdd=1.14, temp=105, res="wcs", cap="wcs", hbt="wcs", dio="ss"),
    "fast": dict(process="ff", vdd=1.26, temp=-20, res="bcs", cap="bcs", hbt="bcs", dio="ff"),
}

# CROSSINGS
# Combinations that the specification's ranges allow beside the three corners: slow and cold, fast
# and hot at low supply, and transistors at one extreme against resistors and capacitors at the other.
CROSSINGS = {
    "slow_cold": dict(process="ss", vdd=1.14, temp=-20, res="wcs", cap="wcs", hbt="wcs", dio="ss"),
    "fast_hot_low": dict(process="ff", vdd=1.14, temp=105, res="bcs", cap="bcs", hbt="bcs", dio="ff"),
    "slow_passives_fast": dict(process="ss", vdd=1.14, temp=105, res="bcs", cap="bcs", hbt="bcs", dio="ss"),
    "fast_passives_slow": dict(process="ff", vdd=1.26, temp=-20, res="wcs", cap="wcs", hbt="wcs", dio="ff"),
}

LEAVES = ["clk_buf", "ser_mux2", "rt_latch", "sign_swap", "tap_side", "tap_post2", "tap_main",
          "code_bus", "seg_select1", "seg_select2", "seg_select4", "seg_select8", "seg_select16", "sst_unit1", "sst_unit2", "sst_unit4", "sst_unit8", "sst_unit16", "pad_esd",
          "zq_drive", "zq_vref", "zq_sel", "zq_cmp"]

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open input file|"
                   r"^Undefined parameter|^Too (few|many) parameters for subcircuit", re.M)


class SimulationError(RuntimeError):
    pass


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def corner(name=None):
    """Process, supply and temperature of a named corner, or of the one this run is at."""
    name = name or corner_name()
    known = {**CORNERS, **CROSSINGS}
    if name in known:
        values = dict(known[name])
    elif "SIGNOFF_VDD" in os.environ and "SIGNOFF_PROCESS" in os.environ:
        values = dict(process=os.environ["SIGNOFF_PROCESS"], res=os.environ.get("SIGNOFF_RES", "typ"),
                      cap=os.environ.get("SIGNOFF_CAP", "typ"), hbt=os.environ.get("SIGNOFF_HBT", "typ"))
    else:
        raise SimulationError(f"unknown corner {name}")
    if name == corner_name() and "SIGNOFF_VDD" in os.environ:
        values["vdd"] = float(os.environ["SIGNOFF_VDD"])
        values["temp"] = float(os.environ["SIGNOFF_TEMP"])
    return values


def header(name=None):
    """Model sections, temperature and vdd of the corner.

    Without a name this is the run's own corner, and signoff's header (with its mismatch sample,
    where it draws one) takes precedence. A named corner always gets the kit's plain sections.
    """
    given = os.environ.get("SIGNOFF_HEADER")
    if given and name is None:
        return f'.include "{given}"\n'
    c = corner(name)
    dio = c.get("dio", c["process"] if c["process"] in ("ss", "ff") else "tt")
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {MODELS}/cornerMOShv.lib mos_{c['process']}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{dio}",
        f".option seed=1 reltol=1e-3 rshunt=1e10",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def netlist():
    """The leaf cells: signoff's netlist when it is set, else the schematics."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return f'.include "{given}"\n'
    return "".join(f'.include "{ROOT / "circuits" / (leaf + ".spice")}"\n' for leaf in LEAVES)


def level(name):
    return f'.include "{ROOT / "circuits" / "levels" / (name + ".spice")}"\n'


def _init_folder(folder):
    given = os.environ.get("SPICE_USERINIT_DIR")
    if given and Path(given, ".spiceinit").is_file():
        return given
    init = Path(folder).resolve() / "spiceinit"
    init.mkdir(parents=True, exist_ok=True)
    osdi = sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (init / ".spiceinit").write_text("\n".join(lines) + "\n")
    return str(init)


def cpu_seconds():
    """CPU seconds of this process and of every simulator run it has waited for."""
    own = os.times()
    return own.user + own.system + own.children_user + own.children_system


def run(deck, folder, name, timeout_steps=None):
    """Write deck to folder/name.sp, run ngspice in batch mode there, and return the log text.

    Raises SimulationError on any ngspice error, so a failed run never yields figures.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=_init_folder(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode} on {path}")
    found = ERROR.search(log)
    if found:
        raise SimulationError(f"ngspice on {path}: {found.group(0).strip()}")
    return log


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors into (time, [values...]) numpy arrays."""
    import numpy as np

    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing waveform {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns or len(data) < 2:
        raise SimulationError(f"waveform {path} has shape {data.shape}, expected {2 * columns} columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


# DRAWN BLOCKS
# signoff writes an extracted cell under a comment line "* NAME, extracted by ...", and a cell's
# schematic never carries one.
DRAWN = ["tap_main", "tap_side", "tap_post2", "clk_buf"]
EXTRACTED = re.compile(r"^\*\s*(\S+), extracted by [^\n]*\n(?:(?:\*|\.global)[^\n]*\n|\s*\n)*\.subckt\s+(\S+)", re.M | re.I)


def drawn_sources(root=None):
    """Files that make the drawn blocks: their schematics and the drawing scripts."""
    root = Path(root) if root else ROOT
    files = [root / "circuits" / f"{cell}.spice" for cell in DRAWN]
    # The output stage is drawn, but the slice still simulates its schematics, so its scripts are
    # not among the sources of the blocks the slice takes as extracted.
    files += sorted(path for path in (root / "layout").glob("*.py")
                    if path.name not in ("__init__.py", "plot_layout.py", "output_stage.py", "floorplan.py"))
    return files


def drawn_digest(root=None):
    """SHA-256 of the drawn blocks' sources, which the stored codes and presets were solved on."""
    import hashlib

    root = Path(root) if root else ROOT
    digest = hashlib.sha256()
    for path in drawn_sources(root):
        if not path.is_file():
            raise SimulationError(f"missing source of a drawn block {path}")
        digest.update(str(path.relative_to(root)).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def extracted_cells(text):
    """Names of the subcircuits in a netlist text that come from an extracted layout."""
    return {cell for label, cell in EXTRACTED.findall(text) if label == cell}


def require_extracted(cells=None, path=None):
    """Fail unless the netlist this run was given holds every drawn cell as extracted from its layout."""
    cells = DRAWN if cells is None else cells
    path = path or os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise SimulationError("no netlist was given (SIGNOFF_NETLIST is unset), so no extracted block is in it")
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing netlist {path}")
    text = path.read_text(errors="replace")
    for included in re.findall(r'^\.include\s+"?([^"\s]+)"?', text, re.M | re.I):
        included = Path(included) if Path(included).is_absolute() else path.parent / included
        if not included.is_file():
            raise SimulationError(f"netlist {path} includes a missing file {included}")
        text += "\n" + included.read_text(errors="replace")
    found = extracted_cells(text)
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise SimulationError(f"netlist {path} holds no extracted {', '.join(missing)}")
    return sorted(found)
