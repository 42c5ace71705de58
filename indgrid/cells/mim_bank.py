# ============================================================================
# mim_bank.py -- common-centroid cmim bank with dummy ring
# ============================================================================

import math
from dataclasses import dataclass

import klayout.db as db

from indgrid import draw, kit

# Banks of several channels join section 1 on the left and section 2 on the
# right, so a third section would have no side free for its joint.
MOST_SECTIONS = 2

# Units of neighbouring columns stand at least 3.64 um apart, 2 um more than
# the TopMetal1 space. The sidewall capacitance between plates of two sections
# loads the smaller section more than the larger one, and the wider gap lowers it.
COLUMN_GAP = 3.64

# Bounds of the sizes that held mim_value and mim_ratio with margin at every
# corner in a sweep through signoff. Wiring and plate fringes load a small
# unit more, a deeper ring lengthens the buses, and the joints beside a bank
# of several channels are as long for a small section as for a large one.
LEAST_SIDE      = 16.0
MOST_DUMMIES    = 2
MOST_DIFFERENCE = 4


# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

@dataclass
class Rules:
    """Widths and spacings of the bank in dbu, all read from the kit."""

    stub:          int    # TopMetal1 width of a top-plate stub, wide enough for a TopVia2
    stub_space:    int    # TopMetal1 space
    bus:           int    # TopMetal2 bus width
    bus_space:     int    # TopMetal2 space
    mim_space:     int    # TopMetal1 to a MIM it does not reach
    mim_gap:       int    # MIM to MIM
    rim:           int    # Metal5 beyond the MIM in the PCell
    tie_cut:       int    # TopVia1 size
    tie_space:     int    # TopVia1 space
    tie_metal5:    int    # Metal5 enclosure of TopVia1
    tie_top_metal: int    # TopMetal1 enclosure of TopVia1
    bus_cut:       int    # TopVia2 size
    bus_enclose:   int    # TopMetal1 and TopMetal2 enclosure of TopVia2


def even(value):
    return 2 * draw.snap(value / 2 + draw.GRID / 2)


def read_rules():
    bus_cut = draw.um(kit.rule("TV2_a"))
    bus_enclose = draw.um(max(kit.rule("TV2_c"), kit.rule("TV2_d")))
    return Rules(
        stub          = even(max(draw.um(kit.rule("TM1_a")), bus_cut + 2 * bus_enclose)),
        stub_space    = draw.um(kit.rule("TM1_b")),
        bus           = even(max(draw.um(kit.rule("TM2_a")), bus_cut + 2 * bus_enclose)),
        bus_space     = draw.um(kit.rule("TM2_b")),
        mim_space     = draw.um(kit.rule("Mim_e")),
        mim_gap       = draw.um(kit.rule("Mim_b")),
        rim           = draw.um(kit.rule("Mim_c")),
        tie_cut       = draw.um(kit.rule("TV1_a")),
        tie_space     = draw.um(kit.rule("TV1_b")),
        tie_metal5    = draw.um(kit.rule("TV1_c")),
        tie_top_metal = draw.um(kit.rule("TV1_d")),
        bus_cut       = bus_cut,
        bus_enclose   = bus_enclose,
    )


# ----------------------------------------------------------------------------
# Kit limits
# ----------------------------------------------------------------------------

def check_unit(w, l):
    """Refuse a unit that the kit does not allow."""
    step = 2 * draw.GRID
    for name, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"unit {name} must be a number of um, not {value!r}")
        if value < kit.rule("Mim_a"):
            raise ValueError(f"unit {name} {value:g} um is under the kit's MIM width {kit.rule('Mim_a'):g} um")
        # The PCell centres its vias to its own grid, so an odd count of grid
        # steps leaves the top plate off centre and the bank not symmetric.
        if kit.to_dbu(value) % step or abs(kit.to_dbu(value) * kit.DBU - value) > kit.DBU / 10:
            raise ValueError(f"unit {name} {value:g} um is not a whole number of {step * kit.DBU * 1000:g} nm")
    area = w * l
    if area < kit.rule("Mim_f"):
        raise ValueError(f"unit area {area:g} um2 is under the kit's MIM area {kit.rule('Mim_f'):g} um2")
    if area > kit.rule("Mim_g"):
        raise ValueError(f"unit area {area:g} um2 is over the kit's MIM area {kit.rule('Mim_g'):g} um2")


