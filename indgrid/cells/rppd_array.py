# ============================================================================
# rppd_array.py -- interdigitated rppd resistors with dummies
# ============================================================================

import klayout.db as db

from indgrid import draw, kit
from indgrid.cells.guard_ring import guard_ring

DUMMY = 0


# ----------------------------------------------------------------------------
# Kit limits
# ----------------------------------------------------------------------------

def least_size():
    return kit.quantity("rppd_minW") * 1e6, kit.quantity("rppd_minL") * 1e6


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def check_length(name, value, least):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ValueError(f"{name} must be a length in um, not {value!r}")
    if value < least - 1e-9:
        raise ValueError(f"{name} {value:g} um is below the kit's least rppd {name} of {least:g} um")
    grid = kit.rule("grid")
    if abs(value / grid - round(value / grid)) > 1e-6:
        raise ValueError(f"{name} {value:g} um is not on the kit's {grid * 1000:g} nm grid")


def check_size(w, l, segments, ratio, dummies):
    """Refuse a size that is not drawn matched and clean, naming the rule."""
    least_w, least_l = least_size()
    check_length("w", w, least_w)
    check_length("l", l, least_l)
    if not whole(segments) or segments < 1:
        raise ValueError(f"segments must be a whole number of 1 or more, not {segments!r}")
    if not isinstance(ratio, tuple) or len(ratio) < 1 or not all(whole(part) and part >= 1 for part in ratio):
        raise ValueError(f"ratio must be a tuple of one or more positive whole numbers, not {ratio!r}")
    if not whole(dummies) or dummies < 1:
        raise ValueError(f"dummies must be a whole number of 1 or more, not {dummies!r}")

    # A palindrome holds at most one odd count, at its centre
    counts = [segments * part for part in ratio]
    odd = [index + 1 for index, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        raise ValueError(f"resistors {', '.join(map(str, odd))} have odd segment counts {counts}, "
                         f"so no order gives them one centroid")
    return counts


# ----------------------------------------------------------------------------
# Order
# ----------------------------------------------------------------------------

def interleave(counts):
    """A sequence holding resistor i counts[i - 1] times, each spread evenly along it."""
    total = sum(counts)
    placed = [0] * len(counts)
    sequence = []
    for step in range(total):
        behind = [count * (step + 1) / total - done for count, done in zip(counts, placed)]
        pick = max(range(len(counts)), key=lambda index: (behind[index], -index))
        placed[pick] += 1
        sequence.append(pick + 1)
    return sequence


def order(counts, dummies):
    """Resistor number of every position in the row, dummies as DUMMY, palindromic."""
    half = interleave([count // 2 for count in counts])
    centre = [index + 1 for index, count in enumerate(counts) if count % 2]
    ends = [DUMMY] * dummies
    return ends + half + centre + half[::-1] + ends


# ----------------------------------------------------------------------------
# Segment geometry
# ----------------------------------------------------------------------------

def region(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*kit.layer(name))))


def segment_parts(cell):
    """Body, bottom head and top head of an rppd segment, as boxes in its own frame."""
    heads = sorted((polygon.bbox() for polygon in region(cell, "Metal1.pin").each()),
                   key=lambda box: box.center().y)
    body = region(cell, "PolyRes.drawing").bbox()
    if len(heads) != 2 or body.empty():
        raise kit.KitError(f"{cell.name} shows {len(heads)} Metal1 pins and no single body")
    return {"body": body, "bottom": heads[0], "top": heads[1]}


def drop_half():
    """Half the width of a drop or track, enough for one via and its enclosure."""
    return draw.snap(draw.via_size() / 2 + draw.via_enclosure())


def pitch_of(cell):
    """Least pitch at which neighbouring segments and their drops keep the kit's spacings."""
    parts = segment_parts(cell)
    body = parts["body"]
    head = parts["bottom"]
    gaps = [draw.um(kit.rule("Gat_b")),
            draw.um(kit.quantity("rppd_minPS") * 1e6),
            draw.um(kit.rule("M1_b")) - (body.width() - head.width()),
            2 * drop_half() + draw.um(kit.rule("Mn_b")) - body.width()]

    # Keep each segment's block layers apart from its neighbour's. Magic takes a
    # body's length from the SalBlock over it, so a block merged with a longer
    # neighbour's would give a short segment that neighbour's length.
    for name, space in (("pSD.drawing", "pSD_b"), ("SalBlock.drawing", "Sal_b"), ("EXTBlock.drawing", "EXTB_b")):
        shape = region(cell, name).bbox()
        if shape.empty():
            raise kit.KitError(f"{cell.name} has no {name}")
        gaps.append(shape.width() - body.width() + draw.um(kit.rule(space)))
    return body.width() + max(gaps)


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def chain(positions):
    """Heads of a resistor's segments in series: links as (side, first, second), and its two ends."""
    links = [("top" if index % 2 == 0 else "bottom", positions[index], positions[index + 1])
             for index in range(len(positions) - 1)]
    last = len(positions) - 1
    end = "top" if last % 2 == 0 else "bottom"
    return links, ("bottom", positions[0]), (end, positions[-1])


class Router:
    """Metal2 drops from the heads, Metal3 tracks beyond them, one track a resistor a side."""

    def __init__(self, cell, heads, columns):
        self.cell    = cell
        self.heads   = heads
        self.columns = columns
        self.half    = drop_half()
        self.space   = draw.um(kit.rule("Mn_b"))
        self.step    = 2 * self.half + self.space
        self.edge    = {"bottom": min(head["bottom"].bottom for head in heads),
                        "top":    max(head["top"].top for head in heads)}
        self.sense   = {"bottom": -1, "top": 1}

    def track(self, side, index):
        return self.edge[side] + self.sense[side] * (self.half + self.space + index * self.step)

    def drop(self, side, position, y):
        """A drop from a head to y, with a via on the head and none at y."""
        head = self.heads[position][side]
        x = self.columns[position]
        inner = head.top if side == "bottom" else head.bottom
        reach = y + self.sense[side] * self.half
        draw.box(self.cell, "Metal2.drawing", x - self.half, inner, x + self.half, reach)
        draw.via_array(self.cell, "Via1", db.Box(x - self.half, head.bottom, x + self.half, head.top))

    def link(self, side, index, first, second):
        y = self.track(side, index)
        for position in (first, second):
            self.drop(side, position, y)
            x = self.columns[position]
            draw.via_array(self.cell, "Via2", db.Box(x - self.half, y - self.half, x + self.half, y + self.half))
        draw.box(self.cell, "Metal3.drawing", self.columns[first] - self.half, y - self.half,
                 self.columns[second] + self.half, y + self.half)

    def pin(self, side, position, tracks, text):
        y = self.track(side, tracks)
        self.drop(side, position, y)
        draw.label(self.cell, "Metal2", text, db.Point(self.columns[position], y))


# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------

def rppd_array(layout, name, w, l, segments, ratio=(1, 1), dummies=1, ring_width=0.5):
    """Matched rppd resistors of segments x ratio[i] segments each, interdigitated, in a ptap ring."""
    counts = check_size(w, l, segments, ratio, dummies)
    sequence = order(counts, dummies)
    segment = kit.pcell(layout, "rppd", w=f"{w:g}u", l=f"{l:g}u")
    top = layout.create_cell(name)

    # Segments in one row at one pitch
    pitch = pitch_of(segment)
    devices = [segment for _ in sequence]
    heads, columns = [], []
    for position, device in enumerate(devices):
        x = position * pitch
        top.insert(db.CellInstArray(device.cell_index(), db.Trans(x, 0)))
        parts = segment_parts(device)
        heads.append({side: parts[side].moved(x, 0) for side in ("bottom", "top")})
        columns.append(draw.snap(x + parts["body"].center().x))

    # Series links and pins
    router = Router(top, heads, columns)
    plans = []
    for number in range(1, len(ratio) + 1):
        plans.append(chain([position for position, owner in enumerate(sequence) if owner == number]))
    tracks = {"bottom": 0, "top": 0}
    for links, _, _ in plans:
        for side in tracks:
            mine = [(first, second) for where, first, second in links if where == side]
            for first, second in mine:
                router.link(side, tracks[side], first, second)
            if mine:
                tracks[side] += 1
    for number, (_, start, end) in enumerate(plans, 1):
        router.pin(*start, tracks[start[0]], f"R{number}A")
        router.pin(*end, tracks[end[0]], f"R{number}B")

    # Guard ring, with the dummies' heads tied to it on Metal1
    spacing = draw.um(kit.rule("pSD_b") + kit.rule("pSD_c1"))
    enclosed = top.bbox().enlarged(spacing, spacing)
    middle = draw.um(ring_width) // 2
    for group in (heads[:dummies], heads[-dummies:]):
        left = min(head["bottom"].left for head in group)
        right = max(head["bottom"].right for head in group)
        draw.box(top, "Metal1.drawing", left, enclosed.bottom - middle, right, group[0]["bottom"].top)
        draw.box(top, "Metal1.drawing", left, group[0]["top"].bottom, right, enclosed.top + middle)
    guard_ring(top, enclosed, ring_width, "ptap", "VSS")
    return top
