# ============================================================================
# hbt_pair.py -- common-centroid npn13G2 pair with matched routes
# ============================================================================

import klayout.db as db

from indgrid import draw, kit
from indgrid.cells.guard_ring import guard_ring

SIGNALS = ("C", "B", "E")
UNITS   = (2, 4)


# ----------------------------------------------------------------------------
# Device geometry
# ----------------------------------------------------------------------------

def nx_range(device):
    """Least and greatest emitter count that the kit's npn13G2 PCell declares."""
    for parameter in device.pcell_declaration().get_parameters():
        if parameter.name == "Nx":
            return int(parameter.min_value), int(parameter.max_value)
    raise kit.KitError("the npn13G2 PCell declares no Nx")


# ----------------------------------------------------------------------------
# Track plan
# ----------------------------------------------------------------------------

class Plan:
    """Two Metal3 tracks a signal along a row of units, the near one over the pins."""

    def __init__(self, device, columns, pitch):
        shapes      = kit.npn_terminals(device)
        pins        = {signal: shape.center().y for signal, shape in shapes.items()}
        self.half   = draw.snap(draw.via_size() / 2 + draw.via_enclosure())
        self.slim   = draw.snap(draw.via_size() / 2 + draw.um(max(kit.rule("V1_c"), kit.rule("Vn_c"))))
        space       = draw.um(kit.rule("Mn_b")) + draw.um(0.05)
        self.step   = 2 * self.half + space
        self.gap    = 2 * self.half + space + draw.um(0.05)
        self.pad    = draw.snap(kit.to_dbu(kit.rule("Mn_d") / (2 * self.half * kit.DBU)) / 2) + draw.GRID
        self.offset = device.bbox().center().x
        self.pitch  = pitch
        self.xs     = [column * pitch for column in range(columns)]
        self.cross  = [self.xs[0] + pitch // 2, self.xs[-1] - pitch // 2]
        self.reach  = {signal: draw.snap(shape.width() / 2) - draw.via_enclosure() for signal, shape in shapes.items()}
        self.tracks = {
            "C": (pins["C"], pins["C"] + self.step),
            "B": (pins["B"], pins["B"] - self.step),
            "E": (draw.snap(pins["E"] + self.step / 2), draw.snap(pins["E"] - self.step / 2)),
        }

    def widest(self):
        return max(self.reach.values())


def track_of(half, region):
    """Track index of a half in a region: A is near in the outer regions, B in the middle."""
    near = (half == "A") == (region != 1)
    return 0 if near else 1


# ----------------------------------------------------------------------------
# Units, taps and links
# ----------------------------------------------------------------------------

def place_unit(cell, device, plan, x, trans=db.Trans()):
    """A unit centred on x, with a row of vias from each pin up to its near track."""
    cell.insert(db.CellInstArray(device.cell_index(), trans * db.Trans(x - plan.offset, 0)))
    half = plan.half
    for signal in SIGNALS:
        y = plan.tracks[signal][0]
        reach = plan.reach[signal]
        area = trans * db.Box(x - reach, y - half, x + reach, y + half)
        # The landing bar is only as tall as its vias need, so that a long bar
        # keeps the wider spacing that M2.e asks of it next to the emitter pad.
        if signal != "E":
            landing = max(reach, plan.pad)
            draw.rect(cell, "Metal2.drawing", trans * db.Box(x - landing, y - plan.slim, x + landing, y + plan.slim))
            draw.via_array(cell, "Via1", area)
        draw.via_array(cell, "Via2", area)


def link(cell, plan, x, start, stop):
    """A Metal5 link at x from a Metal3 track at start to one at stop."""
    half = plan.half
    draw.box(cell, "Metal5.drawing", x - half, min(start, stop) - half, x + half, max(start, stop) + half)
    for y in (start, stop):
        pad = db.Box(x - half, y - half, x + half, y + half)
        draw.box(cell, "Metal4.drawing", pad.left - plan.pad + half, pad.bottom, pad.right + plan.pad - half, pad.top)
        draw.via_array(cell, "Via3", pad)
        draw.via_array(cell, "Via4", pad)


# ----------------------------------------------------------------------------
# Four units a half: ABBA over BAAB
# ----------------------------------------------------------------------------

def draw_row(cell, device, plan, ends):
    """One ABBA row with every signal's two tracks, crossings and unit taps."""
    half = plan.half
    for x in plan.xs:
        place_unit(cell, device, plan, x)

    # Tracks and crossings
    left, right = ends
    for signal in SIGNALS:
        near, far = plan.tracks[signal]
        ys = (near, far)
        for owner in "AB":
            spans = [[left[owner], None], [None, None], [None, right[owner]]]
            for index, crossing in enumerate(plan.cross):
                jogs = (owner == "A") == (index == 0)
                before, after = spans[index], spans[index + 1]
                if jogs:
                    before[1], after[0] = crossing + half, crossing - half
                    draw.box(cell, "Metal3.drawing", crossing - half, min(ys) - half, crossing + half, max(ys) + half)
                else:
                    before[1], after[0] = crossing - plan.gap + half, crossing + plan.gap - half
                    source = ys[track_of(owner, index)]
                    target = ys[track_of(owner, index + 1)]
                    for x, y in ((crossing - plan.gap, source), (crossing + plan.gap, target)):
                        draw.via_array(cell, "Via3", db.Box(x - half, y - half, x + half, y + half))
                    draw.box(cell, "Metal4.drawing", crossing - plan.gap - half, min(ys) - half,
                             crossing + plan.gap + half, max(ys) + half)
            for region, (start, stop) in enumerate(spans):
                y = ys[track_of(owner, region)]
                draw.box(cell, "Metal3.drawing", start, y - half, stop, y + half)


def draw_rows(top, device, plan, name, bottom):
    """The ABBA row, its copy turned about the pair's centre, and the links between them."""
    half = plan.half
    margin = draw.um(0.5)
    left_end = plan.xs[0] - plan.widest() - margin
    right_end = plan.xs[-1] + plan.widest() + margin
    links = {signal: left_end - (index + 1) * (2 * half + plan.step) for index, signal in enumerate(SIGNALS)}
    turn = db.Trans(2, False, plan.xs[0] + plan.xs[-1], 2 * bottom)
    ends = ({"A": min(links.values()) - half, "B": left_end},
            {"A": right_end, "B": turn.disp.x - min(links.values()) + half})

    row = top.layout().create_cell(f"{name}_row")
    draw_row(row, device, plan, ends)
    top.insert(db.CellInstArray(row.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(row.cell_index(), turn))

    # Net A's links at the left end, B's turned copy at the right
    for signal, x in links.items():
        near, far = plan.tracks[signal]
        link(top, plan, x, near, 2 * bottom - far)
        link(top, plan, turn.disp.x - x, 2 * bottom - near, far)

    # Half B's pin is the turned image of half A's, so both see the same wiring
    for signal in SIGNALS:
        pin = db.Point(left_end + half, plan.tracks[signal][0])
        draw.label(top, "Metal3", f"{signal}_A", pin)
        draw.label(top, "Metal3", f"{signal}_B", turn * pin)


# ----------------------------------------------------------------------------
# Two units a half: AB over BA
# ----------------------------------------------------------------------------

def draw_quad(top, device, plan, bottom):
    """A cross quad whose halves are mirror images, but for one crossing a signal.

    The crossing of the lower row is the one place where the mirror would short
    the halves. Half A goes up to Metal4 there and half B down to Metal2. The
    kit's extraction rules give both metals and both via layers the same
    resistance, so the two halves keep equal wiring resistance.
    """
    half = plan.half
    pitch = plan.pitch
    centre = pitch // 2
    turn = db.Trans(2, False, pitch, 2 * bottom)
    mirror = db.Trans(db.Trans.M90, pitch, 0)
    side = plan.step // 2
    margin = draw.um(0.5)

    # Units: A B in the upper row, B A in the lower
    for x in plan.xs:
        place_unit(top, device, plan, x)
        place_unit(top, device, plan, x, turn)

    for index, signal in enumerate(SIGNALS):
        near, far = plan.tracks[signal]
        lower_near, lower_far = 2 * bottom - near, 2 * bottom - far
        reach = plan.reach[signal]
        x_link = -plan.widest() - margin - (index + 1) * (2 * half + plan.step)
        a_shapes = {"Metal3": db.Region(), "Metal4": db.Region()}
        b_shapes = {"Metal3": db.Region(), "Metal2": db.Region()}

        # Upper row and the link down
        a_shapes["Metal3"].insert(db.Box(x_link - half, near - half, reach, near + half))
        link(top, plan, x_link, near, lower_far)
        link(top, plan, pitch - x_link, near, lower_far)

        # Lower row: far track to the crossing, then near track to the unit
        a_shapes["Metal3"].insert(db.Box(x_link - half, lower_far - half, centre - side + half, lower_far + half))
        a_shapes["Metal3"].insert(db.Box(centre + side - half, lower_near - half, pitch + reach, lower_near + half))
        b_shapes["Metal3"].insert(mirror * db.Box(x_link - half, near - half, reach, near + half))
        b_shapes["Metal3"].insert(mirror * db.Box(x_link - half, lower_far - half, centre - side + half, lower_far + half))
        b_shapes["Metal3"].insert(mirror * db.Box(centre + side - half, lower_near - half, pitch + reach, lower_near + half))

        # Crossing: A over on Metal4, B under on Metal2
        bridge = [db.Box(centre - side - half, lower_far - half, centre + side + half, lower_far + half),
                  db.Box(centre + side - half, min(lower_far, lower_near) - half,
                         centre + side + half, max(lower_far, lower_near) + half)]
        vias = [db.Box(centre - side - half, lower_far - half, centre - side + half, lower_far + half),
                db.Box(centre + side - half, lower_near - half, centre + side + half, lower_near + half)]
        for shape in bridge:
            a_shapes["Metal4"].insert(shape)
            b_shapes["Metal2"].insert(mirror * shape)
        for shape in vias:
            draw.via_array(top, "Via3", shape)
            draw.via_array(top, "Via2", mirror * shape)

        for shapes in (a_shapes, b_shapes):
            for metal, region in shapes.items():
                draw.shapes(top, f"{metal}.drawing").insert(region.merged())

        # Pins at the outer ends of the upper row
        draw.label(top, "Metal3", f"{signal}_A", db.Point(x_link, near))
        draw.label(top, "Metal3", f"{signal}_B", mirror * db.Point(x_link, near))


# ----------------------------------------------------------------------------
# Pair
# ----------------------------------------------------------------------------

def check_size(device, nx, units, pitch):
    """Refuse a size whose pair is not drawn matched and clean, naming the range."""
    least, greatest = nx_range(device)
    width = device.bbox().width()
    if not isinstance(nx, int) or isinstance(nx, bool) or not least <= nx <= greatest:
        raise ValueError(f"Nx must be a whole number from {least} to {greatest}, not {nx!r}")
    if units not in UNITS:
        raise ValueError(f"units per half must be one of {UNITS}, not {units!r}")
    if pitch is None:
        return width
    step = 2 * draw.snap(kit.to_dbu(pitch) / 2)
    spacing = draw.um(kit.rule("pSD_b"))
    if step != width and step < width + spacing:
        raise ValueError(f"pitch {pitch} um must equal the device width {width * kit.DBU:g} um "
                         f"or be at least {(width + spacing) * kit.DBU:g} um")
    return step


def hbt_pair(layout, name, nx=1, units=2, pitch=None, ring_width=0.5):
    """Draw a matched pair: units 2 is an AB/BA quad, units 4 is ABBA over BAAB."""
    device = kit.pcell(layout, "npn13G2", Nx=nx)
    step = check_size(device, nx, units, pitch)
    top = layout.create_cell(name)

    # The PCell's origin is its first emitter, so units are placed by the
    # centre of their outline. Strips and emitter pad share that centre.
    bottom = device.bbox().bottom
    if units == 2:
        draw_quad(top, device, Plan(device, 2, step), bottom)
    else:
        draw_rows(top, device, Plan(device, 4, step), name, bottom)

    # Guard ring round units and wiring
    spacing = draw.um(kit.rule("pSD_b") + kit.rule("pSD_c1"))
    guard_ring(top, top.bbox().enlarged(spacing, spacing), ring_width, "ptap", "VSS")
    return top
