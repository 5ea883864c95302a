# Generates the GDS cases of tests/test_rings.py into build/tests/cases; tests/conftest.py and
# make's build/tests/cases/drawn run it with klayout -zz -r tests/cases/rings.py.
# Each pair is an NMOS row of four fingers in a p+ tie ring and a PMOS row in an n+ ring in NWell,
# drawn on the kit's GDS layers, about the size of one pair half of layout/pair.tcl's rows.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from gds_case import box, new_layout, write as write_in, write_broken  # noqa: E402

folder = globals().get("cases", "build/tests/cases")
os.makedirs(folder, exist_ok=True)

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
RING = 0.36
GRID = 0.005
CONTACT = 0.16

def piece(cell, x1, y1, x2, y2, contacts):
    box(cell, ACTIV, x1, y1, x2, y2)
    if contacts:
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        box(cell, CONT, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)


def ring(cell, x1, y1, x2, y2, gap=None, contacts=True):
    """Activ ring of width RING, with a contact on each side; gap is (side, width): a cut of
    that width in the middle of one side."""
    sides = {
        "bottom": (x1, y1, x2, y1 + RING),
        "top": (x1, y2 - RING, x2, y2),
        "left": (x1, y1, x1 + RING, y2),
        "right": (x2 - RING, y1, x2, y2),
    }
    for side, (a, b, c, d) in sides.items():
        if gap is not None and gap[0] in ("bottom", "top") and gap[0] == side:
            middle = (a + c) / 2
            piece(cell, a, b, middle - gap[1] / 2, d, contacts)
            piece(cell, middle + gap[1] / 2, b, c, d, contacts)
        elif gap is not None and gap[0] == side:
            middle = (b + d) / 2
            piece(cell, a, b, c, middle - gap[1] / 2, contacts)
            piece(cell, a, middle + gap[1] / 2, c, d, contacts)
        else:
            piece(cell, a, b, c, d, contacts)


def row(cell, x, y, fingers=4):
    """A diffusion of fingers gates at 0.5 um pitch, 1.2 um wide."""
    length = 0.5 * fingers + 0.4
    box(cell, ACTIV, x, y, x + length, y + 1.2)
    for finger in range(fingers):
        gate_x = x + 0.37 + 0.5 * finger
        box(cell, GATPOLY, gate_x, y - 0.18, gate_x + 0.13, y + 1.38)
    return length


def nmos(cell, x, y, ring_kind="p", gap=None, contacts=True):
    length = row(cell, x, y)
    x1, y1, x2, y2 = x - 1.0, y - 1.0, x + length + 1.0, y + 2.2
    if ring_kind == "p":
        ring(cell, x1, y1, x2, y2, gap, contacts)
        for a, b, c, d in ((x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
                           (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)):
            box(cell, PSD, a - 0.1, b - 0.1, c + 0.1, d + 0.1)
    elif ring_kind == "n":
        ring(cell, x1, y1, x2, y2, gap)
        for a, b, c, d in ((x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
                           (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)):
            box(cell, NWELL, a - 0.4, b - 0.4, c + 0.4, d + 0.4)


def pmos(cell, x, y, ring_kind="n", gap=None):
    length = row(cell, x, y)
    box(cell, PSD, x - 0.2, y - 0.2, x + length + 0.2, y + 1.4)
    x1, y1, x2, y2 = x - 1.0, y - 1.0, x + length + 1.0, y + 2.2
    box(cell, NWELL, x1 - 0.4, y1 - 0.4, x2 + 0.4, y2 + 0.4)
    if ring_kind == "n":
        ring(cell, x1, y1, x2, y2, gap)
    elif ring_kind == "p":
        ring(cell, x1, y1, x2, y2, gap)
        for a, b, c, d in ((x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
                           (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)):
            box(cell, PSD, a - 0.1, b - 0.1, c + 0.1, d + 0.1)


def pair(cell, x=0.0, nmos_ring="p", pmos_ring="n", nmos_gap=None, pmos_gap=None, nmos_contacts=True):
    nmos(cell, x, 0.0, nmos_ring, nmos_gap, nmos_contacts)
    pmos(cell, x, 5.0, pmos_ring, pmos_gap)


def write(layout, name):
    write_in(layout, folder, name)


def one_pair(name, **arguments):
    layout = new_layout()
    pair(layout.create_cell("pair"), **arguments)
    write(layout, name)


def two_pairs(name, bare):
    """Two instances side by side in a top cell; the one at position bare (0 or 1) has no PMOS ring."""
    layout = new_layout()
    ringed = layout.create_cell("pair")
    pair(ringed)
    without = layout.create_cell("pair_bare")
    pair(without, pmos_ring=None)
    top = layout.create_cell("block")
    for position in (0, 1):
        cell = without if position == bare else ringed
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(20.0 * position, 0.0)))
    write(layout, name)


one_pair("rings_clean.gds")
one_pair("rings_gap_contact.gds", pmos_gap=("left", CONTACT + 0.01))
one_pair("rings_grid_short.gds", nmos_gap=("top", GRID))
one_pair("rings_uncontacted.gds", nmos_contacts=False)
one_pair("rings_nmos_in_nring.gds", nmos_ring="n")

# A closed p+ ring with a slot inside its width: the slot is a second hole, and the ring still closes.
layout = new_layout()
cell = layout.create_cell("pair")
pmos(cell, 0.0, 5.0)
row(cell, 0.0, 0.0)
for a, b, c, d in ((-1.0, -1.0, 3.4, -0.9), (-1.0, -0.74, 3.4, -0.64), (-1.0, 1.84, 3.4, 2.2),
                   (-1.0, -1.0, -0.64, 2.2), (3.04, -1.0, 3.4, 2.2)):
    piece(cell, a, b, c, d, contacts=(b == 1.84))
for a, b, c, d in ((-1.1, -1.1, 3.5, -0.54), (-1.1, 1.74, 3.5, 2.3), (-1.1, -1.1, -0.54, 2.3), (2.94, -1.1, 3.5, 2.3)):
    box(cell, PSD, a, b, c, d)
write(layout, "rings_slotted.gds")
one_pair("rings_pmos_in_pring.gds", pmos_ring="p")
two_pairs("rings_second_bare.gds", 1)
two_pairs("rings_first_bare.gds", 0)

# A pair placed rotated and mirrored inside a top cell keeps its rings.
layout = new_layout()
inner = layout.create_cell("pair")
pair(inner)
top = layout.create_cell("block")
top.insert(pya.DCellInstArray(inner.cell_index(), pya.DTrans(pya.DTrans.M45, 30.0, 10.0)))
write(layout, "rings_placed.gds")

# A passive cell: one p+ ring and no MOS
layout = new_layout()
cell = layout.create_cell("passive")
ring(cell, 0, 0, 5, 5)
box(cell, PSD, -0.1, -0.1, 5.1, 5.1)
write(layout, "rings_no_mos.gds")

# A top cell with no shapes
layout = new_layout()
layout.create_cell("blank")
write(layout, "rings_blank_cell.gds")

# Two top cells
layout = new_layout()
pair(layout.create_cell("pair"))
pair(layout.create_cell("other"))
write(layout, "rings_two_tops.gds")

# Broken files: empty, not GDS, and a clean case cut in half
write_broken(folder, "rings")
