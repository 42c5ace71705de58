# ============================================================================
# dummies.py -- matched rppd segments and cmim units have identical neighbours
# ============================================================================

import argparse
import math
from dataclasses import dataclass

import klayout.db as db

from indgrid import draw, kit
from indgrid.checks import CheckError, could_not_run, read
from indgrid.checks.centroid import RPPD_RULE, Nets, rppd_bodies, um
from indgrid.gds import region

NAME    = "dummies"
RPPD    = "rppd"
CMIM    = "cmim"
DEVICES = (RPPD, CMIM)
GROUNDS = {RPPD: "VSS", CMIM: "BOT"}
SIDES   = (("x - pitch", -1), ("x + pitch", 1))
LEVELS  = (("y - pitch", -1), ("y + pitch", 1))

# Layers of a segment beside its body and heads that set its extracted size.
# Magic takes a body's length from the SalBlock over it, so a block merged
# with a neighbour's shows here as a neighbour that differs.
MARKS = ("SalBlock.drawing", "pSD.drawing", "EXTBlock.drawing", "Cont.drawing")

# Layers of a cmim unit. TopMetal1 is compared over the unit's Vmim cuts
# only, because stubs and dummy ties cross the rest of the plate by design.
PLATES    = ("MIM.drawing", "Vmim.drawing", "Metal5.drawing", "TopMetal1.drawing")
CMIM_RULE = "cmim unit: MIM.drawing, top plate through Vmim to TopMetal1, bottom plate Metal5 under it"
BOTTOM    = "cmim_bottom"


class Failures(list):
    """The failing places (list of str), the matched devices and the row and column pitches in um."""

    def __init__(self, lines=(), matched=0, pitches=(), column_pitches=()):
        super().__init__(lines)
        self.matched        = matched
        self.pitches        = list(pitches)
        self.column_pitches = list(column_pitches)


@dataclass
class Segment:
    body:   db.Polygon
    heads:  db.Region
    marks:  dict
    labels: set

    @property
    def box(self):
        return self.body.bbox()

    @property
    def row(self):
        return self.box.bottom, self.box.top

    @property
    def twice_x(self):
        """Twice the centre x, so that every centre stays a whole number of dbu."""
        return self.box.left + self.box.right


# ----------------------------------------------------------------------------
# Segments
# ----------------------------------------------------------------------------

def segments(layout, top):
    """Every rppd body with its poly heads and the labels of its net."""
    bodies = rppd_bodies(layout, top)
    nets = Nets(layout, top, {RPPD: (bodies, "poly")})
    owners = nets.owners(RPPD)
    gate = region(layout, top, "GatPoly.drawing").merged()
    layers = {name: region(layout, top, name).merged() for name in MARKS}
    found = []
    for body in nets.layers[RPPD].each():
        heads = gate.interacting(db.Region(body))
        poly = heads + db.Region(body)
        marks = {name: shapes.interacting(poly) for name, shapes in layers.items()}
        found.append(Segment(body, heads, marks, set(nets.labels.get(owners[body], ()))))
    return found


def same_shapes(first, second, shift):
    return (first.moved(shift, 0) ^ second).is_empty()


# ----------------------------------------------------------------------------
# The rppd check
# ----------------------------------------------------------------------------

