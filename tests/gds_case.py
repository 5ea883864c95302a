"""Drawing for the case generators of the own layout checks in tests/cases, which klayout -zz -r runs.
The cases use the kit's GDS layers on a 1 nm database unit and carry no time stamps."""
import os

import pya

OPTIONS = pya.SaveLayoutOptions()
OPTIONS.write_context_info = False
OPTIONS.gds2_write_timestamps = False


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    return layout


def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(pya.DBox(x1, y1, x2, y2))


def write(layout, folder, name):
    layout.write(os.path.join(folder, name), OPTIONS)


def write_broken(folder, prefix):
    """PREFIX_empty.gds, PREFIX_garbled.gds (not GDS) and PREFIX_truncated.gds, the first half of
    PREFIX_clean.gds, which must be drawn first."""
    open(os.path.join(folder, f"{prefix}_empty.gds"), "wb").close()
    with open(os.path.join(folder, f"{prefix}_garbled.gds"), "wb") as stream:
        stream.write(b"this is not a GDS stream\n" * 8)
    with open(os.path.join(folder, f"{prefix}_clean.gds"), "rb") as stream:
        clean = stream.read()
    with open(os.path.join(folder, f"{prefix}_truncated.gds"), "wb") as stream:
        stream.write(clean[: len(clean) // 2])
