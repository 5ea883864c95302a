# Generates the GDS cases of tests/test_wide_space.py into build/tests/cases; tests/conftest.py runs it
# with klayout -zz -r tests/cases/wide_space.py. The cases are Metal shapes side by side on the kit's
# GDS layers, most of them a plate as wide as a Ct bottom plate of layout/spiral_pair.tcl (11.2 um) and
# a plate or a line beside it, with the space, width and run that the case's name gives.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from gds_case import box, new_layout, write as write_in, write_broken  # noqa: E402

folder = globals().get("cases", "build/tests/cases")
os.makedirs(folder, exist_ok=True)

METAL1 = (8, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
PLATE = 11.2


def write(layout, name):
    write_in(layout, folder, name)


def side_by_side(name, gap, left_width=PLATE, right_width=PLATE, run=PLATE, layer=METAL5):
    """A shape left_width wide and PLATE tall from x = 0, and one right_width wide and run tall,
    gap to its right, both from y = 0."""
    layout = new_layout()
    cell = layout.create_cell("plates")
    box(cell, layer, 0.0, 0.0, left_width, PLATE)
    box(cell, layer, left_width + gap, 0.0, left_width + gap + right_width, run)
    write(layout, name)


side_by_side("wide_space_clean.gds", 0.6)
side_by_side("wide_space_gap_short.gds", 0.595)
side_by_side("wide_space_both_10.gds", 0.5, left_width=10.0, right_width=10.0)
side_by_side("wide_space_left_10_01.gds", 0.5, left_width=10.01, right_width=10.0)
side_by_side("wide_space_right_10_01.gds", 0.5, left_width=10.0, right_width=10.01)
# a 1 um line beside the plate, on either side, running 10.0 um and 10.01 um
side_by_side("wide_space_line_run_10.gds", 0.5, right_width=1.0, run=10.0)
side_by_side("wide_space_line_run_10_01.gds", 0.5, right_width=1.0, run=10.01)
side_by_side("wide_space_line_left_run_10_01.gds", 0.5, left_width=1.0, run=10.01)
side_by_side("wide_space_metal1.gds", 0.55, layer=METAL1)
side_by_side("wide_space_metal3.gds", 0.55, layer=METAL3)

# Two lines beside one plate, 0.5 um on the left and 0.55 um on the right, and the other way round
for name, left, right in (("wide_space_two_gaps.gds", 0.5, 0.55), ("wide_space_two_gaps_swapped.gds", 0.55, 0.5)):
    layout = new_layout()
    cell = layout.create_cell("plates")
    box(cell, METAL5, -left - 1.0, 0.0, -left, PLATE)
    box(cell, METAL5, 0.0, 0.0, PLATE, PLATE)
    box(cell, METAL5, PLATE + right, 0.0, PLATE + right + 1.0, PLATE)
    write(layout, name)

# The two plates of wide_space_gap_short.gds in cells of their own, placed mirrored in a top cell
layout = new_layout()
plate = layout.create_cell("plate")
box(plate, METAL5, 0.0, 0.0, PLATE, PLATE)
top = layout.create_cell("pair_of_plates")
top.insert(pya.DCellInstArray(plate.cell_index(), pya.DTrans(pya.DTrans.M90, PLATE, 0.0)))
top.insert(pya.DCellInstArray(plate.cell_index(), pya.DTrans(PLATE + 0.595, 0.0)))
write(layout, "wide_space_placed.gds")

# No metal: one Activ shape
layout = new_layout()
box(layout.create_cell("no_metal"), (1, 0), 0.0, 0.0, 1.0, 1.0)
write(layout, "wide_space_no_metal.gds")

# Broken files: empty, not GDS, and a clean case cut in half
write_broken(folder, "wide_space")
