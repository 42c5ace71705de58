# ============================================================================
# gds.py -- reading a GDS and the cell to judge
# ============================================================================

from pathlib import Path

import klayout.db as db

from indgrid import kit

HEADER = b"\x00\x06\x00\x02"   # first GDSII record: HEADER, 2-byte int


class GdsError(RuntimeError):
    pass


def read(path, cell=None):
    """The layout and the named cell, or its one top cell, or GdsError saying why not."""
    file = Path(path)
    if not file.is_file():
        raise GdsError(f"no GDS at {path}")
    try:
        with open(file, "rb") as stream:
            head = stream.read(len(HEADER))
    except OSError as error:
        raise GdsError(f"cannot read {path}: {error.strerror or error}") from None
    if head != HEADER:
        raise GdsError(f"{path} is not a GDSII stream (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(file))
    except Exception as error:
        raise GdsError(f"cannot read {path}: {str(error).strip()}") from None

    if cell is not None:
        found = layout.cell(cell)
        if found is None:
            raise GdsError(f"{path} has no cell {cell!r}")
        return layout, found
    tops = list(layout.top_cells())
    if not tops:
        raise GdsError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise GdsError(f"{path} has several top cells ({names}): name one")
    return layout, tops[0]


# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

def region(layout, cell, name):
    """The flattened polygons of one kit layer under cell."""
    index = layout.find_layer(*kit.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def texts(layout, cell, name):
    """The flattened texts of one kit layer under cell."""
    index = layout.find_layer(*kit.layer(name))
    if index is None:
        return db.Texts()
    return db.Texts(cell.begin_shapes_rec(index))
