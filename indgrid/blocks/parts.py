# ============================================================================
# parts.py -- devices of a block with their pins
# ============================================================================

import klayout.db as db

from indgrid import draw, kit
from indgrid.cells import mim_bank as banks
from indgrid.cells.guard_ring import contact_row, guard_ring


class Part:
    """A cell to place, with its pins as (terminal, layer, box) in its own frame."""

    def __init__(self, cell, pins):
        self.cell, self.pins = cell, pins

    def pin(self, terminal):
        found = [(layer, box) for name, layer, box in self.pins if name == terminal]
        if not found:
            raise kit.KitError(f"{self.cell.name} has no pin {terminal}")
        return found


def ring_pin(outer, width):
    """The lower side of a guard ring, as a pin box."""
    ring = draw.um(width)
    return db.Box(outer.left + ring, outer.bottom, outer.right - ring, outer.bottom + ring)


def ring_round(cell, width=0.5):
    """A ptap ring tied to VSS round everything drawn in the cell."""
    spacing = draw.um(kit.rule("pSD_b") + kit.rule("pSD_c1"))
    outer = guard_ring(cell, cell.bbox().enlarged(spacing, spacing), width, "ptap", "VSS")
    return ("VSS", "Metal1", ring_pin(outer, width))


# ----------------------------------------------------------------------------
# npn13G2 in its own ring
# ----------------------------------------------------------------------------

def landing_bar(cell, strip):
    """A Metal2 bar with one row of Via1 along a Metal1 strip, as thin as its vias allow.

    The bar stays thin so that it keeps the wide-metal spacing M2.e from the
    emitter pad, as hbt_pair's landing bars do.
    """
    cut = draw.via_size()
    slim = draw.snap(cut / 2 + draw.um(max(kit.rule("V1_c"), kit.rule("Vn_c"))))
    reach = strip.width() // 2 - draw.via_enclosure()
    centre = strip.center()
    bar = db.Box(centre.x - reach, centre.y - slim, centre.x + reach, centre.y + slim)
    draw.rect(cell, "Metal2.drawing", bar)
    draw.via_array(cell, "Via1", bar)
    return bar


def npn(layout, name, nx):
    """One npn13G2 in a ptap ring; collector and base on Metal2 bars, emitter on its Metal2 pad."""
    device = kit.pcell(layout, "npn13G2", Nx=nx)
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    terminals = kit.npn_terminals(device)
    pins = [("C", "Metal2", landing_bar(top, terminals["C"])),
            ("B", "Metal2", landing_bar(top, terminals["B"])),
            ("E", "Metal2", terminals["E"])]
    pins.append(ring_round(top))
    return Part(top, pins)


