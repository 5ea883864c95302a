import re
import sys

import klayout.db as db

if len(sys.argv) != 3:
    sys.exit("usage: spiral_place.py GDS TOP_CELL")
path, top_name = sys.argv[1:]

layout = db.Layout()
try:
    layout.read(path)
except RuntimeError as problem:
    sys.exit(f"spiral_place.py: {problem}")
top = layout.cell(top_name)
if top is None:
    sys.exit(f"spiral_place.py: {path} has no cell {top_name}")

placements = [instance for instance in top.each_inst() if instance.cell.name.startswith("inductor2")]
if not placements:
    sys.exit(f"spiral_place.py: {top_name} in {path} places no inductor2")

label_layer = layout.find_layer(63, 0)
pin_text_layer = layout.find_layer(27, 25)
topmetal1 = layout.find_layer(126, 0)
if None in (label_layer, pin_text_layer, topmetal1):
    sys.exit(f"spiral_place.py: {path} lacks the spiral's label, pin texts or TopMetal1")


def describe(placement):
    spiral = placement.cell
    transform = placement.dcplx_trans
    geometry = {}
    pins = {}
    for shape in spiral.shapes(label_layer).each():
        if shape.is_text():
            for key, name in (("width", "w"), ("space", "s"), ("diameter", "d"), ("turns", "nr_r")):
                found = re.search(key + r"=([0-9.]+)", shape.text_string)
                if found:
                    geometry[name] = found.group(1)
    for shape in spiral.shapes(pin_text_layer).each():
        if shape.is_text() and shape.text_string in ("LA", "LB"):
            pins[shape.text_string] = shape.text_dpos
    if sorted(geometry) != ["d", "nr_r", "s", "w"] or sorted(pins) != ["LA", "LB"]:
        sys.exit(f"spiral_place.py: {spiral.name} in {path} has geometry {geometry} and pins {sorted(pins)}")

    # Each lead's far end is the lowest point of the PCell's TopMetal1 under its pin.
    # Ours is the top cell's own TopMetal1 that carries on from there.
    leads = db.Region(spiral.begin_shapes_rec(topmetal1))
    ours = db.Region(top.shapes(topmetal1)).merged()
    out = []
    lengths = []
    for name in ("LA", "LB"):
        pin = pins[name]
        probe = db.Region(db.Box(db.DPoint(pin.x, pin.y).to_itype(layout.dbu), db.DPoint(pin.x, pin.y).to_itype(layout.dbu)).enlarged(1))
        lead = leads.interacting(probe)
        if lead.is_empty():
            sys.exit(f"spiral_place.py: no TopMetal1 lead under {name} in {spiral.name}")
        end = db.DPoint(pin.x, lead.bbox().bottom * layout.dbu)
        placed_pin = transform * db.DPoint(pin.x, pin.y)
        placed_end = transform * end
        span = placed_end - placed_pin
        direction = span * (1.0 / span.length())
        touching = [polygon for polygon in ours.each()
                    if polygon.to_dtype(layout.dbu).inside(placed_end + direction * 0.01)]
        if len(touching) != 1:
            sys.exit(f"spiral_place.py: no TopMetal1 of {top_name} carries on past the {name} lead end")
        length = max(0.0, max((point - placed_end).sprod(direction)
                              for point in touching[0].to_dtype(layout.dbu).each_point_hull()))
        lengths.append(length)
        out.append(f"{name} {{{placed_end.x:.4f} {placed_end.y:.4f} {direction.x:.4f} {direction.y:.4f} {length:.4f}}}")

    return (pins["LA"].x, pins["LA"].y), " ".join(f"{name} {geometry[name]}" for name in ("w", "s", "d", "nr_r")) + " " + " ".join(out) + f" lead {max(lengths):.4f}"


lines = []
for placement in placements:
    pin, line = describe(placement)
    placed = placement.dcplx_trans * db.DPoint(*pin)
    lines.append(((round(placed.x, 4), round(placed.y, 4)), f"pin {{{placed.x:.4f} {placed.y:.4f}}} {line}"))
for _, line in sorted(lines):
    print(line)
