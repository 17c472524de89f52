import re
from pathlib import Path

from benches.spice import SimulationError

# KIT DEVICES
# Instances of the kit's subcircuits. The MOSFETs are counted, the rest are known and add nothing;
# any other name that the netlist does not define is a missing subcircuit.
KIT_MOSFETS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
KIT_OTHERS = {"rppd", "rsil", "rhigh", "cparasitic", "cap_cmim", "cap_rfcmim", "diodevdd_2kv", "diodevdd_4kv",
              "diodevss_2kv", "diodevss_4kv", "dantenna", "dpantenna", "bondpad"}

BRACES = re.compile(r"\{[^{}]*\}")
INCLUDE = re.compile(r"^\.include\s+(?:\"([^\"]+)\"|'([^']+)'|(\S+))", re.I)


def logical_lines(path, title=True, seen=()):
    """Lines of a netlist file with continuations joined, comments and control blocks dropped and
    every .include read in place. The first line of a deck is its title and is skipped."""
    path = Path(path).resolve()
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    if not path.is_file():
        raise SimulationError(f"missing netlist file {path}")
    raw = path.read_text(errors="replace").splitlines()
    if title:
        raw = raw[1:]

    joined = []
    for line in raw:
        line = line.strip()
        if line.startswith("+"):
            if not joined:
                raise SimulationError(f"{path}: continuation line without a line before it")
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)

    lines = []
    control = False
    for line in joined:
        line = re.split(r"\s[$;]|^[$;]", line)[0].strip()
        word = line.split()[0].lower() if line else ""
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control or not line:
            continue
        elif word == ".include":
            match = INCLUDE.match(line)
            if not match:
                raise SimulationError(f"{path}: unreadable include line {line!r}")
            name = Path(next(group for group in match.groups() if group))
            lines += logical_lines(name if name.is_absolute() else path.parent / name, False, seen + (path,))
        else:
            lines.append(line)
    return lines


def subcircuits(lines):
    """{name: [instance lines]} of every .subckt in the lines, names in lower case.

    A name defined twice must have the same body both times, because signoff repeats a child's
    schematic in each parent cell's netlist.
    """
    bodies = {}
    name = None
    body = []
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if name is not None:
                raise SimulationError(f"subcircuit {words[1]} is defined inside {name}")
            if len(words) < 2:
                raise SimulationError(f"unnamed subcircuit: {line!r}")
            name, body = words[1], [" ".join(words[2:])]
        elif words[0] == ".ends":
            if name is None:
                raise SimulationError(".ends without a .subckt")
            if name in bodies and bodies[name] != body:
                raise SimulationError(f"subcircuit {name} is defined twice with different bodies")
            bodies[name] = body
            name = None
        elif name is not None:
            body.append(" ".join(words))
    if name is not None:
        raise SimulationError(f"subcircuit {name} has no .ends")
    return {cell: body[1:] for cell, body in bodies.items()}


def instance_model(line):
    """Subcircuit name of an X line: its last word that is not a parameter."""
    line = BRACES.sub("{}", line)
    line = re.sub(r"\s*=\s*", "=", line).split(" params:")[0]
    words = [word for word in line.split()[1:] if "=" not in word]
    if len(words) < 2:
        raise SimulationError(f"instance without nodes or subcircuit: {line!r}")
    return words[-1]


def count_mosfets(bodies, cell, path=()):
    """MOSFET instances in a cell, its subcircuits flattened. A MOSFET with m or ng counts once,
    because the simulator evaluates one model for it."""
    cell = cell.lower()
    if cell not in bodies:
        raise SimulationError(f"no subcircuit {cell}" + (f" (used in {path[-1]})" if path else ""))
    if cell in path:
        raise SimulationError(f"subcircuit {cell} instantiates itself")
    total = 0
    for line in bodies[cell]:
        kind = line[0]
        if kind == "m":
            total += 1
        elif kind == "x":
            model = instance_model(line)
            if model in KIT_MOSFETS:
                total += 1
            elif model in bodies:
                total += count_mosfets(bodies, model, path + (cell,))
            elif model not in KIT_OTHERS:
                raise SimulationError(f"no subcircuit {model} (used in {cell})")
    return total


def deck_mosfets(deck, cell):
    """MOSFETs of one cell in a written deck, its includes read as ngspice reads them."""
    return count_mosfets(subcircuits(logical_lines(deck)), cell)