def check_rows(path, cell, ground, pitch_um):
    """The failing segments, one string for each failing side.

    A segment is an rppd body. It is a dummy when its net carries the ground
    label, matched when its net carries another label, and it fails when its
    net carries none or both. Segments with the same y extent form a row,
    and the pitch of a row is its least centre spacing unless pitch_um is
    given. A matched segment passes when the segments at x - pitch and
    x + pitch in its row have the same body, GatPoly heads, contacts and
    SalBlock, pSD and EXTBlock moved by the pitch.

    Raises CheckError when the check cannot be run: a missing or unreadable
    file, a bad pitch, or no matched rppd segment.
    """
    layout, top = read(path, cell)
    dbu = layout.dbu
    given = None
    if pitch_um is not None:
        try:
            pitch_um = float(pitch_um)
        except (TypeError, ValueError):
            raise CheckError(f"the pitch {pitch_um!r} is not a number") from None
        if not math.isfinite(pitch_um) or pitch_um <= 0:
            raise CheckError(f"the pitch {pitch_um} um is not a length")
        given = round(pitch_um / dbu)
        if abs(given * dbu - pitch_um) > dbu * 1e-6:
            raise CheckError(f"the pitch {pitch_um} um is not a whole number of {dbu} um units")

    def where(segment):
        names = ", ".join(sorted(segment.labels)) or "unlabelled"
        centre = segment.box.center()
        return f"{RPPD} segment {names} at ({um(centre.x, dbu)}, {um(centre.y, dbu)}) um"

    # Dummies and matched segments
    failures = []
    matched = []
    found = segments(layout, top)
    for segment in found:
        others = segment.labels - {ground}
        if not segment.labels:
            failures.append(f"{where(segment)}: its net carries no label")
        elif ground in segment.labels and others:
            failures.append(f"{where(segment)}: its net carries {ground} and a matched label")
        elif others:
            matched.append(segment)
    if not matched:
        raise CheckError(f"cell {top.name!r} of {path} holds no matched {RPPD} segment "
                         f"(no {RPPD} body on a net labelled other than {ground!r}) "
                         f"[{RPPD_RULE}]")

    # Rows and pitches
    rows = {}
    for segment in found:
        rows.setdefault(segment.row, []).append(segment)
    pitches = {}
    for key, row in rows.items():
        row.sort(key=lambda segment: segment.twice_x)
        spacings = [second.twice_x - first.twice_x for first, second in zip(row, row[1:])]
        if given is not None:
            pitches[key] = 2 * given
        elif spacings:
            pitches[key] = min(spacings)

    # Neighbours
    for segment in matched:
        row = rows[segment.row]
        twice_pitch = pitches.get(segment.row)
        if twice_pitch is None:
            failures.append(f"{where(segment)}: no other segment in its row")
            continue
        for side, sign in SIDES:
            target = segment.twice_x + sign * twice_pitch
            text = f"{where(segment)}: {side} ({um(sign * twice_pitch / 2, dbu)} um)"
            neighbour = next((other for other in row if other.twice_x == target), None)
            if neighbour is None:
                failures.append(f"{text} holds no segment of the same y extent"
                                + nearest(segment, found, sign, dbu))
                continue
            if twice_pitch % 2:
                failures.append(f"{text}: the pitch is not a whole number of dbu, so no neighbour is identical")
                continue
            shift = sign * twice_pitch // 2
            if not same_shapes(db.Region(segment.body), db.Region(neighbour.body), shift):
                failures.append(f"{text}: the neighbour's body differs")
            elif not same_shapes(segment.heads, neighbour.heads, shift):
                failures.append(f"{text}: the neighbour's GatPoly heads differ")
            else:
                differ = [name for name in MARKS if not same_shapes(segment.marks[name], neighbour.marks[name], shift)]
                if differ:
                    failures.append(f"{text}: the neighbour's {', '.join(differ)} differ")

    used = sorted({pitches[segment.row] for segment in matched if segment.row in pitches})
    return Failures(failures, matched=len(matched), pitches=[value * dbu / 2 for value in used])


def nearest(segment, found, sign, dbu):
    """The nearest segment on one side that overlaps the segment's y extent, as a note."""
    box = segment.box
    beside = [other for other in found
              if sign * (other.twice_x - segment.twice_x) > 0
              and other.box.bottom < box.top and other.box.top > box.bottom]
    if not beside:
        return ", and no segment lies on that side"
    other = min(beside, key=lambda candidate: abs(candidate.twice_x - segment.twice_x))
    offset = (other.twice_x - segment.twice_x) / 2
    return (f", the nearest lies at {um(offset, dbu)} um with body "
            f"{um(other.box.width(), dbu)} x {um(other.box.height(), dbu)} um against "
            f"{um(box.width(), dbu)} x {um(box.height(), dbu)} um")


# ----------------------------------------------------------------------------
# cmim units
# ----------------------------------------------------------------------------

