# ============================================================================
# draw.py -- boxes, via stacks and labels in dbu
# ============================================================================

import klayout.db as db

from indgrid import kit

GRID = 5
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS   = ["Via1", "Via2", "Via3", "Via4"]


def snap(value):
    return int(round(value / GRID)) * GRID


def um(value):
    return snap(kit.to_dbu(value))


def shapes(cell, name):
    return cell.shapes(cell.layout().layer(*kit.layer(name)))


def box(cell, name, left, bottom, right, top):
    shape = db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
    shapes(cell, name).insert(shape)
    return shape


def rect(cell, name, shape):
    """A box already built, on a named layer."""
    shapes(cell, name).insert(shape)
    return shape


def label(cell, metal, text, point):
    shapes(cell, f"{metal}.text").insert(db.Text(text, db.Trans(point)))


# ----------------------------------------------------------------------------
# Vias
# ----------------------------------------------------------------------------

def via_size():
    return um(kit.rule("V1_a"))


def via_space():
    return max(um(kit.rule("V1_b")), um(kit.rule("Vn_b")))


def via_array_space():
    return max(um(kit.rule("V1_b1")), um(kit.rule("Vn_b1")))


def via_enclosure():
    return um(max(kit.rule("V1_c1"), kit.rule("Vn_c1")))


def via_array(cell, via, area):
    """Fill a box with the most cuts of one via layer that fit inside its enclosure."""
    size, space, margin = via_size(), via_space(), via_enclosure()
    inner = area.enlarged(-margin, -margin)
    placed = []
    columns = max(1, (inner.width() + space) // (size + space))
    rows = max(1, (inner.height() + space) // (size + space))

    # An array of more than 3 by 3 cuts needs the wider array space between
    # its rows (V1.b1, Vn.b1), the plain space between its columns.
    row_space = space
    if columns > 3 and rows > 3:
        wide = (inner.height() + via_array_space()) // (size + via_array_space())
        if wide > 3:
            row_space, rows = via_array_space(), wide
        else:
            rows = 3
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * row_space
    x0 = snap(inner.center().x - span_x / 2)
    y0 = snap(inner.center().y - span_y / 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * (size + space)
            y = y0 + row * (size + row_space)
            placed.append(box(cell, f"{via}.drawing", x, y, x + size, y + size))
    return placed


def stack(cell, lower, upper, area):
    """Metal from lower to upper over one box, with vias between each pair."""
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last + 1):
        box(cell, f"{METALS[index]}.drawing", area.left, area.bottom, area.right, area.top)
    for index in range(first, last):
        via_array(cell, f"{VIAS[index]}", area)

