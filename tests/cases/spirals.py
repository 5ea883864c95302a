# Generates the spiral GDS cases of the pytest tests into build/tests/cases; tests/conftest.py runs it with
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout KLAYOUT_HOME=$PWD/build/klayout klayout -zz -r tests/cases/spirals.py
import os
import random

import pya

folder = globals().get("cases", "build/tests/cases")
os.makedirs(folder, exist_ok=True)

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("spirals.py: the kit's SG13_dev library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

options = pya.SaveLayoutOptions()
options.write_context_info = False
options.gds2_write_timestamps = False


def draw(layout, width, space, inner, turns):
    pcell = library.layout().pcell_id("inductor2")
    parameters = {"w": f"{width}u", "s": f"{space}u", "d": f"{inner}u", "nr_r": turns}
    variant = layout.add_pcell_variant(library, pcell, parameters)
    spiral = layout.convert_cell_to_static(variant)
    layout.delete_cell(variant)
    return layout.cell(spiral)


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    return layout


def write(layout, name):
    layout.write(os.path.join(folder, name), options)


def write_spiral(name, width, space, inner, turns):
    layout = new_layout()
    draw(layout, width, space, inner, turns)
    write(layout, name)


def tank(layout, placements):
    spiral = draw(layout, 6, 2.1, 131.8, 2)
    top = layout.create_cell("tank")
    for placement in placements:
        top.insert(pya.DCellInstArray(spiral.cell_index(), placement))

    # routing beside the spiral
    top.shapes(layout.layer(126, 0)).insert(pya.DBox(-150, -60, 150, -54))
    top.shapes(layout.layer(134, 0)).insert(pya.DBox(-150, -80, 150, -70))
    return top, spiral


write_spiral("spiral_exact.gds", 6, 2.1, 131.8, 2)
write_spiral("spiral_three_turns.gds", 6, 2.1, 131.8, 3)
write_spiral("spiral_wide.gds", 6.01, 2.1, 131.8, 2)
write_spiral("spiral_spaced.gds", 6, 2.11, 131.8, 2)
write_spiral("spiral_inner_160.gds", 6, 2.1, 160, 2)
write_spiral("spiral_octagon.gds", 12, 3, 200, 2)

layout = new_layout()
top, spiral = tank(layout, [pya.DTrans(pya.DVector(317.455, -52.31))])
spiral.name = "inductor2$1"
write(layout, "spiral_placed.gds")

layout = new_layout()
tank(layout, [pya.DTrans(pya.DTrans.R90, pya.DVector(41.23, 7.5))])
write(layout, "spiral_rotated.gds")

layout = new_layout()
top, spiral = tank(layout, [pya.DTrans(pya.DVector(-20.5, 12.34))])
top.flatten(True)
write(layout, "spiral_flattened.gds")

layout = new_layout()
tank(layout, [pya.DTrans(pya.DVector(0, 0)), pya.DTrans(pya.DVector(300, 0))])
write(layout, "two_spirals.gds")

# lead pairs for spiral_place.py: TopMetal1 strips from the marker edge, so
# each reaches past the PCell's 1 um lead end by its length minus 1
for name, lengths in (("tank_leads.gds", (13.5, 9.0)), ("tank_leads_swapped.gds", (9.0, 13.5))):
    layout = new_layout()
    top, spiral = tank(layout, [pya.DTrans(pya.DVector(0, 0))])
    for x, length in zip((-4.05, 4.05), lengths):
        top.shapes(layout.layer(126, 0)).insert(pya.DBox(x - 3, -length, x + 3, 0))
    write(layout, name)

# the second spiral mirrored at x = 300, so its LA lead lies at x = 304.05
layout = new_layout()
top, spiral = tank(layout, [pya.DTrans(pya.DVector(0, 0)), pya.DTrans(pya.DTrans.M90, pya.DVector(300, 0))])
for x, length in ((-4.05, 13.5), (4.05, 9.0), (304.05, 7.0), (295.95, 11.0)):
    top.shapes(layout.layer(126, 0)).insert(pya.DBox(x - 3, -length, x + 3, 0))
write(layout, "pair_leads.gds")

# two tank spirals side by side, the second mirrored about the axis between them
# or not, for the mutual inductance; gap between the outer trace edges
outer = 131.8 + 2 * 2 * 6 + 2 * (2.1 + 0.01)
for name, gap, placement in (
        ("pair_mirrored_50.gds", 50, pya.DTrans.M90),
        ("pair_mirrored_110.gds", 110, pya.DTrans.M90),
        ("pair_same_50.gds", 50, pya.DTrans.R0),
        ("pair_same_110.gds", 110, pya.DTrans.R0),
        ("pair_turned_50.gds", 50, pya.DTrans.R180)):
    layout = new_layout()
    spiral = draw(layout, 6, 2.1, 131.8, 2)
    top = layout.create_cell("pair")
    top.insert(pya.DCellInstArray(spiral.cell_index(), pya.DTrans(pya.DVector(-(outer + gap) / 2, 0))))
    shift = pya.DVector((outer + gap) / 2, 220.04 if placement == pya.DTrans.R180 else 0)
    top.insert(pya.DCellInstArray(spiral.cell_index(), pya.DTrans(placement, shift)))
    write(layout, name)

# winding sense cases
def erase(spiral, layer, datatype, keep):
    shapes = spiral.shapes(spiral.layout().layer(layer, datatype))
    for shape in [shape for shape in shapes.each() if not keep(shape)]:
        shapes.erase(shape)


def near_la(shape):
    return shape.dbbox().contains(pya.DPoint(-4.05, 41.1))


# mirrored about the x axis
layout = new_layout()
spiral = draw(layout, 6, 2.1, 131.8, 2)
top = layout.create_cell("tank")
top.insert(pya.DCellInstArray(spiral.cell_index(), pya.DTrans(pya.DTrans.M0, pya.DVector(12.5, -30))))
write(layout, "spiral_mirrored_x.gds")

# two levels deep: a block of one spiral mirrored about x, placed turned
# by 90 degrees as a column of two
layout = new_layout()
spiral = draw(layout, 6, 2.1, 131.8, 2)
block = layout.create_cell("block")
block.insert(pya.DCellInstArray(spiral.cell_index(), pya.DTrans(pya.DTrans.M0, pya.DVector(5, -3))))
top = layout.create_cell("chip")
top.insert(pya.DCellInstArray(block.cell_index(), pya.DTrans(pya.DTrans.R90, pya.DVector(10, 20)),
                              pya.DVector(0, 400), pya.DVector(1000, 0), 2, 1))
write(layout, "spiral_nested.gds")

# one damaged spiral under each top cell
layout = new_layout()
damages = {
    "no_pins": lambda spiral: erase(spiral, 27, 25, lambda shape: shape.text_string != "LB"),
    "no_label": lambda spiral: erase(spiral, 63, 0, lambda shape: "width=" not in shape.text_string),
    "no_lead": lambda spiral: erase(spiral, 126, 0, lambda shape: not shape.dbbox().contains(pya.DPoint(-4.05, 0))),
    "no_vias": lambda spiral: erase(spiral, 133, 0, lambda shape: not shape.dbbox().inside(pya.DBox(-8, 30, 0, 50))),
    "no_strip": lambda spiral: erase(spiral, 134, 0, lambda shape: not near_la(shape)),
}
for name, damage in damages.items():
    spiral = draw(layout, 6, 2.1, 131.8, 2)
    damage(spiral)
    layout.create_cell(name).insert(pya.DCellInstArray(spiral.cell_index(), pya.DTrans()))

# The strip at LA is redrawn to run from the vias straight at the centre, so
# that the travel is parallel to the radius.
spiral = draw(layout, 6, 2.1, 131.8, 2)
erase(spiral, 134, 0, lambda shape: not near_la(shape))
spiral.shapes(layout.layer(134, 0)).insert(pya.DPath([pya.DPoint(-4.05, 41.1), pya.DPoint(0, 110.01)], 6))
layout.create_cell("radial").insert(pya.DCellInstArray(spiral.cell_index(), pya.DTrans()))
write(layout, "spiral_faults.gds")

layout = new_layout()
pad = layout.create_cell("pad")
pad.shapes(layout.layer(134, 0)).insert(pya.DBox(0, 0, 80, 80))
pad.shapes(layout.layer(126, 0)).insert(pya.DBox(0, 0, 80, 80))
write(layout, "no_spiral.gds")

open(os.path.join(folder, "empty.gds"), "wb").close()

with open(os.path.join(folder, "spiral_exact.gds"), "rb") as stream:
    whole = stream.read()
with open(os.path.join(folder, "truncated.gds"), "wb") as stream:
    stream.write(whole[: len(whole) // 2])

with open(os.path.join(folder, "random.gds"), "wb") as stream:
    stream.write(random.Random(2).randbytes(2048))

# damaged tank spirals for spiral_paths.py: a gap cut in the outer right half,
# the vias under one end of the TopMetal1 crossover removed, a TopMetal2 stub
# on the outer right half, a loose TopMetal2 box
for name in ("spiral_gap.gds", "spiral_no_via.gds", "spiral_branch.gds", "spiral_stray.gds"):
    layout = new_layout()
    spiral = draw(layout, 6, 2.1, 131.8, 2)
    metal = spiral.shapes(layout.layer(134, 0))
    if name == "spiral_gap.gds":
        half = [shape for shape in metal.each() if shape.polygon.inside(pya.Point(77010, 110000))][0]
        cut = pya.Region(half.polygon) - pya.Region(pya.Box(70000, 109000, 82000, 111000))
        metal.erase(half)
        metal.insert(cut)
    elif name == "spiral_no_via.gds":
        vias = spiral.shapes(layout.layer(133, 0))
        for shape in [shape for shape in vias.each() if shape.box.left < -6000 and shape.box.bottom > 184000]:
            vias.erase(shape)
    elif name == "spiral_branch.gds":
        metal.insert(pya.Box(80010, 100000, 90010, 106000))
    else:
        metal.insert(pya.Box(-20000, 100000, -10000, 106000))
    write(layout, name)