@dataclass(eq=False)
class Unit:
    mim:    db.Polygon
    plates: dict         # layer name -> Region, moved so that the MIM box starts at the origin
    labels: set          # labels of the top plate's net
    bottom: set          # labels of the bottom plate's net

    @property
    def box(self):
        return self.mim.bbox()

    @property
    def row(self):
        return self.box.bottom, self.box.top

    @property
    def column(self):
        return self.box.left, self.box.right

    @property
    def twice_x(self):
        return self.box.left + self.box.right

    @property
    def twice_y(self):
        return self.box.bottom + self.box.top

    def twice(self, axis):
        return self.twice_x if axis == "x" else self.twice_y


def units(layout, top):
    """Every MIM polygon with its layers and the labels of both plates' nets, and every label of the cell."""
    mim = region(layout, top, "MIM.drawing").merged()
    nets = Nets(layout, top, {CMIM: (mim, "MIM"), BOTTOM: (mim, "Metal5")})
    tops, bottoms = nets.owners(CMIM), nets.owners(BOTTOM)

    # TopVia1 over MIM is a Vmim in the kit's deck
    cuts = (region(layout, top, "Vmim.drawing") + region(layout, top, "TopVia1.drawing")) & mim
    metal5 = region(layout, top, "Metal5.drawing").merged()
    plate = region(layout, top, "TopMetal1.drawing").merged()
    rim = draw.um(kit.rule("Mim_c"))

    found = []
    for polygon in nets.layers[CMIM].each():
        box = polygon.bbox()
        own = db.Region(polygon)
        vias = cuts & own
        layers = {
            "MIM.drawing":       own,
            "Vmim.drawing":      vias,
            "Metal5.drawing":    metal5 & db.Region(box.enlarged(rim, rim)),
            "TopMetal1.drawing": (plate & db.Region(vias.bbox())) if not vias.is_empty() else db.Region(),
        }
        layers = {name: shapes.moved(-box.left, -box.bottom) for name, shapes in layers.items()}
        found.append(Unit(polygon, layers, set(nets.labels.get(tops[polygon], ())),
                          set(nets.labels.get(bottoms[polygon], ()))))
    return found, nets.everywhere()


def unlike(first, second):
    """The layers in which two units differ, each taken from its own MIM box."""
    return [name for name in PLATES if not (first.plates[name] ^ second.plates[name]).is_empty()]


def size(unit, dbu):
    return f"{um(unit.box.width(), dbu)} x {um(unit.box.height(), dbu)} um"


# ----------------------------------------------------------------------------
# The cmim check
# ----------------------------------------------------------------------------

