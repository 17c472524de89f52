import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402


def fail(message):
    # klayout exits with status 0 on a SystemExit that carries a message
    print(message, file=sys.stderr)
    sys.exit(1)


# UNIT CELLS
# sst_unit1, 2, 4, 8 and 16.

UNITS = {}


def draw_unit(weight):
    fail(f"sst_unit{weight}: not drawn yet")


# ----------------------------------------------------------------------------------------------
# The unit cells are above this line and the selects below it.
# ----------------------------------------------------------------------------------------------


# SELECTS
# seg_select1, 2, 4, 8 and 16.

SELECTS = {}


def draw_select(weight):
    fail(f"seg_select{weight}: not drawn yet")


# ----------------------------------------------------------------------------------------------
# The selects are above this line.
# ----------------------------------------------------------------------------------------------


CELLS = {**{f"sst_unit{weight}": (draw_unit, weight) for weight in (1, 2, 4, 8, 16)},
         **{f"seg_select{weight}": (draw_select, weight) for weight in (1, 2, 4, 8, 16)}}
CELL = globals().get("cell")
if CELL not in CELLS:
    fail(f"usage: klayout -zz -n sg13g2 -rd cell=NAME -r layout/output_stage.py, NAME one of {', '.join(CELLS)}")
function, weight = CELLS[CELL]
draw.start(CELL)
function(weight)
draw.write(os.path.join(os.environ.get("OUTPUT_STAGE_GDS_DIR", "build/gds"), f"{CELL}.gds"))
