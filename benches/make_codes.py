import json
import os
import sys
from pathlib import Path

from benches import lane_bench, spice
from model import fir

ROUNDS = 3


def same_codes(first, second):
    """True when two code sets select the same units with the same signs."""
    return all(first[name] == second[name] if name == "main" else list(first[name]) == list(second[name])
               for name in fir.TAP_NAMES)


def solve_rounds(folder, applied, trim, store, rounds=ROUNDS, solver=lane_bench.model_codes):
    """Solve both modes on edges simulated with the applied sets, store them, and solve again with the
    new sets until each mode has settled. Returns (rounds run, every mode settled).

    A mode settles when a round gives back the set it was simulated with. When a round gives back a
    set that was applied in an earlier round instead, the two sets alternate for ever, so the one of
    the cycle with the smaller S (sum of |c_n| before scaling) is kept.
    """
    history = {mode: [applied[mode]] for mode in lane_bench.MODES}
    settled = {mode: None for mode in lane_bench.MODES}
    for count in range(1, rounds + 1):
        _, solved = solver(folder / f"round_{count}", applied, trim)
        for mode in lane_bench.MODES:
            if settled[mode]:
                continue
            if same_codes(solved[mode], applied[mode]):
                settled[mode] = "repeated"
                applied[mode] = solved[mode]
                continue
            earlier = [index for index, old in enumerate(history[mode][:-1]) if same_codes(old, solved[mode])]
            if earlier:
                cycle = history[mode][earlier[0] + 1:] + [solved[mode]]
                applied[mode] = min(cycle, key=lambda code: code.get("S", float("inf")))
                settled[mode] = "cycle"
                continue
            applied[mode] = solved[mode]
            history[mode].append(solved[mode])
        applied = dict(applied)
        print(f"round {count}: " + ", ".join(f"{mode} {fir.weights(applied[mode]).astype(int).tolist()}"
                                             f" ({settled[mode] or 'changed'})" for mode in lane_bench.MODES))
        done = all(settled.values())
        store(applied, count, done)
        if done:
            return count, True
    return rounds, False


def store(solved, rounds, settled):
    stored = {
        "generated_by": "make codes (benches/make_codes.py): tau2 sweep at tt on transistor tap edges, "
                        "the drawn blocks as extracted, simulated with the stored set of each mode applied, repeated with each new set until "
                        "each mode gives back its set or a cycle (then the smaller S is kept)",
        "drawn_sources_sha256": spice.drawn_digest(),
        "rounds": rounds,
        "settled": settled,
        "long_mode": solved["long"],
        "short_mode": solved["short"],
    }
    lane_bench.CODES_FILE.write_text(json.dumps(stored, indent=1) + "\n")


def extracted_netlist(folder, extracted):
    """Leaf cells with every drawn block as extracted from its layout (extracted/CELL.spice) and the
    rest as schematics."""
    extracted = Path(extracted)
    lines = []
    for cell in spice.DRAWN:
        path = extracted / f"{cell}.spice"
        if not path.is_file():
            raise SystemExit(f"missing {path}; run signoff extract")
        lines.append(f'.include "{path.resolve()}"')
    lines += [f'.include "{spice.ROOT / "circuits" / (leaf + ".spice")}"' for leaf in spice.LEAVES
              if leaf not in spice.DRAWN]
    path = Path(folder) / "cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv):
    if spice.corner_name() != "tt":
        raise SystemExit("the register values are solved at the typical corner")
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m benches.make_codes EXTRACTED_FOLDER")
    folder = spice.ROOT / "build" / "codes"

    # The sets are solved on the drawn blocks as extracted.
    os.environ["SIGNOFF_NETLIST"] = str(extracted_netlist(folder, argv[1]))
    spice.require_extracted()
    applied, trim = lane_bench.corner_codes(folder)
    rounds, settled = solve_rounds(folder, applied, trim, store)
    print(lane_bench.CODES_FILE.read_text(), end="")
    print(f"rounds = {rounds}")
    print(f"settled = {int(settled)}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
