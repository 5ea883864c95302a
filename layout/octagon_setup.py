import re
import sys

import klayout.db as db

LAYERS = {"TopMetal1": (126, 0), "TopMetal2": (134, 0), "TopVia2": (133, 0)}
PIN_TEXT = (27, 25)
PCELL_LEAD = 31.0


def fail(message):
    sys.exit(f"octagon_setup.py: {message}")


if len(sys.argv) != 3:
    fail("usage: octagon_setup.py SETUP.m GDS")
source, target = sys.argv[1:]
try:
    with open(source) as stream:
        lines = stream.read().splitlines()
except OSError as problem:
    fail(f"cannot read {source}: {problem.strerror}")

number = r"(-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)"
polygons = []
points = {}
port = None
for count, line in enumerate(lines, 1):
    point = re.match(rf"\s*p\(([12]),(\d+)\)\s*=\s*{number}\s*;", line)
    if point:
        points.setdefault(int(point.group(2)), {})[int(point.group(1))] = float(point.group(3))
        continue
    polygon = re.match(r"\s*CSX\s*=\s*AddLinPoly\(\s*CSX\s*,\s*'(\w+)'", line)
    if polygon:
        layer = polygon.group(1)
        if layer not in LAYERS:
            fail(f"line {count}: polygon on {layer}, which is not a spiral layer")
        indices = sorted(points)
        if len(indices) < 3 or indices != list(range(1, len(indices) + 1)) \
                or any(sorted(points[index]) != [1, 2] for index in indices):
            fail(f"line {count}: the polygon before it lacks coordinates")
        polygons.append((layer, [db.DPoint(points[index][1], points[index][2]) for index in indices]))
        points = {}
        continue
    lumped = re.match(rf"\s*\[CSX, port\]\s*=\s*AddLumpedPort\(.*?\[\s*{number}\s+{number}\s+\S+\]\s*,"
                      rf"\s*\[\s*{number}\s+{number}\s+\S+\]", line)
    if lumped:
        port = [float(lumped.group(index)) for index in range(1, 5)]
if points:
    fail("coordinates after the last polygon")
if not polygons:
    fail(f"{source} holds no polygons")
if port is None:
    fail(f"{source} places no lumped port")

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("inductor2_setup")
regions = {name: db.Region() for name in LAYERS}
for layer, hull in polygons:
    shape = db.DPolygon(hull).to_itype(layout.dbu)
    cell.shapes(layout.layer(*LAYERS[layer])).insert(shape)
    regions[layer].insert(shape)
if regions["TopMetal2"].is_empty():
    fail(f"{source} has no TopMetal2 turns")

# The leads are the TopMetal1 strips that reach below the octagon.
outline = regions["TopMetal2"].bbox().bottom * layout.dbu
leads = sorted((polygon.bbox() for polygon in regions["TopMetal1"].merged().each()
                if polygon.bbox().bottom * layout.dbu < outline), key=lambda box: box.center().x)
if len(leads) != 2:
    fail(f"{len(leads)} TopMetal1 leads reach below the octagon, not two")
left, right = (db.DBox(box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu)
               for box in leads)
if abs(left.width() - right.width()) > 0.001 or abs(left.bottom - right.bottom) > 0.001:
    fail(f"the leads {left} and {right} differ in width or end")
plane = min(port[1], port[3])
if abs(plane - left.bottom) > 0.001:
    fail(f"the port lies at y {plane}, not at the lead ends at y {left.bottom}")
if abs(min(port[0], port[2]) - left.right) > 0.001 or abs(max(port[0], port[2]) - right.left) > 0.001:
    fail(f"the port spans x {min(port[0], port[2])} to {max(port[0], port[2])}, not the gap between the leads")

for name, box in (("LA", left), ("LB", right)):
    cell.shapes(layout.layer(*PIN_TEXT)).insert(db.DText(name, db.DTrans(db.DVector(box.center().x, plane))))
options = db.SaveLayoutOptions()
options.write_context_info = False
options.gds2_write_timestamps = False
try:
    layout.write(target, options)
except RuntimeError as problem:
    fail(f"cannot write {target}: {problem}")

outside = outline - plane
print(f"lead {outside - PCELL_LEAD:.4f} gap {right.left - left.right:.4f} width {left.width():.4f} "
      f"outside {outside:.4f} plane {plane:.4f} outline {outline:.4f}")
