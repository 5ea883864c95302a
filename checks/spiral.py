import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layout_file import CheckError, read_layout  # noqa: E402

GRID = 0.01
TOLERANCE = GRID / 2
TOP_METAL_2 = (134, 0)
MARKER = (27, 0)
SPIRAL_CELL = "inductor2"

# Cut for the y extent at this fraction of the half width, to stay clear of the
# crossovers and leads near the middle and short of the corners of the top and bottom flats.
FLAT_POSITION = 0.35


class Spiral:
    def __init__(self, top, name, transformation, metal, marker, dbu):
        self.top = top
        self.name = name
        self.transformation = transformation
        self.metal = metal.merged()
        self.marker = marker.merged()
        self.dbu = dbu

    def centre(self):
        frame = self.marker.bbox() if not self.marker.is_empty() else self.metal.bbox()
        return frame.center().x, frame.center().y

    def place(self, *points):
        texts = []
        for x, y in points:
            point = self.transformation * db.Point(round(x), round(y))
            texts.append(f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f})")
        return " to ".join(texts) + f" um in {self.top.name}"

    def length(self, units):
        return units * self.dbu * self.transformation.mag


def drawn_spacing(space):
    # Expect s plus one grid step between turns, because the PCell steps each turn out
    # by that much; the outer extent then grows by 20 nm a gap over d + 2nw + 2(n-1)s.
    return space + GRID


def outer_extent(width, space, inner, turns):
    return inner + 2 * turns * width + 2 * (turns - 1) * drawn_spacing(space)


def is_spiral_cell(cell):
    return cell.name.startswith(SPIRAL_CELL)


def cell_region(cell, layer):
    if layer is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(layer))


def loose_region(top, layer):
    if layer is None:
        return db.Region()
    shapes = top.begin_shapes_rec(layer)
    shapes.unselect_cells(SPIRAL_CELL + "*")
    return db.Region(shapes)


def placements(layout, cell, transformation, holders):
    if is_spiral_cell(cell):
        yield cell, transformation
        return
    for instance in cell.each_inst():
        if instance.cell_index not in holders:
            continue
        child = layout.cell(instance.cell_index)
        for step in instance.cell_inst.each_cplx_trans():
            yield from placements(layout, child, transformation * step, holders)


def find_spirals(layout):
    metal = layout.find_layer(*TOP_METAL_2)
    marker = layout.find_layer(*MARKER)

    holders = set()
    for cell in layout.each_cell():
        if is_spiral_cell(cell):
            holders.add(cell.cell_index())
            holders.update(cell.caller_cells())

    spirals = []
    for top in layout.top_cells():
        for cell, transformation in placements(layout, top, db.ICplxTrans(), holders):
            spirals.append(Spiral(top, f"cell {cell.name}", transformation,
                                  cell_region(cell, metal), cell_region(cell, marker), layout.dbu))

        # flattened spirals
        loose_metal = loose_region(top, metal)
        for polygon in loose_region(top, marker).merged().each():
            area = db.Region(polygon)
            spirals.append(Spiral(top, "found by its IND marker", db.ICplxTrans(),
                                  loose_metal & area, area, layout.dbu))
    return spirals


def crossings(metal, box, along_x):
    spans = []
    for polygon in (metal & db.Region(box)).merged().each():
        bounds = polygon.bbox()
        spans.append((bounds.left, bounds.right) if along_x else (bounds.bottom, bounds.top))
    return sorted(spans)


def values_text(values):
    low, high = min(values), max(values)
    if abs(high - low) < 1e-9:
        return f"{low:.3f}"
    return f"{low:.3f} to {high:.3f}"


def matches(measured, expected):
    return abs(measured - expected) <= TOLERANCE + 1e-9


