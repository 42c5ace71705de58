# ============================================================================
# fuse_link.py -- rsil fuse link with programming current heads
# ============================================================================

import functools
import math
from dataclasses import dataclass

import klayout.db as db

from indgrid import draw, kit

# Widest head in um, and least head width in link widths
HEAD_LIMIT = 20.0
WIDENING   = 2


# ----------------------------------------------------------------------------
# Current ratings
# ----------------------------------------------------------------------------

def lef_ratings(path):
    """Current in mA that a Via1 cut and a um of Metal2 may carry, from a technology LEF."""
    if not path.is_file():
        raise kit.KitError(f"no technology LEF at {path}")
    table, layer = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "LAYER":
            layer = words[1]
        elif words[:1] == ["END"]:
            layer = None
        elif layer and words[:2] == ["DCCURRENTDENSITY", "AVERAGE"]:
            try:
                table[layer] = float(words[2].rstrip(";"))
            except (IndexError, ValueError):
                raise kit.KitError(f"{path.name}: cannot read {line.strip()!r}") from None
    missing = [name for name in ("Via1", "Metal2") if name not in table]
    if missing:
        raise kit.KitError(f"{path.name} gives no DC current density for {', '.join(missing)}")
    return {"via": table["Via1"], "metal2": table["Metal2"]}


