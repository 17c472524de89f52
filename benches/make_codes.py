import json
import sys

from benches import lane_bench, spice
from model import fir

ROUNDS = 3


def same_codes(first, second):
    """True when two code sets select the same units with the same signs."""
    return all(first[name] == second[name] if name == "main" else list(first[name]) == list(second[name])
               for name in fir.TAP_NAMES)


def solve_rounds(folder, applied, trim, store, rounds=ROUNDS, solver=lane_bench.model_codes):
    """Solve both modes on edges simulated with the applied sets, store them, and solve again with the
    new sets until a round gives back the sets it was simulated with. Returns (rounds run, repeated)."""
    for count in range(1, rounds + 1):
        _, solved = solver(folder / f"round_{count}", applied, trim)
        repeated = all(same_codes(solved[mode], applied[mode]) for mode in lane_bench.MODES)
        applied = {mode: solved[mode] for mode in lane_bench.MODES}
        print(f"round {count}: " + ", ".join(f"{mode} {fir.weights(applied[mode]).astype(int).tolist()}"
                                             for mode in lane_bench.MODES)
              + (" (same as the set applied)" if repeated else ""))
        store(applied, count, repeated)
        if repeated:
            return count, True
    return rounds, False


def store(solved, rounds, repeated):
    stored = {
        "generated_by": "make codes (benches/make_codes.py): tau2 sweep at tt on transistor tap edges "
                        "simulated with the stored set of each mode applied, repeated with each new set",
        "rounds": rounds,
        "repeated": repeated,
        "long_mode": solved["long"],
        "short_mode": solved["short"],
    }
    lane_bench.CODES_FILE.write_text(json.dumps(stored, indent=1) + "\n")


def main():
    if spice.corner_name() != "tt":
        raise SystemExit("the register values are solved at the typical corner")
    folder = spice.ROOT / "build" / "codes"
    applied, trim = lane_bench.corner_codes(folder)
    rounds, repeated = solve_rounds(folder, applied, trim, store)
    print(lane_bench.CODES_FILE.read_text(), end="")
    print(f"rounds = {rounds}")
    print(f"repeated = {int(repeated)}")


if __name__ == "__main__":
    sys.exit(main())