def measure(spiral, width, space, inner, turns):
    figures = []
    violations = []

    def violation(text, *points):
        violations.append(f"violation: {text}, at {spiral.place(*points)}")

    metal = spiral.metal
    centre_x, centre_y = spiral.centre()
    header = f"spiral {spiral.name} centred at {spiral.place((centre_x, centre_y))}"
    if spiral.transformation.angle != 0 or spiral.transformation.is_mirror():
        mirror = " and mirrored" if spiral.transformation.is_mirror() else ""
        header += f", turned {spiral.transformation.angle:g} degrees{mirror}; x and y below are the spiral's own axes"
    figures.append(header)
    if metal.is_empty():
        violation("no TopMetal2 in the spiral", (centre_x, centre_y))
        return figures, violations
    bounds = metal.bbox()

    # x cut across the side flats
    spans = crossings(metal, db.Box(bounds.left - 1, centre_y - 1, bounds.right + 1, centre_y + 1), True)
    left = [span for span in spans if span[1] < centre_x]
    right = [span for span in spans if span[0] > centre_x]
    for span in spans:
        if span not in left and span not in right:
            violation("TopMetal2 runs through the spiral centre on the x cut", (span[0], centre_y), (span[1], centre_y))
    if not left or not right:
        violation("no turns on both sides of the x cut", (bounds.left, centre_y), (bounds.right, centre_y))
        return figures, violations

    expected_outer = outer_extent(width, space, inner, turns)
    extent_x = spiral.length(right[-1][1] - left[0][0])
    figures.append(f"outer extent x: {extent_x:.3f} um, requested {expected_outer:.3f} um "
                   f"(from d {inner:.3f} inner, w {width:.3f}, s {space:.3f}, {turns} turns)")
    if not matches(extent_x, expected_outer):
        violation(f"outer extent x {extent_x:.3f} um, requested {expected_outer:.3f} um",
                  (left[0][0], centre_y), (right[-1][1], centre_y))

    # y cuts across the top and bottom flats
    offset = round(FLAT_POSITION * (right[-1][1] - left[0][0]) / 2)
    extents_y = []
    for cut_x in (centre_x - offset, centre_x + offset):
        spans_y = crossings(metal, db.Box(cut_x - 1, bounds.bottom - 1, cut_x + 1, bounds.top + 1), False)
        if not spans_y:
            violation("no TopMetal2 on the y cut", (cut_x, bounds.bottom), (cut_x, bounds.top))
            continue
        extent_y = spiral.length(spans_y[-1][1] - spans_y[0][0])
        extents_y.append(extent_y)
        if not matches(extent_y, expected_outer):
            violation(f"outer extent y {extent_y:.3f} um, requested {expected_outer:.3f} um",
                      (cut_x, spans_y[0][0]), (cut_x, spans_y[-1][1]))
    if extents_y:
        figures.append(f"outer extent y: {values_text(extents_y)} um, requested {expected_outer:.3f} um")

    # turns
    figures.append(f"turns: {len(left)} left, {len(right)} right, requested {turns}")
    for side, side_spans in (("left", left), ("right", right)):
        if len(side_spans) != turns:
            violation(f"turn count {len(side_spans)} on the {side}, requested {turns}",
                      (side_spans[0][0], centre_y), (side_spans[-1][1], centre_y))

    # width
    traces = left + right
    widths = [spiral.length(high - low) for low, high in traces]
    figures.append(f"width: {values_text(widths)} um over {len(widths)} traces, requested {width:.3f} um")
    for (low, high), measured in zip(traces, widths):
        if not matches(measured, width):
            violation(f"width {measured:.3f} um, requested {width:.3f} um", ((low + high) / 2, centre_y))

    # spacing
    gaps = []
    for side_spans in (left, right):
        for inside, outside in zip(side_spans, side_spans[1:]):
            gaps.append((inside[1], outside[0]))
    if not gaps:
        figures.append("spacing: not measured, one turn")
        return figures, violations
    expected_gap = drawn_spacing(space)
    spacings = [spiral.length(high - low) for low, high in gaps]
    figures.append(f"spacing: {values_text(spacings)} um over {len(spacings)} gaps, "
                   f"requested {expected_gap:.3f} um (s {space:.3f} plus the PCell's grid step)")
    for (low, high), measured in zip(gaps, spacings):
        if not matches(measured, expected_gap):
            violation(f"spacing {measured:.3f} um, requested {expected_gap:.3f} um (s {space:.3f} plus the PCell's grid step)",
                      (low, centre_y), (high, centre_y))
    return figures, violations


def arguments(argv):
    parser = argparse.ArgumentParser(prog="checks/spiral.py",
                                     description="Measure the inductor2 spiral in a GDS against a requested geometry.")
    parser.add_argument("gds")
    parser.add_argument("width", type=float, help="trace width w in um")
    parser.add_argument("space", type=float, help="spacing s between turns in um")
    parser.add_argument("inner", type=float, help="inner diameter d in um")
    parser.add_argument("turns", type=int)
    values = parser.parse_args(argv)
    if values.width <= 0 or values.space <= 0 or values.inner <= 0 or values.turns < 1:
        parser.error("w, s and d must be positive and turns at least 1")
    return values


def main(argv):
    values = arguments(argv)
    try:
        layout = read_layout(values.gds)
        spirals = find_spirals(layout)
        if not spirals:
            raise CheckError(f"no spiral in {values.gds}: no cell named {SPIRAL_CELL}* and no IND marker")
        if len(spirals) > 1:
            places = "; ".join(f"{spiral.name} centred at {spiral.place(spiral.centre())}" for spiral in spirals)
            raise CheckError(f"{len(spirals)} spirals in {values.gds}, expected one: {places}")
    except CheckError as error:
        print(f"spiral check error: {error}", file=sys.stderr)
        return 2

    figures, violations = measure(spirals[0], values.width, values.space, values.inner, values.turns)
    for line in figures + violations:
        print(line)
    if violations:
        print(f"FAIL: {len(violations)} violations")
        return 1
    print("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
