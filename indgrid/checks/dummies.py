# ============================================================================
# dummies.py -- every matched rppd segment has identical neighbours
# ============================================================================

import argparse
import math
from dataclasses import dataclass

import klayout.db as db

from indgrid.checks import CheckError, could_not_run, read
from indgrid.checks.centroid import RPPD_RULE, Nets, rppd_bodies, um
from indgrid.gds import region

NAME   = "dummies"
DEVICE = "rppd"
SIDES  = (("x - pitch", -1), ("x + pitch", 1))

# Layers of a segment beside its body and heads that set its extracted size.
# Magic takes a body's length from the SalBlock over it, so a block merged
# with a neighbour's shows here as a neighbour that differs.
MARKS = ("SalBlock.drawing", "pSD.drawing", "EXTBlock.drawing", "Cont.drawing")


class Failures(list):
    """The failing places (list of str), the matched segments and the row pitches in um."""

    def __init__(self, lines=(), matched=0, pitches=()):
        super().__init__(lines)
        self.matched = matched
        self.pitches = list(pitches)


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
    nets = Nets(layout, top, {DEVICE: (bodies, "poly")})
    owners = nets.owners(DEVICE)
    gate = region(layout, top, "GatPoly.drawing").merged()
    layers = {name: region(layout, top, name).merged() for name in MARKS}
    found = []
    for body in nets.layers[DEVICE].each():
        heads = gate.interacting(db.Region(body))
        poly = heads + db.Region(body)
        marks = {name: shapes.interacting(poly) for name, shapes in layers.items()}
        found.append(Segment(body, heads, marks, set(nets.labels.get(owners[body], ()))))
    return found


def same_shapes(first, second, shift):
    return (first.moved(shift, 0) ^ second).is_empty()


# ----------------------------------------------------------------------------
# The check
# ----------------------------------------------------------------------------

def check(path, cell=None, ground="VSS", pitch_um=None):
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
    if not ground:
        raise CheckError("the ground name is empty")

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
        return f"{DEVICE} segment {names} at ({um(centre.x, dbu)}, {um(centre.y, dbu)}) um"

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
        raise CheckError(f"cell {top.name!r} of {path} holds no matched {DEVICE} segment "
                         f"(no {DEVICE} body on a net labelled other than {ground!r}) "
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
# Command line
# ----------------------------------------------------------------------------

def parser():
    command = argparse.ArgumentParser(
        prog="python3 -m indgrid.checks dummies",
        description="Every matched rppd segment must have an identical segment "
                    "at the array pitch on either side.")
    command.add_argument("file", help="the GDS file")
    command.add_argument("--cell", default=None, help="cell to judge (default: the top cell)")
    command.add_argument("--ground", default="VSS", help="label of the dummies' net (default: VSS)")
    command.add_argument("--pitch", default=None,
                         help="array pitch in um (default: the least centre spacing in each row)")
    return command


def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
    except SystemExit as stop:
        return 0 if stop.code == 0 else 2
    try:
        failures = check(arguments.file, arguments.cell, arguments.ground, arguments.pitch)
    except Exception as error:  # an error is never a pass
        return could_not_run(NAME, error)

    print(RPPD_RULE)
    for line in failures:
        print(line)
    if failures:
        print(f"{NAME}: FAIL ({len(failures)} failing places)", flush=True)
        return 1
    pitches = ", ".join(f"{value:.3f}" for value in failures.pitches)
    print(f"{NAME}: PASS ({failures.matched} matched {DEVICE} segments with identical neighbours, "
          f"pitch {pitches} um)", flush=True)
    return 0
