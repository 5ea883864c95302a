import math
import sys

import klayout.db as db

if len(sys.argv) != 3:
    sys.exit("spiral_paths.py: usage: spiral_paths.py GDS TOP_CELL")
path, top_name = sys.argv[1:]

layout = db.Layout()
try:
    layout.read(path)
except RuntimeError as problem:
    sys.exit(f"spiral_paths.py: {problem}")
top = layout.cell(top_name)
if top is None:
    sys.exit(f"spiral_paths.py: {path} has no cell {top_name}")

topmetal1 = layout.find_layer(126, 0)
topmetal2 = layout.find_layer(134, 0)
topvia2 = layout.find_layer(133, 0)
pin_text_layer = layout.find_layer(27, 25)


def fail(spiral, message):
    sys.exit(f"spiral_paths.py: {spiral.name} in {path}: {message}")


def placements(cell, transform):
    if cell.name.startswith("inductor2"):
        yield cell, transform
        return
    for instance in cell.each_inst():
        for step in instance.cell_inst.each_cplx_trans():
            yield from placements(instance.cell, transform * step)


def shapes(spiral, layer):
    if layer is None:
        return
    iterator = spiral.begin_shapes_rec(layer)
    while not iterator.at_end():
        yield iterator.shape(), iterator.trans()
        iterator.next()


