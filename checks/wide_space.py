"""Wide-metal space check, rules M1.f and M2.f to M5.f of the kit's layout rules (sections 5.16 and 5.17):
where a Metal1 to Metal5 line is wider than 10.0 um, any metal of its layer that runs beside it for
more than 10.0 um keeps at least 0.6 um from it.

The kit's KLayout deck, which signoff runs, gave no M5.f error on a layout with two 11.2 um plates
0.5 um apart over 11.2 um, so this check stands in for these rules. The wide part of a layer is what
survives shrinking its merged shapes by 5.0 um and growing them back; each edge of the metal that
bounds a wide part is measured against every edge of the layer that faces it. A space of exactly
0.6 um and a run of exactly 10.0 um pass, as does a line exactly 10.0 um wide.

Exit 0 when nothing is too close, 1 on violations, 2 when the check cannot run (missing, empty or
garbled GDS, no top cell, no shape on Metal1 to Metal5).
"""
import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layout_file import CheckError, flat_region, run_check  # noqa: E402

# IHP SG13G2 GDS layers
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}
WIDE = 10.0
RUN = 10.0
SPACE = 0.6


def edge_key(edge):
    return (edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)


def pair_key(pair):
    """The same two edges found from either side give one key."""
    return tuple(sorted((edge_key(pair.first), edge_key(pair.second))))


def wide_part(metal, dbu):
    """What is wider than WIDE: a line exactly WIDE across shrinks to nothing."""
    half = round(WIDE / 2 / dbu)
    return metal.sized(-half).sized(half)


def violations_of(metal, wide, dbu):
    """Returns (gap in um, box of the pair) for each pair of facing edges too close."""
    wide_edges = metal.edges() & wide.edges()
    # more than RUN: the least projection that counts is one database unit longer
    pairs = wide_edges.separation_check(metal.edges(), round(SPACE / dbu), False, db.Region.Euclidian,
                                        None, round(RUN / dbu) + 1, None)
    found = {}
    for pair in pairs.each():
        found.setdefault(pair_key(pair), pair)
    result = []
    for pair in found.values():
        result.append((pair.distance() * dbu, pair.bbox()))
    return sorted(result, key=lambda item: (item[1].left, item[1].bottom))


def place(box, dbu):
    x = (box.left + box.right) / 2 * dbu
    y = (box.bottom + box.top) / 2 * dbu
    return f"({x:.3f}, {y:.3f}) um"


def check(layout, top):
    """Returns (summary lines, violation lines)."""
    if top.bbox().empty():
        raise CheckError(f"cell {top.name} holds no shapes")
    regions = {name: flat_region(layout, top, layer) for name, layer in METALS.items()}
    if all(region.is_empty() for region in regions.values()):
        raise CheckError(f"cell {top.name} holds no shape on Metal1 to Metal5")

    summary = []
    violations = []
    for name, region in regions.items():
        wide = wide_part(region, layout.dbu)
        summary.append(f"{top.name}: {name}: {region.count()} shapes, {wide.count()} wide parts")
        for gap, box in violations_of(region, wide, layout.dbu):
            violations.append(f"{name}.f: {gap:.3f} um at {place(box, layout.dbu)} beside a line wider than "
                              f"{WIDE} um over more than {RUN} um, under {SPACE} um")
    return summary, violations


def arguments(argv):
    parser = argparse.ArgumentParser(prog="checks/wide_space.py",
                                     description="Check the 0.6 um space beside Metal1 to Metal5 lines wider than 10 um.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--top", help="the cell to check, when the GDS has more than one top cell")
    return parser.parse_args(argv)


def main(argv):
    values = arguments(argv)
    return run_check(values.gds, values.top, check, "wide space")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