def check_sections(sections, dummies):
    """Refuse sections that the bank cannot place: one or two even counts in a ring of dummies."""
    try:
        sections = tuple(sections)
    except TypeError:
        raise ValueError(f"sections must be a sequence of unit counts, not {sections!r}") from None
    if not 1 <= len(sections) <= MOST_SECTIONS:
        raise ValueError(f"a bank has 1 to {MOST_SECTIONS} sections, not {len(sections)}")
    for count in sections:
        if isinstance(count, bool) or not isinstance(count, int) or count <= 0:
            raise ValueError(f"section unit counts must be positive whole numbers, not {count!r}")

    # Units go in pairs turned about the bank's centre, which gives every section
    # the centre as centroid. An odd section would need the one centre cell.
    if any(count % 2 for count in sections):
        raise ValueError(f"sections {sections} have no common-centroid placement: "
                         f"units go in pairs about the centre, so every count must be even")

    # The dummy columns carry Metal5 through the channels, so a bank needs a ring
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 1:
        raise ValueError(f"the dummy ring must be 1 or more whole units deep, not {dummies!r}")
    return sections


def check_plate(plate, w, l, rules):
    """Refuse a unit whose top plate cannot take the two stubs of its column."""
    wide = 2 * rules.stub + rules.stub_space
    if plate.width() < wide or plate.height() < rules.stub:
        raise ValueError(f"a {w:g} x {l:g} um unit has a {plate.width() * kit.DBU:g} x "
                         f"{plate.height() * kit.DBU:g} um top plate, under the "
                         f"{wide * kit.DBU:g} x {rules.stub * kit.DBU:g} um its stubs need")


# ----------------------------------------------------------------------------
# Bounds of the rows
# ----------------------------------------------------------------------------

def check_ring(dummies):
    if isinstance(dummies, bool) or not isinstance(dummies, int) or not 1 <= dummies <= MOST_DUMMIES:
        raise ValueError(f"the dummy ring must be 1 to {MOST_DUMMIES} whole units deep, not {dummies!r}")


def check_rows(w, l, sections):
    """Refuse a bank that the kit allows but that misses mim_value or mim_ratio."""
    for name, value in (("w", w), ("l", l)):
        if value < LEAST_SIDE:
            raise ValueError(f"unit {name} {value:g} um is under the least side {LEAST_SIDE:g} um "
                             f"that holds mim_value with margin")

    # Unequal sections
    if len(set(sections)) > 1:
        if max(sections) - min(sections) > MOST_DIFFERENCE:
            raise ValueError(f"sections {sections} differ by more than the {MOST_DIFFERENCE} units "
                             f"that hold mim_ratio with margin")
        rows, _ = grid_shape(sum(sections))
        if rows > 2:
            raise ValueError(f"sections {sections} differ and take {rows} matched rows, but unequal "
                             f"sections hold mim_ratio with margin only in 2 rows")


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

def grid_shape(total):
    """Rows and columns of the matched units: an even row count, as near a square as it goes."""
    rows = min((count for count in range(2, total + 1, 2) if total % count == 0),
               key=lambda count: (abs(count - math.sqrt(total)), count))
    return rows, total // rows