@functools.lru_cache(maxsize=None)
def ratings():
    """Current in mA that a contact on rsil, a Via1 cut and a um of Metal2 may carry."""
    lef = lef_ratings(kit.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef")

    # The contact figure is the rsil PCell's own limit a contact (rsilG2_ikspec,
    # 0.11 mA), which is below the 0.3 mA a contact of the process specification.
    return {"contact": kit.quantity("rsilG2_ikspec") * 1e3, **lef}


# ----------------------------------------------------------------------------
# Head plan
# ----------------------------------------------------------------------------

@dataclass
class Grid:
    columns: int
    rows:    int
    size:    int
    across:  int
    along:   int

    def width(self):
        return self.columns * self.size + (self.columns - 1) * self.across

    def length(self):
        return self.rows * self.size + (self.rows - 1) * self.along


def fit(room, size, space, need):
    """Cuts across a room and the rows of them that hold a number of cuts."""
    columns = (room + space) // (size + space)
    return columns, math.ceil(need / columns)


@dataclass
class Head:
    width:    int
    contacts: Grid
    vias:     Grid

    def length(self):
        return max(self.contacts.length(), self.vias.length())


def plan_head(w, current_ma):
    """The narrowest head whose contacts, vias and Metal2 carry the current, in dbu."""
    rating = ratings()
    contact_need = math.ceil(current_ma / rating["contact"] - 1e-9)
    via_need     = math.ceil(current_ma / rating["via"] - 1e-9)

    contact_size  = draw.um(kit.rule("Cnt_a"))
    contact_space = draw.um(kit.rule("Cnt_b"))
    contact_rows  = draw.um(kit.rule("Cnt_b1"))
    poly_over     = draw.um(kit.rule("Cnt_d"))
    via_size      = draw.um(kit.rule("V1_a"))
    via_space     = draw.um(kit.rule("V1_b"))
    via_rows      = draw.um(kit.rule("V1_b1"))
    via_over      = draw.via_enclosure()

    # Contacts and vias cover the same plate, so Metal1 carries current only
    # from a contact to the vias over it. Metal2 takes it across the head. The
    # head is at least twice the link's width, so that the link alone blows.
    least = max(WIDENING * draw.um(w),
                kit.to_dbu(current_ma / rating["metal2"]),
                contact_size + 2 * poly_over,
                via_size + 2 * via_over)
    width = 2 * draw.GRID * math.ceil(least / (2 * draw.GRID))

    # Rows use the array spacing in one direction, as Cnt.b1 and V1.b1 allow.
    columns, rows = fit(width - 2 * poly_over, contact_size, contact_space, contact_need)
    contacts = Grid(columns, rows, contact_size, contact_space, contact_rows)
    columns, rows = fit(width - 2 * via_over, via_size, via_space, via_need)
    vias = Grid(columns, rows, via_size, via_space, via_rows)

    # Spread the vias over the contacts, and the contacts under the vias
    while vias.length() + via_size + via_rows <= contacts.length():
        vias.rows += 1
    while contacts.length() + contact_size + contact_rows <= vias.length():
        contacts.rows += 1
    return Head(width, contacts, vias)


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

def kit_bounds():
    return tuple(kit.quantity(f"rsil_{name}") * 1e6 for name in ("minW", "maxW", "minL", "maxL"))


def on_grid(value, step):
    steps = value / (step * kit.DBU)
    return abs(steps - round(steps)) < 1e-6


def check_size(w, l, current_ma):
    """Refuse a link or current that the cell cannot draw clean and carry."""
    for name, value in (("w", w), ("l", l), ("current_ma", current_ma)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, not {value!r}")
    least_w, greatest_w, least_l, greatest_l = kit_bounds()
    if not least_w <= w <= greatest_w:
        raise ValueError(f"w {w} um is outside the kit's rsil range {least_w:g} to {greatest_w:g} um")
    if not least_l <= l <= greatest_l:
        raise ValueError(f"l {l} um is outside the kit's rsil range {least_l:g} to {greatest_l:g} um")

    # The heads are centred on the link, so half of w must lie on the grid.
    for name, value, step in (("w", w, 2 * draw.GRID), ("l", l, draw.GRID)):
        if not on_grid(value, step):
            raise ValueError(f"{name} {value} um is not a multiple of {step * kit.DBU:g} um")

    head = plan_head(w, current_ma)
    if head.width > draw.um(HEAD_LIMIT):
        raise ValueError(f"a head for {current_ma} mA on a {w} um link is {head.width * kit.DBU:g} um wide, "
                         f"over the {HEAD_LIMIT:g} um limit")
    return head


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def place_grid(cell, layer, grid, centre, top):
    """A grid of cuts centred on x, its first row starting at top and going down."""
    left = draw.snap(centre - grid.width() / 2)
    for column in range(grid.columns):
        for row in range(grid.rows):
            x = left + column * (grid.size + grid.across)
            y = top - row * (grid.size + grid.along)
            draw.box(cell, f"{layer}.drawing", x, y - grid.size, x + grid.size, y)


def link_contacts(device):
    """Bounding box of the PCell's contact at the lower end of the link."""
    layout = device.layout()
    cuts = db.Region(device.begin_shapes_rec(layout.layer(*kit.layer("Cont.drawing"))))
    lower = [polygon.bbox() for polygon in cuts.each() if polygon.bbox().top <= 0]
    if not lower:
        raise kit.KitError("the rsil PCell drew no contact below its body")
    box = lower[0]
    for other in lower[1:]:
        box += other
    return box


def draw_head(cell, device, head):
    """The lower head in the PCell's frame: wide poly, contacts, Metal1, vias and Metal2."""
    centre    = device.bbox().center().x
    half      = head.width // 2
    poly_over = draw.um(kit.rule("Cnt_d"))
    via_over  = draw.via_enclosure()
    device_metal = db.Region(device.begin_shapes_rec(device.layout().layer(*kit.layer("Metal1.drawing"))))
    metal_top = max(polygon.bbox().top for polygon in device_metal.each() if polygon.bbox().top <= 0)

    # Cut grids below the PCell's contact bar
    top = link_contacts(device).bottom - draw.um(kit.rule("CntB_b2"))
    bottom = top - head.length()
    place_grid(cell, "Cont", head.contacts, centre, top)
    place_grid(cell, "Via1", head.vias, centre, top)

    # Poly from the link's end, and the plates
    poly = db.Box(centre - half, bottom - poly_over, centre + half, 0)
    draw.rect(cell, "GatPoly.drawing", poly)
    extension = draw.um(kit.rule("Rsil_e"))
    draw.rect(cell, "EXTBlock.drawing", db.Box(poly.left - extension, poly.bottom - extension,
                                                poly.right + extension, poly.top + extension))
    draw.box(cell, "Metal1.drawing", centre - half, bottom - via_over, centre + half, metal_top)
    plate = db.Box(centre - half, bottom - via_over, centre + half, top + via_over)
    draw.rect(cell, "Metal2.drawing", plate)
    return plate


def fuse_link(layout, name, w, l, current_ma):
    """Draw an rsil link of w by l um whose heads carry current_ma, with pins A and B on Metal2."""
    head = check_size(w, l, current_ma)
    device = kit.pcell(layout, "rsil", w=f"{w:g}u", l=f"{l:g}u")
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))

    # Head A below the link, head B its mirror above
    heads = layout.create_cell(f"{name}_head")
    plate = draw_head(heads, device, head)
    length = draw.um(l)
    top.insert(db.CellInstArray(heads.cell_index(), db.Trans()))
    mirror = db.Trans(db.Trans.M0, 0, length)
    top.insert(db.CellInstArray(heads.cell_index(), mirror))

    # One EXTBlock beside the link, which leaves no notch between the heads
    extension = draw.um(kit.rule("Rsil_e"))
    draw.box(top, "EXTBlock.drawing", plate.left - extension, 0, plate.right + extension, length)

    draw.label(top, "Metal2", "A", plate.center())
    draw.label(top, "Metal2", "B", mirror * plate.center())
    return top
