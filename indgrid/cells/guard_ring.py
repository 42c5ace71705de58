# ============================================================================
# guard_ring.py -- closed ptap or ntap ring
# ============================================================================

import klayout.db as db

from indgrid import draw, kit

KINDS = ("ptap", "ntap")


def contact_row(start, stop, size, pitch):
    """Centres of the most contacts that fit between two centres, spread evenly."""
    count = max(1, (stop - start) // pitch + 1)
    span = (count - 1) * pitch
    first = draw.snap((start + stop - span) / 2)
    return [first + index * pitch for index in range(count)]


def guard_ring(cell, enclosed, width=0.5, kind="ptap", net="VSS"):
    """Draw a closed ring whose Activ inner edge is the enclosed box, in dbu."""
    if kind not in KINDS:
        raise ValueError(f"guard ring kind {kind!r} is not one of {KINDS}")

    size  = draw.um(kit.rule("Cnt_a"))
    pitch = size + draw.um(kit.rule("Cnt_b"))
    inset = draw.um(kit.rule("Cnt_c"))
    ring  = draw.um(width)
    if ring < size + 2 * inset:
        raise ValueError(f"a ring of {width} um cannot hold a contact")

    # Ring polygons
    outer = enclosed.enlarged(ring, ring)
    active = db.Region(outer) - db.Region(enclosed)
    draw.shapes(cell, "Activ.drawing").insert(active)
    draw.shapes(cell, "Metal1.drawing").insert(active)
    if kind == "ptap":
        grow = draw.um(kit.rule("pSD_c1"))
        draw.shapes(cell, "pSD.drawing").insert(db.Region(outer.enlarged(grow, grow)) - db.Region(enclosed.enlarged(-grow, -grow)))
    else:
        grow = draw.um(kit.rule("NW_e"))
        draw.shapes(cell, "NWell.drawing").insert(db.Region(outer.enlarged(grow, grow)) - db.Region(enclosed.enlarged(-grow, -grow)))

    # Contacts on the ring centre line
    half = ring // 2
    left, right = enclosed.left - half, enclosed.right + half
    bottom, top = enclosed.bottom - half, enclosed.top + half
    centres = [(x, y) for y in (bottom, top) for x in contact_row(left, right, size, pitch)]
    centres += [(x, y) for x in (left, right) for y in contact_row(bottom + pitch, top - pitch, size, pitch)]
    for x, y in centres:
        corner = draw.snap(x - size / 2), draw.snap(y - size / 2)
        draw.box(cell, "Cont.drawing", corner[0], corner[1], corner[0] + size, corner[1] + size)

    # Net label
    draw.label(cell, "Metal1", net, db.Point(draw.snap((left + right) / 2), bottom))
    return outer
