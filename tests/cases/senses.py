# Generates the winding sense GDS cases of the pytest tests into build/tests/cases; tests/conftest.py runs it after spirals.py with
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout KLAYOUT_HOME=$PWD/build/klayout klayout -zz -r tests/cases/senses.py
import os

import pya

folder = globals().get("cases", "build/tests/cases")
os.makedirs(folder, exist_ok=True)

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("senses.py: the kit's SG13_dev library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

options = pya.SaveLayoutOptions()
options.write_context_info = False
options.gds2_write_timestamps = False


def draw(layout):
    pcell = library.layout().pcell_id("inductor2")
    parameters = {"w": "6u", "s": "2.1u", "d": "131.8u", "nr_r": 2}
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


def erase(spiral, layer, datatype, keep):
    shapes = spiral.shapes(spiral.layout().layer(layer, datatype))
    for shape in [shape for shape in shapes.each() if not keep(shape)]:
        shapes.erase(shape)


def near_la(shape):
    return shape.dbbox().contains(pya.DPoint(-4.05, 41.1))


# mirrored about the x axis
layout = new_layout()
spiral = draw(layout)
top = layout.create_cell("tank")
top.insert(pya.DCellInstArray(spiral.cell_index(), pya.DTrans(pya.DTrans.M0, pya.DVector(12.5, -30))))
write(layout, "spiral_mirrored_x.gds")

# two levels deep: a block of one spiral mirrored about x, placed turned
# by 90 degrees as a column of two
layout = new_layout()
spiral = draw(layout)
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
    spiral = draw(layout)
    damage(spiral)
    layout.create_cell(name).insert(pya.DCellInstArray(spiral.cell_index(), pya.DTrans()))

# The strip at LA is redrawn to run from the vias straight at the centre, so
# that the travel is parallel to the radius.
spiral = draw(layout)
erase(spiral, 134, 0, lambda shape: not near_la(shape))
spiral.shapes(layout.layer(134, 0)).insert(pya.DPath([pya.DPoint(-4.05, 41.1), pya.DPoint(0, 110.01)], 6))
layout.create_cell("radial").insert(pya.DCellInstArray(spiral.cell_index(), pya.DTrans()))
write(layout, "spiral_faults.gds")
