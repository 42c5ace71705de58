# ============================================================================
# hbt_pair.py -- common-centroid npn13G2 pair with matched routes
# ============================================================================

import klayout.db as db

from indgrid import draw, kit
from indgrid.cells.guard_ring import guard_ring

SIGNALS = ("C", "B", "E")


# ----------------------------------------------------------------------------
# Device geometry
# ----------------------------------------------------------------------------

def device_pins(device):
    """Centre lines of the PCell's collector and base strips and emitter pad, in dbu."""
    layout = device.layout()
    strips = sorted(db.Region(device.begin_shapes_rec(layout.layer(*kit.layer("Metal1.pin")))).each(),
                    key=lambda polygon: polygon.bbox().center().y)
    if len(strips) != 2:
        raise kit.KitError(f"npn13G2 shows {len(strips)} Metal1 pins, not a collector and a base")
    emitter = db.Region(device.begin_shapes_rec(layout.layer(*kit.layer("Metal2.drawing")))).bbox()
    return {"C": strips[1].bbox().center().y, "B": strips[0].bbox().center().y, "E": emitter.center().y}


# ----------------------------------------------------------------------------
# Track plan
# ----------------------------------------------------------------------------

class Plan:
    """Two tracks a signal on Metal3, trading places at two crossings on Metal4."""

    def __init__(self, pins, columns, pitch):
        self.half   = draw.snap(draw.via_size() / 2 + draw.via_enclosure())
        space       = draw.um(kit.rule("Mn_b")) + draw.um(0.05)
        self.step   = 2 * self.half + space
        self.gap    = 2 * self.half + space + draw.um(0.05)
        self.pad    = draw.snap(kit.to_dbu(kit.rule("Mn_d") / (2 * self.half * kit.DBU)) / 2) + draw.GRID
        self.xs     = [column * pitch for column in range(columns)]
        self.cross  = [draw.snap(self.xs[0] + 0.75 * pitch), draw.snap(self.xs[-1] - 0.75 * pitch)]
        self.tracks = {
            "C": (pins["C"], pins["C"] + self.step),
            "B": (pins["B"], pins["B"] - self.step),
            "E": (draw.snap(pins["E"] + self.step / 2), draw.snap(pins["E"] - self.step / 2)),
        }

    def region(self, x):
        return 0 if x < self.cross[0] else (1 if x < self.cross[1] else 2)


def track_of(half, region):
    """Track index of a half in a region: A is near in the outer regions, B in the middle."""
    near = (half == "A") == (region != 1)
    return 0 if near else 1


# ----------------------------------------------------------------------------
# Row drawing
# ----------------------------------------------------------------------------

def draw_row(cell, device, plan, ends):
    """One row of units with every signal's two tracks, crossings and unit taps."""
    half = plan.half

    # Units and taps
    for x in plan.xs:
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(x, 0)))
        for signal in SIGNALS:
            y = plan.tracks[signal][0]
            lower = "Metal2" if signal == "E" else "Metal1"
            if lower == "Metal1":
                draw.box(cell, "Metal2.drawing", x - plan.pad, y - half, x + plan.pad, y + half)
                draw.via_array(cell, "Via1", db.Box(x - half, y - half, x + half, y + half))
            draw.via_array(cell, "Via2", db.Box(x - half, y - half, x + half, y + half))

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


# ----------------------------------------------------------------------------
# Pair
# ----------------------------------------------------------------------------

def hbt_pair(layout, name, nx=1, units=2, pitch=None, ring_width=0.5):
    """Draw a matched pair: units 2 is one ABBA row, units 4 adds the turned BAAB row."""
    if units not in (2, 4):
        raise ValueError(f"units per half must be 2 or 4, not {units}")

    device = kit.pcell(layout, "npn13G2", Nx=nx)
    outline = device.bbox()
    step = draw.um(pitch) if pitch else outline.width()
    if step < outline.width():
        raise ValueError(f"pitch {pitch} um is less than the device width {outline.width() * kit.DBU} um")
    pins = device_pins(device)
    plan = Plan(pins, 4, step)
    top = layout.create_cell(name)

    # Track ends and links
    margin = draw.um(0.5)
    left_end, right_end = plan.xs[0] - plan.half - margin, plan.xs[-1] + plan.half + margin
    links = {signal: left_end - (index + 1) * (2 * plan.half + plan.step) for index, signal in enumerate(SIGNALS)}
    centre = db.Point((plan.xs[0] + plan.xs[-1]) // 2, outline.bottom)
    turn = db.Trans(2, False, 2 * centre.x, 2 * centre.y)
    if units == 2:
        ends = ({"A": left_end, "B": left_end}, {"A": right_end, "B": right_end})
    else:
        ends = ({"A": min(links.values()) - plan.half, "B": left_end},
                {"A": right_end, "B": turn.disp.x - min(links.values()) + plan.half})

    # Rows
    row = layout.create_cell(f"{name}_row")
    draw_row(row, device, plan, ends)
    top.insert(db.CellInstArray(row.cell_index(), db.Trans()))
    if units == 4:
        top.insert(db.CellInstArray(row.cell_index(), turn))
        draw_links(top, plan, links, turn)

    # Guard ring
    devices = db.Box(outline.left, outline.bottom, plan.xs[-1] + outline.right, outline.top)
    if units == 4:
        devices += turn * devices
    spacing = draw.um(kit.rule("pSD_b") + kit.rule("pSD_c1"))
    guard_ring(top, devices.enlarged(spacing, spacing), ring_width, "ptap", "VSS")

    # Pin labels
    for signal in SIGNALS:
        near, far = plan.tracks[signal]
        draw.label(top, "Metal3", f"{signal}_A", db.Point(left_end + plan.half, near))
        draw.label(top, "Metal3", f"{signal}_B", db.Point(left_end + plan.half, far))
    return top


def draw_links(cell, plan, links, turn):
    """Net A's Metal5 links between the rows at the left end, and B's turned copy at the right."""
    half = plan.half
    for signal, x in links.items():
        near, far = plan.tracks[signal]
        lower = db.Point(x, near)
        upper = turn * db.Point(turn.disp.x - x, far)
        for end in (db.Box(x, lower.y, x, upper.y), turn * db.Box(x, lower.y, x, upper.y)):
            draw.box(cell, "Metal5.drawing", end.left - half, end.bottom - half, end.right + half, end.top + half)
        for point in (lower, db.Point(x, upper.y)):
            for image in (point, turn * point):
                pad = db.Box(image.x - half, image.y - half, image.x + half, image.y + half)
                draw.box(cell, "Metal4.drawing", pad.left - plan.pad + half, pad.bottom, pad.right + plan.pad - half, pad.top)
                draw.via_array(cell, "Via3", pad)
                draw.via_array(cell, "Via4", pad)
