"""Reading a GDS for the own layout checks; a file that cannot be read is an error, never an empty pass."""
import os

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


def read_layout(path):
    if not os.path.isfile(path):
        raise CheckError(f"no such file: {path}")

    with open(path, "rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if not head:
        raise CheckError(f"{path} is empty")
    if head != GDS_HEADER:
        raise CheckError(f"{path} is not a GDS stream: it does not start with a HEADER record")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).removesuffix(" in Layout.read")
        raise CheckError(f"cannot read {path}: {reason}") from None
    if layout.cells() == 0:
        raise CheckError(f"{path} holds no cells")
    return layout


def pick_top(layout, name):
    if name is not None:
        if not layout.has_cell(name):
            raise CheckError(f"no cell named {name}")
        return layout.cell(name)
    tops = [layout.cell(index) for index in layout.each_top_cell()]
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{len(tops)} top cells ({names}); name one with --top")
    return tops[0]