def assign(sections, rows, columns):
    """Section of each matched cell (row, column); a cell and its turned image share one."""
    upper = []
    for rank, row in enumerate(range(rows - 1, rows // 2 - 1, -1)):
        order = range(columns) if rank % 2 == 0 else range(columns - 1, -1, -1)
        upper += [(row, column) for column in order]

    # Spread each section's pairs evenly through the upper half
    pairs = [count // 2 for count in sections]
    placed = [0] * len(sections)
    owner = {}
    for index, cell in enumerate(upper):
        due = [pairs[number] * (index + 1) / len(upper) - placed[number] for number in range(len(sections))]
        section = max(range(len(sections)), key=lambda number: (due[number], -number))
        placed[section] += 1
        owner[cell] = section
        owner[(rows - 1 - cell[0], columns - 1 - cell[1])] = section
    return owner


# ----------------------------------------------------------------------------
# Bank geometry
# ----------------------------------------------------------------------------

class Bank:
    """Grid positions, channels and bus slots of one bank, in dbu.

    Matched rows pair up about a channel between them. Each unit sends one stub
    into its pair's channel, and the channel holds one TopMetal2 bus a section.
    The other gaps are plain: they carry Metal5 across the bank and the dummies' ties.
    """

    def __init__(self, unit, rules, sections, dummies):
        layout        = unit.layout()
        self.rules    = rules
        self.sections = sections
        self.dummies  = dummies
        self.mim      = db.Region(unit.begin_shapes_rec(layout.layer(*kit.layer("MIM.drawing")))).bbox()
        self.plate    = db.Region(unit.begin_shapes_rec(layout.layer(*kit.layer("TopMetal1.drawing")))).bbox()
        self.rows, self.columns = grid_shape(sum(sections))
        self.owner    = assign(sections, self.rows, self.columns)
        self.all_rows    = self.rows + 2 * dummies
        self.all_columns = self.columns + 2 * dummies
        w, l = self.mim.width(), self.mim.height()

        # Clearance from a unit's MIM edge to TopMetal1 that is not its own
        overhang_x = max(0, -self.plate.left, self.plate.right - w)
        overhang_y = max(0, -self.plate.bottom, self.plate.top - l)
        self.clear_y = max(rules.stub_space + overhang_y, rules.mim_space) + draw.GRID
        self.pitch_x = w + max(rules.stub_space + 2 * overhang_x, rules.mim_gap, draw.um(COLUMN_GAP)) + draw.GRID

        # Stubs of a column sit either side of its centre line
        self.offset = even(rules.stub + rules.stub_space) // 2

        # Plain gap: a dummy's tie from its top plate down to Metal5
        self.tie_from = rules.mim_space
        self.tie_reach = self.tie_from + rules.tie_cut + rules.tie_top_metal
        self.plain = self.tie_reach + self.clear_y

        # Channel: bus slots about its middle, stubs landing short of the far plates
        self.land = rules.bus_cut // 2 + rules.bus_enclose
        self.spread = (rules.bus + rules.bus_space) // 2 if len(sections) > 1 else 0
        self.channel = max(2 * (self.spread + self.land + self.clear_y), self.tie_reach + self.clear_y)

        self.ys = [0]
        for gap in range(self.all_rows - 1):
            self.ys.append(self.ys[-1] + l + (self.channel if self.is_channel(gap) else self.plain))
        self.width  = (self.all_columns - 1) * self.pitch_x + w
        self.height = self.ys[-1] + l
        self.turn   = db.Trans(2, False, self.width, self.height)

    def is_channel(self, gap):
        """Gap g lies between grid rows g and g + 1."""
        return self.dummies <= gap < self.dummies + self.rows - 1 and (gap - self.dummies) % 2 == 0

    def origin(self, row, column):
        return db.Point(column * self.pitch_x, self.ys[row])

    def matched(self, row, column):
        return (self.dummies <= row < self.dummies + self.rows
                and self.dummies <= column < self.dummies + self.columns)

    def slot_y(self, pair, section):
        """Bus height of a section in the channel of matched rows 2 pair and 2 pair + 1."""
        row = self.dummies + 2 * pair
        middle = self.ys[row] + self.mim.height() + self.channel // 2
        return middle + self.spread * (1 - 2 * section)


# ----------------------------------------------------------------------------
# Stubs, ties and buses
# ----------------------------------------------------------------------------

def stub(cell, bank, row, column, section):
    """A top plate's stub into its channel, ending on a TopVia2 under its bus; returns the via's centre."""
    rules = bank.rules
    origin = bank.origin(row, column)
    local = row - bank.dummies
    pair, upper = local // 2, local % 2 == 1
    centre_x = origin.x + bank.mim.width() // 2
    centre_y = origin.y + bank.mim.height() // 2
    x = centre_x - bank.offset if upper else centre_x + bank.offset
    y = bank.slot_y(pair, section)
    end = y - bank.land if upper else y + bank.land
    half = rules.stub // 2
    draw.box(cell, "TopMetal1.drawing", x - half, centre_y, x + half, end)
    cut = rules.bus_cut // 2
    draw.box(cell, "TopVia2.drawing", x - cut, y - cut, x + cut, y + cut)
    return db.Point(x, y)


def tie(cell, bank, row, column, trans):
    """A dummy's top plate carried past its MIM into the gap above, and down to Metal5.

    Above a dummy in a lower row of a pair lies a channel, which at a dummy
    column holds Metal5 and no stub, so the tie fits there as in a plain gap.
    """
    rules = bank.rules
    origin = bank.origin(row, column)
    plate = bank.plate.moved(origin.x, origin.y)
    edge = origin.y + bank.mim.height()
    draw.rect(cell, "TopMetal1.drawing", trans * db.Box(plate.left, plate.center().y, plate.right, edge + bank.tie_reach))
    pitch = rules.tie_cut + rules.tie_space
    count = max(1, (plate.width() - 2 * rules.tie_top_metal + rules.tie_space) // pitch)
    first = draw.snap(plate.center().x - (count * pitch - rules.tie_space) / 2)
    y = edge + bank.tie_from
    for index in range(count):
        x = first + index * pitch
        draw.rect(cell, "TopVia1.drawing", trans * db.Box(x, y, x + rules.tie_cut, y + rules.tie_cut))


def buses(cell, bank, vias):
    """One TopMetal2 bus a section in each channel, joined beside the bank where there are several."""
    rules = bank.rules
    half, reach = rules.bus // 2, rules.bus_cut // 2 + rules.bus_enclose
    pairs = bank.rows // 2
    for section, points in enumerate(vias):
        side = None
        if pairs > 1:
            away = rules.rim + rules.bus_space + half
            side = -away if section == 0 else bank.width + away
        ys = []
        for pair in range(pairs):
            y = bank.slot_y(pair, section)
            xs = [point.x for point in points if point.y == y]
            left, right = min(xs) - reach, max(xs) + reach
            if side is not None:
                left, right = min(left, side - half), max(right, side + half)
            draw.box(cell, "TopMetal2.drawing", left, y - half, right, y + half)
            ys.append(y)
        if side is not None:
            draw.box(cell, "TopMetal2.drawing", side - half, min(ys) - half, side + half, max(ys) + half)


def check_area(w, l, sections, dummies):
    """Refuse a bank whose MIM, dummies included, is over the kit's total for a chip."""
    rows, columns = grid_shape(sum(sections))
    units = (rows + 2 * dummies) * (columns + 2 * dummies)
    area, most = units * w * l, kit.deck_rule("Mim_gR")
    if area > most:
        raise ValueError(f"{units} units of {w:g} x {l:g} um hold {area:g} um2 of MIM, "
                         f"over the kit's {most:g} um2 for a chip (MIM.gR)")


# ----------------------------------------------------------------------------
# Bank
# ----------------------------------------------------------------------------

def draw_bank(layout, name, w, l, sections=(4,), dummies=1):
    """Draw any bank that the kit allows, also one that misses the rows; pins as mim_bank."""
    check_unit(w, l)
    sections = check_sections(sections, dummies)
    check_area(w, l, sections, dummies)
    unit = kit.pcell(layout, "cmim", w=f"{w:g}u", l=f"{l:g}u")
    bank = Bank(unit, read_rules(), sections, dummies)
    check_plate(bank.plate, w, l, bank.rules)
    top = layout.create_cell(name)
    rim = bank.rules.rim

    # Units
    for row in range(bank.all_rows):
        for column in range(bank.all_columns):
            origin = bank.origin(row, column)
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(origin.x, origin.y)))

    # Metal5 across plain gaps and bars, and down the dummy columns through channels
    edges = (-rim, bank.width + rim)
    for gap in range(bank.all_rows - 1):
        lower, upper = bank.ys[gap] + bank.mim.height(), bank.ys[gap + 1]
        if not bank.is_channel(gap):
            draw.box(top, "Metal5.drawing", edges[0], lower, edges[1], upper)
            continue
        for column in [*range(dummies), *range(bank.all_columns - dummies, bank.all_columns)]:
            x = bank.origin(0, column).x
            draw.box(top, "Metal5.drawing", x - rim, lower, x + bank.mim.width() + rim, upper)
    reach = bank.tie_from + bank.rules.tie_cut + bank.rules.tie_metal5
    bar = db.Box(edges[0], bank.height, edges[1], bank.height + reach)
    draw.rect(top, "Metal5.drawing", bar)
    draw.rect(top, "Metal5.drawing", bank.turn * bar)

    # Dummy ties, the lower half turned from the upper
    for row in range(bank.all_rows // 2, bank.all_rows):
        for column in range(bank.all_columns):
            if not bank.matched(row, column):
                tie(top, bank, row, column, db.Trans())
                tie(top, bank, row, column, bank.turn)

    # Stubs into the channels
    vias = [[] for _ in sections]
    for (row, column), section in sorted(bank.owner.items()):
        vias[section].append(stub(top, bank, row + dummies, column + dummies, section))
    buses(top, bank, vias)

    # Pins
    for section, points in enumerate(vias):
        draw.label(top, "TopMetal1", f"T{section + 1}", min(points, key=lambda point: (point.y, point.x)))
    draw.label(top, "Metal5", "BOT", bar.center())
    return top


def mim_bank(layout, name, w, l, sections=(4,), dummies=1):
    """Draw a bank of w x l um cmim units; section i's top plates join at pin T{i+1}, all bottoms at BOT."""
    check_ring(dummies)
    check_unit(w, l)
    sections = check_sections(sections, dummies)
    check_rows(w, l, sections)
    return draw_bank(layout, name, w, l, sections, dummies)