def check_bank(path, cell, ground):
    """The failing cmim units, one string for each failing unit or side.

    A unit is a MIM polygon. It is a dummy when the net of its top plate
    carries the ground label only, matched when that net carries other
    labels, and it fails when that net carries none or both. A dummy fails
    when the net of its bottom plate does not carry the ground label only,
    and when its MIM, Vmim, Metal5 about it or TopMetal1 over its cuts differ
    from those of the first matched unit.

    Units with the same y extent form a row and units with the same x extent
    a column. The pitch of each is its least centre spacing. A matched unit
    passes when its row holds an identical unit at x - pitch and x + pitch,
    and, when the cell holds more than one row, when the nearest units above
    and below in its column are identical and lie at the pitch. A matched
    neighbour may lie farther, since matched rows pair up about a channel.

    Raises CheckError when the check cannot be run: a missing or unreadable
    file, no cmim unit, no label of the ground name, or no matched unit.
    """
    layout, top = read(path, cell)
    dbu = layout.dbu
    found, everywhere = units(layout, top)
    if not found:
        raise CheckError(f"cell {top.name!r} of {path} holds no {CMIM} unit (no MIM.drawing)")
    if ground not in everywhere:
        raise CheckError(f"cell {top.name!r} of {path} has no label {ground!r} for the dummies' net")

    def where(unit):
        names = ", ".join(sorted(unit.labels)) or "unlabelled"
        centre = unit.box.center()
        return f"{CMIM} unit {names} at ({um(centre.x, dbu)}, {um(centre.y, dbu)}) um"

    # Dummies and matched units
    failures = []
    matched, dummies = [], []
    for unit in found:
        others = unit.labels - {ground}
        if not unit.labels:
            failures.append(f"{where(unit)}: its top plate's net carries no label, "
                            f"so it is neither matched nor tied to {ground}")
        elif ground in unit.labels and others:
            failures.append(f"{where(unit)}: its top plate's net carries {ground} and a matched label")
        elif others:
            matched.append(unit)
        else:
            dummies.append(unit)
    if not matched:
        raise CheckError(f"cell {top.name!r} of {path} holds no matched {CMIM} unit "
                         f"(no MIM whose top plate is on a net labelled other than {ground!r})")

    # Dummies against the first matched unit
    matched.sort(key=lambda unit: (unit.twice_y, unit.twice_x))
    first = matched[0]
    for unit in dummies:
        if unit.bottom != {ground}:
            carried = ", ".join(sorted(unit.bottom)) or "no label"
            failures.append(f"{where(unit)}: its bottom plate's net carries {carried}, not {ground} alone")
        differ = unlike(first, unit)
        if differ:
            failures.append(f"{where(unit)}: its {', '.join(differ)} differ from the matched unit at "
                            f"({um(first.box.center().x, dbu)}, {um(first.box.center().y, dbu)}) um, "
                            f"MIM {size(unit, dbu)} against {size(first, dbu)}")

    # Rows, columns and pitches
    lines = {"x": group(found, "row", "x"), "y": group(found, "column", "y")}
    pitches = {axis: {key: least(line, axis) for key, line in held.items()} for axis, held in lines.items()}
    stacked = len(lines["x"]) > 1

    # Neighbours across
    for unit in matched:
        row = lines["x"][unit.row]
        twice_pitch = pitches["x"][unit.row]
        if twice_pitch is None:
            failures.append(f"{where(unit)}: no other unit in its row")
            continue
        for side, sign in SIDES:
            target = unit.twice_x + sign * twice_pitch
            text = f"{where(unit)}: {side} ({um(sign * twice_pitch / 2, dbu)} um)"
            neighbour = next((other for other in row if other.twice_x == target), None)
            if neighbour is None:
                failures.append(f"{text} holds no unit of the same y extent" + beside(unit, found, "x", sign, dbu))
                continue
            differ = unlike(unit, neighbour)
            if differ:
                failures.append(f"{text}: the neighbour's {', '.join(differ)} differ, "
                                f"MIM {size(neighbour, dbu)} against {size(unit, dbu)}")

    # Neighbours above and below
    for unit in matched if stacked else ():
        column = lines["y"][unit.column]
        twice_pitch = pitches["y"][unit.column]
        if twice_pitch is None:
            failures.append(f"{where(unit)}: no other unit in its column")
            continue
        for side, sign in LEVELS:
            text = f"{where(unit)}: {side} ({um(sign * twice_pitch / 2, dbu)} um)"
            ahead = [other for other in column if sign * (other.twice_y - unit.twice_y) > 0]
            if not ahead:
                failures.append(f"{text} holds no unit of the same x extent" + beside(unit, found, "y", sign, dbu))
                continue
            neighbour = min(ahead, key=lambda other: abs(other.twice_y - unit.twice_y))
            spacing = abs(neighbour.twice_y - unit.twice_y)
            if spacing != twice_pitch and neighbour not in matched:
                failures.append(f"{text}: the nearest unit of the same x extent lies at "
                                f"{um(sign * spacing / 2, dbu)} um")
                continue
            differ = unlike(unit, neighbour)
            if differ:
                failures.append(f"{text}: the neighbour's {', '.join(differ)} differ, "
                                f"MIM {size(neighbour, dbu)} against {size(unit, dbu)}")

    def used(axis, key):
        values = {pitches[axis][key(unit)] for unit in matched} - {None}
        return [value * dbu / 2 for value in sorted(values)]

    return Failures(failures, matched=len(matched), pitches=used("x", lambda unit: unit.row),
                    column_pitches=used("y", lambda unit: unit.column) if stacked else ())