def strip_line(points):
    count = len(points)
    if count < 4 or count % 2:
        return None

    def point(index):
        return points[index % count]

    candidates = []
    for start in range(count // 2):
        pairs = [(point(start + 1 + step), point(start - step)) for step in range(count // 2)]
        width = pairs[0][0].distance(pairs[0][1])
        if abs(pairs[-1][0].distance(pairs[-1][1]) - width) > 0.02 * width:
            continue
        regular = True
        for (first, second), (third, fourth) in zip(pairs, pairs[1:]):
            outer = third - first
            inner = fourth - second
            if outer.length() == 0 or inner.length() == 0:
                regular = False
                break
            if abs(outer.vprod(inner)) > 1e-6 * outer.length() * inner.length() or outer.sprod(inner) <= 0:
                regular = False
                break
            spacing = abs(outer.vprod(second - first)) / outer.length()
            if abs(spacing - width) > 0.02 * width:
                regular = False
                break
        if regular:
            line = [db.DPoint((a.x + b.x) / 2, (a.y + b.y) / 2) for a, b in pairs]
            candidates.append((width, line))

    # A box is a strip both ways; the short sides are its ends because strips run longer than wide.
    candidates.sort(key=lambda candidate: candidate[0])
    if not candidates or (len(candidates) > 1 and candidates[1][0] - candidates[0][0] < 1):
        return None
    return candidates[0][1]


def pieces(spiral):
    found = []
    for layer in (topmetal1, topmetal2):
        for shape, transform in shapes(spiral, layer):
            if shape.is_path():
                drawn = shape.path.transformed(transform)
                spine = [db.DPoint(point.x, point.y) for point in drawn.each_point()]
                if len(spine) < 2:
                    fail(spiral, f"path {drawn} on {layout.get_info(layer)} has one point")
                first = spine[1] - spine[0]
                last = spine[-1] - spine[-2]
                spine[0] = spine[0] - first * (drawn.bgn_ext / first.length())
                spine[-1] = spine[-1] + last * (drawn.end_ext / last.length())
                line = spine
                polygon = drawn.polygon()
            elif shape.is_box() or shape.is_polygon() or shape.is_simple_polygon():
                polygon = shape.polygon.transformed(transform)
                if polygon.holes():
                    fail(spiral, f"{polygon} on {layout.get_info(layer)} has holes")
                line = strip_line([db.DPoint(point.x, point.y) for point in polygon.each_point_hull()])
                if line is None:
                    fail(spiral, f"{polygon} on {layout.get_info(layer)} is not a strip of constant width")
            else:
                continue
            found.append({"layer": layer, "line": line, "region": db.Region(polygon), "shape": polygon})
    return found


def contact(first, second, vias):
    if first["layer"] == second["layer"]:
        overlap = first["region"] & second["region"]
        if overlap.is_empty():
            shared = first["region"].edges() & second["region"].edges()
            if shared.length() == 0:
                return None
            return shared.bbox().center().to_dtype()
    else:
        overlap = first["region"] & second["region"]
        if (overlap & vias).is_empty():
            return None
    return overlap.bbox().center().to_dtype()


def oriented(piece, toward):
    line = piece["line"]
    if line[-1].distance(toward) < line[0].distance(toward):
        return list(reversed(line))
    return list(line)


def join(spiral, trace, line):
    before, end = trace[-2], trace[-1]
    start, after = line[0], line[1]
    incoming = end - before
    outgoing = after - start
    cross = incoming.vprod(outgoing)
    if abs(cross) <= 1e-9 * incoming.length() * outgoing.length():
        offset = abs(incoming.vprod(start - end)) / incoming.length()
        if offset < 0.5 and incoming.sprod(outgoing) < 0:
            fail(spiral, f"the path turns back at {end}")
        if offset < 0.5 and incoming.sprod(start - end) < 0:
            middle = db.DPoint((end.x + start.x) / 2, (end.y + start.y) / 2)
            trace[-1] = middle
            return trace + line[1:]
        return trace + line

    # Crossing centre lines meet where they cross, which drops the stub past each end.
    along = outgoing.vprod(start - before) / outgoing.vprod(incoming)
    meeting = before + incoming * along
    if (meeting - before).sprod(incoming) <= 0 or (after - meeting).sprod(outgoing) <= 0:
        fail(spiral, f"the path cannot join {end} to {start}")
    trace[-1] = meeting
    return trace + line[1:]


def project(point, first, second):
    direction = second - first
    return first + direction * ((point - first).sprod(direction) / direction.sq_length())


def simplified(spiral, trace):
    points = [trace[0]]
    for point in trace[1:]:
        if point.distance(points[-1]) >= 0.5:
            points.append(point)
    kept = [points[0]]
    for index in range(1, len(points) - 1):
        incoming = points[index] - kept[-1]
        outgoing = points[index + 1] - points[index]
        if abs(incoming.vprod(outgoing)) <= 1e-9 * incoming.length() * outgoing.length():
            if incoming.sprod(outgoing) < 0:
                fail(spiral, f"the path turns back at {points[index]}")
            continue
        kept.append(points[index])
    kept.append(points[-1])
    return kept


def trace(spiral):
    pins = {}
    for shape, transform in shapes(spiral, pin_text_layer):
        if shape.is_text() and shape.text_string in ("LA", "LB"):
            if shape.text_string in pins:
                fail(spiral, f"has two {shape.text_string} texts")
            position = shape.text.transformed(transform)
            pins[shape.text_string] = db.DPoint(position.x, position.y)
    if sorted(pins) != ["LA", "LB"]:
        fail(spiral, f"has pin texts {sorted(pins)}, not LA and LB")

    conductors = pieces(spiral)
    vias = db.Region()
    for shape, transform in shapes(spiral, topvia2):
        if shape.is_box() or shape.is_polygon() or shape.is_simple_polygon() or shape.is_path():
            vias.insert(shape.polygon.transformed(transform))

    ends = {}
    for name, pin in pins.items():
        probe = db.Region(db.Box(pin.to_itype(1), pin.to_itype(1)).enlarged(1))
        under = [index for index, piece in enumerate(conductors) if not piece["region"].interacting(probe).is_empty()]
        if len(under) != 1:
            fail(spiral, f"{len(under)} conductor shapes under {name}, not one")
        ends[name] = under[0]

    neighbours = {index: [] for index in range(len(conductors))}
    for first in range(len(conductors)):
        for second in range(first + 1, len(conductors)):
            centre = contact(conductors[first], conductors[second], vias)
            if centre is not None:
                neighbours[first].append((second, centre))
                neighbours[second].append((first, centre))

    order = [ends["LA"]]
    contacts = []
    while True:
        onward = [(index, centre) for index, centre in neighbours[order[-1]] if len(order) < 2 or index != order[-2]]
        if order[-1] == ends["LB"]:
            if onward:
                fail(spiral, f"the path branches at the LB lead {conductors[order[-1]]['shape']}")
            break
        if len(onward) > 1:
            fail(spiral, f"the path branches at {conductors[order[-1]]['shape']}")
        if not onward:
            fail(spiral, f"the path breaks after {conductors[order[-1]]['shape']}")
        if onward[0][0] in order:
            fail(spiral, f"the path loops back to {conductors[onward[0][0]]['shape']}")
        order.append(onward[0][0])
        contacts.append(onward[0][1])
    unused = [conductors[index]["shape"] for index in range(len(conductors)) if index not in order]
    if unused:
        fail(spiral, f"the path does not use {', '.join(str(shape) for shape in unused)}")
    if len(order) < 2:
        fail(spiral, "LA and LB sit on one conductor shape")

    lines = []
    for position, index in enumerate(order):
        if position == 0:
            lines.append(list(reversed(oriented(conductors[index], contacts[0]))))
            continue
        line = oriented(conductors[index], contacts[position - 1])
        if position < len(order) - 1 and line[-1].distance(contacts[position]) > line[0].distance(contacts[position]):
            fail(spiral, f"the path enters and leaves {conductors[index]['shape']} at one end")
        lines.append(line)

    lines[0][0] = project(pins["LA"], lines[0][0], lines[0][1])
    lines[-1][-1] = project(pins["LB"], lines[-1][-2], lines[-1][-1])
    path_points = lines[0]
    for line in lines[1:]:
        path_points = join(spiral, path_points, line)
    return pins, simplified(spiral, path_points)


def number(value):
    return f"{round(value, 4) + 0.0:.4f}"


found = list(placements(top, db.ICplxTrans()))
if not found:
    sys.exit(f"spiral_paths.py: no inductor2 spiral under {top_name} in {path}")

rows = []
for spiral, transform in found:
    pins, points = trace(spiral)
    placement = db.DCplxTrans(layout.dbu) * db.DCplxTrans(transform.mag, transform.angle, transform.is_mirror(),
                                                          db.DVector(transform.disp.x, transform.disp.y))
    placed = [placement * point for point in points]
    start = placement * pins["LA"]
    end = placement * pins["LB"]
    rows.append(((round(start.x, 4), round(start.y, 4)),
                 f"LA {{{number(start.x)} {number(start.y)}}} LB {{{number(end.x)} {number(end.y)}}} path {{"
                 + " ".join(f"{number(point.x)} {number(point.y)}" for point in placed) + "}"))

for _, row in sorted(rows):
    print(row)
