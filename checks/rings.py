"""Guard-ring check of the architecture's section Layout: every MOS diffusion lies inside a closed
tie ring of its type, a p+ ring in the substrate for NMOS and an n+ ring in NWell for PMOS.

A MOS diffusion is one merged Activ polygon that GatPoly crosses, so a row of fingers counts once.
A ring is a merged Activ polygon with no gate on it and at least one contact on it, and it is closed
when that polygon has a hole; the diffusion must lie wholly inside such a hole. A gap of any width, one grid step included,
leaves the polygon without a hole. Exit 0 when every diffusion is enclosed, 1 on violations,
2 when the check cannot run (missing, empty or garbled GDS, no top cell, no MOS device).
"""
import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layout_file import CheckError, flat_region, run_check  # noqa: E402

# IHP SG13G2 GDS layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)

RING_NAME = {"NMOS": "p+ tie ring in the substrate", "PMOS": "n+ ring in NWell"}


def holes_of(region):
    holes = db.Region()
    for polygon in region.each():
        for number in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(number))))
    return holes


def holder_cell(layout, top, box):
    """The cell whose own Activ shape makes up the diffusion at box."""
    index = layout.find_layer(*ACTIV)
    shapes = db.RecursiveShapeIterator(layout, top, index, box, True)
    if not shapes.at_end():
        return shapes.cell().name
    return top.name


def place(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; "
            f"{box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def check(layout, top, allow_none):
    """Returns (summary lines, violation lines)."""
    if top.bbox().empty():
        raise CheckError(f"cell {top.name} holds no shapes")

    activ = flat_region(layout, top, ACTIV)
    gatpoly = flat_region(layout, top, GATPOLY)
    psd = flat_region(layout, top, PSD)
    nwell = flat_region(layout, top, NWELL)
    cont = flat_region(layout, top, CONT)

    gates = activ & gatpoly
    diffusions = activ.interacting(gates)
    taps = activ.not_interacting(gates)
    p_activ = taps.overlapping(psd).not_overlapping(nwell)
    n_activ = taps.inside(nwell).not_overlapping(psd)
    p_taps = p_activ.interacting(cont)
    n_taps = n_activ.interacting(cont)
    enclosures = {"NMOS": holes_of(p_taps), "PMOS": holes_of(n_taps)}
    wrong = {"NMOS": holes_of(n_taps), "PMOS": holes_of(p_taps)}
    bare_rings = {"NMOS": holes_of(p_activ.not_interacting(cont)), "PMOS": holes_of(n_activ.not_interacting(cont))}

    kinds = {"NMOS": db.Region(), "PMOS": db.Region()}
    for polygon in diffusions.each():
        own_gates = db.Region(polygon) & gates
        kind = "PMOS" if not (own_gates & psd).is_empty() else "NMOS"
        kinds[kind].insert(polygon)

    count = diffusions.count()
    if count == 0 and not allow_none:
        raise CheckError(f"no MOS device in cell {top.name}: no Activ crossed by GatPoly on layers "
                         f"{ACTIV[0]}/{ACTIV[1]} and {GATPOLY[0]}/{GATPOLY[1]}")

    summary = [f"{top.name}: {count} MOS diffusions ({kinds['NMOS'].count()} NMOS, "
               f"{kinds['PMOS'].count()} PMOS, {gates.count()} gates), "
               f"{p_taps.count()} p+ and {n_taps.count()} n+ tap shapes, "
               f"{enclosures['NMOS'].count()} closed p+ and {enclosures['PMOS'].count()} closed n+ rings"]
    violations = []
    for kind in ("NMOS", "PMOS"):
        bare = kinds[kind].not_inside(enclosures[kind])
        for polygon in sorted(bare.each(), key=lambda shape: (shape.bbox().left, shape.bbox().bottom)):
            box = polygon.bbox()
            gate_count = (db.Region(polygon) & gates).count()
            line = (f"ring missing: {kind} diffusion of {gate_count} gates at {place(box, layout.dbu)} "
                    f"in cell {holder_cell(layout, top, box)} is not inside a closed {RING_NAME[kind]}")
            if not db.Region(polygon).inside(wrong[kind]).is_empty():
                line += " (it sits inside a ring of the other type)"
            if not db.Region(polygon).inside(bare_rings[kind]).is_empty():
                line += " (it sits inside a closed ring with no contact)"
            violations.append(line)
    return summary, violations


def arguments(argv):
    parser = argparse.ArgumentParser(prog="checks/rings.py",
                                     description="Check that every MOS diffusion sits in a closed guard ring of its type.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--top", help="the cell to check, when the GDS has more than one top cell")
    parser.add_argument("--allow-none", action="store_true",
                        help="pass a layout with no MOS device (a passive cell) instead of failing")
    return parser.parse_args(argv)


def main(argv):
    values = arguments(argv)
    return run_check(values.gds, values.top, lambda layout, top: check(layout, top, values.allow_none), "rings")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
