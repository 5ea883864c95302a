"""Reading a GDS for the own layout checks; a file that cannot be read is an error, never an empty pass."""
import os
import sys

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


def flat_region(layout, top, layer):
    """The merged shapes of layer (a GDS layer and datatype) in top and all cells below it."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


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


def run_check(paths, top_name, check, label):
    """Runs check(layout, top), which returns (summary lines, violation lines), on each GDS in paths.
    Returns the exit status: 0 when every file passes, 1 on violations, 2 when a file cannot be checked."""
    status = 0
    for path in paths:
        try:
            layout = read_layout(path)
            top = pick_top(layout, top_name)
            summary, violations = check(layout, top)
        except CheckError as error:
            print(f"{label} check error: {error}", file=sys.stderr)
            status = max(status, 2)
            continue
        for line in summary + violations:
            print(f"{path}: {line}")
        if violations:
            print(f"{path}: FAIL: {len(violations)} violations")
            status = max(status, 1)
        else:
            print(f"{path}: PASS")
    return status
