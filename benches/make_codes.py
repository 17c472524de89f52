import json
import sys

from benches import lane_bench, spice


def main():
    if spice.corner_name() != "tt":
        raise SystemExit("the register values are solved at the typical corner")
    folder = spice.ROOT / "build" / "codes"
    _, chosen = lane_bench.model_codes(folder)
    stored = {
        "generated_by": "make codes (benches/make_codes.py): tau2 sweep on transistor driver pulses at tt",
        "long_mode": chosen["long"],
        "short_mode": chosen["short"],
    }
    lane_bench.CODES_FILE.write_text(json.dumps(stored, indent=1) + "\n")
    print(json.dumps(stored, indent=1))


if __name__ == "__main__":
    sys.exit(main())
