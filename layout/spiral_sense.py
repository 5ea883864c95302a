import math
import re
import sys

import klayout.db as db


def fail(message):
    sys.exit(f"spiral_sense.py: {message}")


def placements(cell, transform):
    for instance in cell.each_inst():
        for element in instance.cell_inst.each_cplx_trans():
            if instance.cell.name.startswith("inductor2"):
                yield instance.cell, transform * element
            else:
                yield from placements(instance.cell, transform * element)


def shapes(spiral, transform, layer_datatype):
    layer = spiral.layout().find_layer(*layer_datatype)
    if layer is None:
        return db.Region()
    return db.Region(spiral.begin_shapes_rec(layer)).transformed(transform)


def texts(spiral, transform, layer_datatype):
    layer = spiral.layout().find_layer(*layer_datatype)
    if layer is None:
        return []
    return list(db.Texts(spiral.begin_shapes_rec(layer)).transformed(transform).each())


def centroid(region):
    area = x = y = 0.0
    for polygon in region.each():
        for edge in polygon.each_edge():
            cross = edge.p1.x * edge.p2.y - edge.p2.x * edge.p1.y
            area += cross
            x += (edge.p1.x + edge.p2.x) * cross
            y += (edge.p1.y + edge.p2.y) * cross
    return db.DPoint(x / (3 * area), y / (3 * area))


def sense(spiral, transform):
    pins = {text.string: text.position() for text in texts(spiral, transform, (27, 25))}
    if "LA" not in pins or "LB" not in pins:
        fail(f"{spiral.name} lacks its LA and LB pin texts")
    geometry = {}
    for text in texts(spiral, transform, (63, 0)):
        geometry.update(re.findall(r"(width|space|diameter|turns)=(\S+)", text.string))
    if len(geometry) != 4:
        fail(f"{spiral.name} lacks its width, space, diameter and turns label")

    topmetal2 = shapes(spiral, transform, (134, 0))
    if topmetal2.is_empty():
        fail(f"{spiral.name} has no TopMetal2")
    centre = topmetal2.bbox().to_dtype(1).center()

    probe = db.Region(db.Box(pins["LA"], pins["LA"]).enlarged(1))
    lead = shapes(spiral, transform, (126, 0)).merged().interacting(probe)
    if lead.is_empty():
        fail(f"no TopMetal1 lead under LA in {spiral.name}")
    vias = shapes(spiral, transform, (133, 0)).interacting(lead)
    if vias.is_empty():
        fail(f"no TopVia2 on the LA lead of {spiral.name}")

    # Look only within one via array size of the vias, so that the strip is the turn
    # they land on and not the whole merged spiral.
    array = vias.bbox()
    window = db.Region(array.enlarged(max(array.width(), array.height())))
    strip = (topmetal2 & window).interacting(vias)
    beyond = strip - lead
    if strip.is_empty() or beyond.is_empty():
        fail(f"no TopMetal2 strip leaves the LA vias of {spiral.name}")

    landing = array.to_dtype(1).center()
    radius = landing - centre
    travel = centroid(beyond) - landing
    cross = radius.x * travel.y - radius.y * travel.x
    if abs(cross) < 0.1 * radius.length() * travel.length():
        fail(f"the sense of {spiral.name} at LA is undecided")

    return pins["LA"], centre, 1 if cross > 0 else -1, geometry


if len(sys.argv) != 3:
    fail("usage: spiral_sense.py GDS TOP")
path, top_name = sys.argv[1:]

layout = db.Layout()
try:
    layout.read(path)
except RuntimeError as problem:
    fail(problem)
if layout.cells() == 0:
    fail(f"{path} holds no cells")
top = layout.cell(top_name)
if top is None:
    fail(f"{path} has no cell {top_name}")

if top_name.startswith("inductor2"):
    found = [(top, db.ICplxTrans())]
else:
    found = list(placements(top, db.ICplxTrans()))
if not found:
    fail(f"{top_name} in {path} places no inductor2 spiral")

dbu = layout.dbu
lines = []
for spiral, transform in found:
    pin, centre, winding, geometry = sense(spiral, transform)
    position = (round(pin.x * dbu, 4), round(pin.y * dbu, 4))
    lines.append((position, f"LA {{{pin.x * dbu:.4f} {pin.y * dbu:.4f}}} "
                            f"centre {{{centre.x * dbu:.4f} {centre.y * dbu:.4f}}} sense {winding:+d} "
                            f"w {geometry['width']} s {geometry['space']} d {geometry['diameter']} turns {geometry['turns']}"))
for position, line in sorted(lines):
    print(line)
