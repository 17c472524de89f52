import argparse
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# SEGMENT COLUMNS
# The 18 segments of the driver stand in two columns, pre2, pre1 and main on the left and post1 and
# post2 on the right, in the order of sst_driver from the top. Each row is a select and its unit,
# the select inward, and the left column is mirrored, so both columns' selects and pad pins face
# the channel between them. The pad bus runs down that channel to the two pads below, and the taps'
# data pairs come down it from the tap cells above.
COLUMNS = [[("pre2", 1), ("pre2", 2), ("pre2", 4), ("pre2", 8),
            ("pre1", 1), ("pre1", 2), ("pre1", 4), ("pre1", 8),
            ("main", 8)],
           [("post1", 1), ("post1", 2), ("post1", 4), ("post1", 8),
            ("post2", 1), ("post2", 2), ("post2", 4), ("post2", 8), ("post2", 16)]]
SEGMENTS = COLUMNS[0] + COLUMNS[1]
ROW_GAP = 2.0  # um between rows, for the rails of neighbouring cells
SELECT_GAP = 2.0  # um from a select's gp and gn pins to its unit's
CHANNEL = 10.0  # um of channel between the two columns' selects, for the pad bus and the tap pairs
PAD_RUN = 20.0  # um from the columns' foot to the pads
WIRE_FF_PER_UM = 0.2  # the slice's estimate for every wire above the leaves


def cell_size(cell, folder=ROOT / "build" / "gds"):
    """Width and height in um of a drawn leaf, read from its GDS."""
    path = Path(folder) / f"{cell}.gds"
    if not path.is_file():
        raise FileNotFoundError(f"missing layout {path} (make layout draws it)")
    layout = db.Layout()
    layout.read(str(path))
    cells = [cell_ for cell_ in layout.top_cells() if cell_.name == cell]
    if not cells:
        raise ValueError(f"{path} has no top cell {cell}")
    box = cells[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"{path}: cell {cell} is empty")
    return box.width(), box.height()


def column(sizes, segments):
    """Rows (tap, weight, top, height, select width) of one column, its width and its height."""
    rows = []
    top = 0.0
    width = 0.0
    for tap, weight in segments:
        select, unit = sizes[f"seg_select{weight}"], sizes[f"sst_unit{weight}"]
        height = max(select[1], unit[1])
        rows.append((tap, weight, top, height, select[0]))
        top += height + ROW_GAP
        width = max(width, select[0] + SELECT_GAP + unit[0])
    return rows, width, top - ROW_GAP


def columns(sizes):
    """Rows of both columns, and the width and height of the pair."""
    left, right = (column(sizes, segments) for segments in COLUMNS)
    return left[0] + right[0], left[1] + CHANNEL + right[1], max(left[2], right[2])


def wire_lengths(sizes):
    """Length in um of each net between leaves that carries a signal: the two pad nets, each tap's
    data pair and the gate pair of each segment. Static code nets are left out."""
    rows, _, height = columns(sizes)
    # the pad bus is the channel's spine and a stub past each select to its unit
    lengths = {"pad": height + PAD_RUN + sum(row[4] + SELECT_GAP for row in rows)}
    for tap in ("pre2", "pre1", "post1", "post2"):
        last = [row for row in rows if row[0] == tap][-1]
        lengths[tap] = last[2] + last[3] / 2
    # main's pair is the main input of every select, so it runs down both columns
    lengths["main"] = sum(max(row[2] + row[3] / 2 for row in rows if (row[0], row[1]) in segments)
                          for segments in COLUMNS) + CHANNEL
    lengths["gate"] = SELECT_GAP
    return lengths


def wire_loads(sizes):
    """Estimated capacitance in fF of each net in wire_lengths, a side."""
    return {name: length * WIRE_FF_PER_UM for name, length in wire_lengths(sizes).items()}


def leaf_sizes(folder=ROOT / "build" / "gds"):
    cells = sorted({f"seg_select{weight}" for _, weight in SEGMENTS} | {f"sst_unit{weight}" for _, weight in SEGMENTS})
    return {cell: cell_size(cell, folder) for cell in cells}


def main(argv=None):
    parser = argparse.ArgumentParser(description="wire loads between the output stage's leaves")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    args = parser.parse_args(argv)
    sizes = leaf_sizes(args.gds)
    rows, width, height = columns(sizes)
    for cell, (cell_width, cell_height) in sizes.items():
        print(f"{cell}: {cell_width:.2f} x {cell_height:.2f} um")
    print(f"columns: {width:.2f} x {height:.2f} um, {len(rows)} rows")
    loads = wire_loads(sizes)
    for name, length in wire_lengths(sizes).items():
        print(f"{name}: {length:.1f} um, {loads[name]:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