def npn_row(layout, name, nx, count):
    """Units of one npn13G2 abutted in a row in one ptap ring, each terminal on a Metal3 bus.

    The units are in parallel, not matched halves, so straight buses are the
    shortest wiring.
    """
    device = kit.pcell(layout, "npn13G2", Nx=nx)
    top = layout.create_cell(name)
    terminals = kit.npn_terminals(device)
    pitch = device.bbox().width()
    half = draw.snap(draw.via_size() / 2 + draw.via_enclosure())
    bus = draw.um(0.40)
    for index in range(count):
        x = index * pitch
        top.insert(db.CellInstArray(device.cell_index(), db.Trans(x, 0)))
        for signal in ("C", "B"):
            strip = terminals[signal].moved(x, 0)
            landing_bar(top, strip)
            reach = strip.width() // 2 - draw.via_enclosure()
            centre = strip.center()
            draw.via_array(top, "Via2", db.Box(centre.x - reach, centre.y - half, centre.x + reach, centre.y + half))
    pins = []
    last = (count - 1) * pitch
    for signal in ("C", "B"):
        shape = terminals[signal]
        y = draw.snap(shape.center().y)
        box = db.Box(shape.left, y - bus // 2, last + shape.right, y + bus // 2)
        draw.rect(top, "Metal3.drawing", box)
        pins.append((signal, "Metal3", box))

    # Emitter pads joined on Metal2, so that no Metal3 runs between the other buses
    pad = terminals["E"]
    y = draw.snap(pad.center().y)
    box = db.Box(pad.left, y - bus // 2, last + pad.right, y + bus // 2)
    draw.rect(top, "Metal2.drawing", box)
    pins.append(("E", "Metal2", box))
    pins.append(ring_round(top))
    return Part(top, pins)


# ----------------------------------------------------------------------------
# sg13_hv_pmos with a gate strap
# ----------------------------------------------------------------------------

def pmos(layout, name, w, l, ng):
    """An sg13_hv_pmos of ng fingers; S and D fingers widened for Via1, gates joined above the channel.

    Fingers count from the left: even fingers are the source, odd the drain.
    The PCell draws no gate contact, so a poly bar joins the finger ends above
    the active, with its contacts above the pSD so that no contact sits on
    the implant's edge.
    """
    device = kit.pcell(layout, "pmosHV", w=f"{w:g}u", l=f"{l:g}u", ng=ng)
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    read = lambda layer: db.Region(device.begin_shapes_rec(layout.layer(*kit.layer(layer)))).merged()
    active = read("Activ.drawing").bbox()
    implant = read("pSD.drawing").bbox()
    gates = sorted((polygon.bbox() for polygon in read("GatPoly.drawing").each()), key=lambda box: box.left)
    fingers = sorted((polygon.bbox() for polygon in read("Metal1.drawing").each()), key=lambda box: box.left)
    if len(fingers) != ng + 1 or len(gates) != ng:
        raise kit.KitError(f"{name}: {len(fingers)} Metal1 fingers and {len(gates)} gates for ng {ng}")

    # Source and drain fingers, strapped on Metal2 where there are several
    wide = draw.um(0.30)
    pads = []
    for finger in fingers:
        centre = finger.center().x
        pad = db.Box(centre - wide // 2, finger.bottom, centre + wide // 2, finger.top)
        draw.rect(top, "Metal1.drawing", pad)
        pads.append(pad)
    pins = []
    strap = draw.um(0.40)
    height = active.height()
    if ng == 1 or height < 3 * strap:
        pins += [("S" if index % 2 == 0 else "D", "Metal1", pad) for index, pad in enumerate(pads)]
    else:
        for terminal, first, level in (("S", 0, 1), ("D", 1, 3)):
            y = draw.snap(active.bottom + height * level / 4)
            own = pads[first::2]
            # A lone drain finger gets a bar long enough for the least Metal2 area
            reach = max(0, draw.um(0.50) - (own[-1].right - own[0].left)) // 2
            bar = db.Box(own[0].left - reach, y - strap // 2, own[-1].right + reach, y + strap // 2)
            draw.rect(top, "Metal2.drawing", bar)
            for pad in own:
                draw.via_array(top, "Via1", db.Box(pad.left, bar.bottom, pad.right, bar.top))
            pins.append((terminal, "Metal2", bar))

    # Gate bar and its contacts
    size = draw.um(kit.rule("Cnt_a"))
    enclose = draw.um(kit.rule("Cnt_d")) + draw.GRID
    cont_bottom = implant.top + draw.um(0.10)
    poly = db.Box(gates[0].left, gates[0].top - draw.um(0.08), gates[-1].right, cont_bottom + size + enclose)
    draw.rect(top, "GatPoly.drawing", poly)
    pitch = size + draw.um(kit.rule("Cnt_b"))
    for x in contact_row(poly.left + enclose + size // 2, poly.right - enclose - size // 2, size, pitch):
        draw.box(top, "Cont.drawing", x - size // 2, cont_bottom, x + size // 2, cont_bottom + size)
    end = draw.um(kit.rule("M1_c1"))
    strap = db.Box(poly.left, cont_bottom - end, poly.right, cont_bottom + size + end)
    draw.rect(top, "Metal1.drawing", strap)
    pins.append(("G", "Metal1", strap))
    if strap.bottom - active.top < draw.um(kit.rule("M1_b")):
        raise kit.KitError(f"{name}: gate strap too near the source and drain fingers")
    return Part(top, pins)


def pmos_group(layout, name, parts, gap=1.0, ring_width=0.5):
    """PMOS parts in one row inside one n-well, thick-oxide region and ntap ring tied to VCC."""
    top = layout.create_cell(name)
    pins = []
    x = 0
    for part in parts:
        box = part.cell.bbox()
        trans = db.Trans(x - box.left, -box.bottom)
        top.insert(db.CellInstArray(part.cell.cell_index(), trans))
        pins += [(f"{part.cell.name}.{terminal}", layer, trans * shape) for terminal, layer, shape in part.pins]
        x += box.width() + draw.um(gap)
    inner = top.bbox()
    draw.rect(top, "ThickGateOx.drawing", inner)
    spacing = draw.um(1.0)
    outer = guard_ring(top, inner.enlarged(spacing, spacing), ring_width, "ntap", "VCC")
    grow = draw.um(kit.rule("NW_e"))
    draw.rect(top, "NWell.drawing", outer.enlarged(grow, grow))
    pins.append(("VCC", "Metal1", ring_pin(outer, ring_width)))
    return Part(top, pins)


# ----------------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------------

class Lift:
    """TopMetal1 brought down to a Metal5 island beside the capacitor, in dbu."""

    def __init__(self):
        self.pad    = draw.um(kit.rule("TM1_a"))
        self.cut    = draw.um(kit.rule("TV1_a"))
        self.space  = draw.um(kit.rule("TM1_b"))
        self.margin = draw.um(0.6)


def lift_at(cell, x, y):
    """A TopMetal1 pad over a Metal5 island joined by one TopVia1, its left edge at x; returns the island."""
    lift = Lift()
    half = lift.pad // 2
    island = db.Box(x, y - half, x + lift.pad, y + half)
    draw.rect(cell, "TopMetal1.drawing", island)
    draw.rect(cell, "Metal5.drawing", island)
    centre = island.center()
    cut = lift.cut // 2
    draw.box(cell, "TopVia1.drawing", centre.x - cut, centre.y - cut, centre.x + cut, centre.y + cut)
    return island


def cap(layout, name, w, l):
    """One cap_cmim; the bottom plate's Metal5 is pin BOT, the top plate comes down at pin TOP."""
    unit = kit.pcell(layout, "cmim", w=f"{w:g}u", l=f"{l:g}u")
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans()))
    plate = db.Region(unit.begin_shapes_rec(layout.layer(*kit.layer("Metal5.drawing")))).bbox()
    upper = db.Region(unit.begin_shapes_rec(layout.layer(*kit.layer("TopMetal1.drawing")))).bbox()
    lift = Lift()
    y = upper.center().y
    x = plate.right + lift.margin
    island = lift_at(top, x, y)
    draw.box(top, "TopMetal1.drawing", upper.right - lift.pad, y - lift.pad // 2, island.right, y + lift.pad // 2)
    return Part(top, [("TOP", "Metal5", island), ("BOT", "Metal5", plate)])


def bank(layout, name, w, l, sections, dummies=1):
    """A mim_bank of one section; its TopMetal2 bus carried past the bank and down to Metal5 at pin TOP."""
    top = banks.mim_bank(layout, name, w, l, sections, dummies)
    unit = kit.pcell(layout, "cmim", w=f"{w:g}u", l=f"{l:g}u")
    geometry = banks.Bank(unit, banks.read_rules(), tuple(sections), dummies)
    rules = geometry.rules
    lift = Lift()
    y = geometry.slot_y(0, 0)
    half = rules.bus // 2
    pad = max(lift.pad, rules.bus_cut + 2 * rules.bus_enclose)
    x = geometry.width + rules.rim + lift.margin + lift.space
    draw.box(top, "TopMetal2.drawing", geometry.width // 2, y - half, x + pad, y + half)
    draw.box(top, "TopMetal1.drawing", x, y - pad // 2, x + pad, y + pad // 2)
    cut = rules.bus_cut // 2
    centre = x + pad // 2
    draw.box(top, "TopVia2.drawing", centre - cut, y - cut, centre + cut, y + cut)
    island = lift_at(top, x, y)
    # The bank's Metal5 is one frame with holes, so its pin is the widest solid slab
    bottom = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Metal5.drawing")))).merged()
    slabs = [slab.bbox() for polygon in bottom.each() if polygon.bbox() != island
             for slab in polygon.decompose_trapezoids(0)]
    bar = max(slabs, key=lambda box: (box.width() * box.height(), -box.bottom, box.left))
    clear_texts(top)
    return Part(top, [("TOP", "Metal5", island), ("BOT", "Metal5", bar)])


# ----------------------------------------------------------------------------
# Primitives with labelled pins
# ----------------------------------------------------------------------------

def clear_texts(cell, keep=("Metal1.text",)):
    """Drop a primitive's pin labels, so that only the block's own labels name nets."""
    layout = cell.layout()
    for name, (number, datatype) in kit.layers().items():
        if name.endswith(".text") and name not in keep:
            index = layout.find_layer(number, datatype)
            if index is not None:
                cell.shapes(index).clear()


def labelled(cell, names):
    """Pins of a primitive at its labels: the slab of metal under each label."""
    layout = cell.layout()
    pins = []
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        texts = cell.shapes(layout.layer(*kit.layer(f"{metal}.text")))
        metal_region = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(f"{metal}.drawing")))).merged()
        for shape in texts.each():
            text = shape.text
            if text.string not in names:
                continue
            point = text.trans.disp
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            for polygon in metal_region.interacting(probe).each():
                for slab in polygon.decompose_trapezoids(0):
                    box = slab.bbox()
                    if box.contains(db.Point(point.x, point.y)):
                        pins.append((text.string, metal, box))
                        break
    missing = set(names) - {name for name, _, _ in pins}
    if missing:
        raise kit.KitError(f"{cell.name}: no metal under the labels {sorted(missing)}")
    return pins