def group(found, key, axis):
    """Units by row or column, each sorted along the axis."""
    held = {}
    for unit in found:
        held.setdefault(getattr(unit, key), []).append(unit)
    for line in held.values():
        line.sort(key=lambda unit: unit.twice(axis))
    return held


def least(line, axis):
    """Twice the least centre spacing along a row or column, or None for a lone unit."""
    spacings = [second.twice(axis) - first.twice(axis) for first, second in zip(line, line[1:])]
    return min(spacings) if spacings else None


def beside(unit, found, axis, sign, dbu):
    """The nearest unit on one side that overlaps the unit's extent across the axis, as a note."""
    box = unit.box
    if axis == "x":
        overlaps = [other for other in found if other.box.bottom < box.top and other.box.top > box.bottom]
    else:
        overlaps = [other for other in found if other.box.left < box.right and other.box.right > box.left]
    ahead = [other for other in overlaps if sign * (other.twice(axis) - unit.twice(axis)) > 0]
    if not ahead:
        return ", and no unit lies on that side"
    other = min(ahead, key=lambda candidate: abs(candidate.twice(axis) - unit.twice(axis)))
    x, y = (other.twice_x - unit.twice_x) / 2, (other.twice_y - unit.twice_y) / 2
    return (f", the nearest lies at ({um(x, dbu)}, {um(y, dbu)}) um with MIM {size(other, dbu)} "
            f"against {size(unit, dbu)}")


# ----------------------------------------------------------------------------
# The check
# ----------------------------------------------------------------------------

def check(path, cell=None, ground=None, pitch_um=None, device=RPPD):
    """The failing places of a cell's rppd rows or cmim bank, one string each.

    The ground name defaults to VSS for rppd and to BOT, mim_bank's pin, for
    cmim. Raises CheckError when the check cannot be run.
    """
    if device not in DEVICES:
        raise CheckError(f"no device kind {device!r}; use one of {', '.join(DEVICES)}")
    ground = GROUNDS[device] if ground is None else ground
    if not ground:
        raise CheckError("the ground name is empty")
    if device == CMIM:
        if pitch_um is not None:
            raise CheckError("a pitch is given for rppd rows only; a cmim bank takes its own")
        return check_bank(path, cell, ground)
    return check_rows(path, cell, ground, pitch_um)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parser():
    command = argparse.ArgumentParser(
        prog="python3 -m indgrid.checks dummies",
        description="Every matched rppd segment must have an identical segment at the array "
                    "pitch on either side, and every matched cmim unit an identical unit at "
                    "the bank pitch on every side, with every dummy tied to the ground net.")
    command.add_argument("file", help="the GDS file")
    command.add_argument("--cell", default=None, help="cell to judge (default: the top cell)")
    command.add_argument("--device", default=RPPD, choices=DEVICES, help="device kind (default: rppd)")
    command.add_argument("--ground", default=None,
                         help="label of the dummies' net (default: VSS for rppd, BOT for cmim)")
    command.add_argument("--pitch", default=None,
                         help="rppd array pitch in um (default: the least centre spacing in each row)")
    return command


def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
    except SystemExit as stop:
        return 0 if stop.code == 0 else 2
    try:
        failures = check(arguments.file, arguments.cell, arguments.ground, arguments.pitch, arguments.device)
    except Exception as error:  # an error is never a pass
        return could_not_run(NAME, error)

    kind = arguments.device
    print(RPPD_RULE if kind == RPPD else CMIM_RULE)
    for line in failures:
        print(line)
    if failures:
        print(f"{NAME}: FAIL ({len(failures)} failing places)", flush=True)
        return 1
    pitches = ", ".join(f"{value:.3f}" for value in failures.pitches)
    if kind == RPPD:
        print(f"{NAME}: PASS ({failures.matched} matched {RPPD} segments with identical neighbours, "
              f"pitch {pitches} um)", flush=True)
        return 0
    vertical = ", ".join(f"{value:.3f}" for value in failures.column_pitches)
    up = f", {vertical} um up" if vertical else ""
    print(f"{NAME}: PASS ({failures.matched} matched {CMIM} units with identical neighbours and tied dummies, "
          f"pitch {pitches} um across{up})", flush=True)
    return 0
