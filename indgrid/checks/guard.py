# ============================================================================
# guard.py -- every npn13G2 sits in a closed ptap ring tied to ground
# ============================================================================

import argparse
import math

import klayout.db as db

from indgrid.checks import CheckError, could_not_run, read
from indgrid.gds import region, texts

NAME = "guard"
DEVICE = "npn13G2"

TIE_STEPS = (
    "no Cont.drawing over the ring",
    "no Metal1.drawing over the ring's contacts",
    "no Metal1.text {ground!r} on the Metal1 over the ring's contacts",
)
TIED = len(TIE_STEPS)


class Failures(list):
    """The failing places (list of str), and how many devices were judged."""

    def __init__(self, lines=(), devices=0):
        super().__init__(lines)
        self.devices = devices


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

def point_segment(px, py, ax, ay, bx, by):
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    if length == 0:
        return math.hypot(px - ax, py - ay)
    t = max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length))
    return math.hypot(px - (ax + t * dx), py - (ay + t * dy))


def segment_distance(first, second):
    """Least Euclidean distance between two edges, in dbu."""
    if first.intersects(second):
        return 0.0
    a, b, c, d = first.p1, first.p2, second.p1, second.p2
    return min(
        point_segment(a.x, a.y, c.x, c.y, d.x, d.y),
        point_segment(b.x, b.y, c.x, c.y, d.x, d.y),
        point_segment(c.x, c.y, a.x, a.y, b.x, b.y),
        point_segment(d.x, d.y, a.x, a.y, b.x, b.y),
    )


def least_distance(device, hole):
    """Least distance from a polygon to the edge of a hole, in dbu."""
    return min(segment_distance(one, other)
               for one in device.each_edge() for other in hole.each_edge())


def holes_of(ring):
    return [db.Polygon(list(ring.each_point_hole(index))) for index in range(ring.holes())]


def inside(device, hole):
    if not device.bbox().inside(hole.bbox()):
        return False
    return (db.Region(device) - db.Region(hole)).is_empty()


# ----------------------------------------------------------------------------
# The check
# ----------------------------------------------------------------------------

class Ring:
    def __init__(self, polygon):
        self.polygon = polygon
        self.holes = holes_of(polygon)
        self.stage = None
        self.labels = []

    def tie(self, contacts, metal, labels, ground):
        """How far the ring gets towards being tied: 0..TIED."""
        if self.stage is None:
            here = contacts.inside(db.Region(self.polygon))
            if here.is_empty():
                self.stage = 0
                return self.stage
            over = metal.covering(here)
            if over.is_empty():
                self.stage = 1
                return self.stage
            found = [text.string for text in labels.interacting(over).each()]
            self.labels = sorted(set(found))
            self.stage = TIED if ground in found else 2
        return self.stage


def check(path, cell=None, ground="VSS", distance_um=2.0):
    """The failing places of the guard check, one string each.

    A device is a merged TRANS polygon holding an EmWind shape. A ring is a
    merged polygon of Activ and pSD outside NWell that has a hole, and it
    holds a device that lies wholly inside the hole. It is tied when a
    contact inside it is covered by Metal1 that carries the ground label.
    The distance is from the device to the edge of its hole, and exactly
    the limit passes. Each device fails at most once for each cause: not
    inside a closed ptap ring, ring not tied, ring too far.

    The kit's npn13G2 PCell draws its own closed ring with no contacts, so
    every device is held by at least that ring. The ring judged is the
    nearest tied one, or else the one that comes nearest to being tied, and
    a device with no ground ring therefore fails as not tied.

    Raises CheckError when the check cannot be run: a missing or unreadable
    file, no top cell or no npn13G2.
    """
    if not ground:
        raise CheckError("the ground name is empty")
    try:
        distance_um = float(distance_um)
    except (TypeError, ValueError):
        raise CheckError(f"the distance {distance_um!r} is not a number") from None
    if not math.isfinite(distance_um) or distance_um < 0:
        raise CheckError(f"the distance {distance_um} um is not a length")

    layout, top = read(path, cell)
    dbu = layout.dbu
    limit = distance_um / dbu

    def layer(name):
        return region(layout, top, name)

    trans = layer("TRANS.drawing").merged()
    devices = list(trans.interacting(layer("EmWind.drawing")).each())
    if not devices:
        raise CheckError(f"cell {top.name!r} of {path} holds no {DEVICE} "
                         "(no TRANS.drawing polygon with EmWind.drawing)")
    devices.sort(key=lambda polygon: (polygon.bbox().center().x, polygon.bbox().center().y))

    ptap = ((layer("Activ.drawing") & layer("pSD.drawing")) - layer("NWell.drawing")).merged()
    rings = [Ring(polygon) for polygon in ptap.each() if polygon.holes() > 0]
    contacts = layer("Cont.drawing")
    metal = layer("Metal1.drawing").merged()
    labels = texts(layout, top, "Metal1.text")

    def um(value_dbu):
        text = f"{value_dbu * dbu:.4f}"
        return text[:-1] if text.endswith("0") else text

    def hole_text(hole):
        box = hole.bbox()
        return f"ring (hole {um(box.left)}..{um(box.right)} x {um(box.bottom)}..{um(box.top)} um)"

    failures = []
    for device in devices:
        centre = device.bbox().center()
        where = f"{DEVICE} at ({um(centre.x)}, {um(centre.y)}) um"

        held = []
        for ring in rings:
            for hole in ring.holes:
                if inside(device, hole):
                    stage = ring.tie(contacts, metal, labels, ground)
                    held.append((stage, least_distance(device, hole), ring, hole))
        if not held:
            failures.append(f"{where}: not inside a closed ptap ring")
            continue

        tied = [entry for entry in held if entry[0] == TIED]
        if tied:
            stage, distance, ring, hole = min(tied, key=lambda entry: entry[1])
        else:
            stage, distance, ring, hole = min(held, key=lambda entry: (-entry[0], entry[1]))
            why = TIE_STEPS[stage].format(ground=ground)
            if stage == 2 and ring.labels:
                why += " (labels there: " + ", ".join(repr(name) for name in ring.labels) + ")"
            failures.append(f"{where}: {hole_text(hole)} is not tied to {ground}: {why}")

        if distance > limit + 1e-6:
            failures.append(f"{where}: {hole_text(hole)} lies {um(distance)} um from the device, "
                            f"over the {distance_um:g} um limit")

    return Failures(failures, devices=len(devices))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parser():
    command = argparse.ArgumentParser(
        prog="python3 -m indgrid.checks guard",
        description="Every npn13G2 must lie in a closed ptap ring tied to ground, "
                    "no farther than the distance from it.")
    command.add_argument("file", help="the GDS file")
    command.add_argument("--cell", default=None, help="cell to judge (default: the top cell)")
    command.add_argument("--ground", default="VSS", help="ground label (default: VSS)")
    command.add_argument("--distance", type=float, default=2.0,
                         help="largest ring distance from a device in um (default: 2.0)")
    return command


def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
    except SystemExit as stop:
        return 0 if stop.code == 0 else 2
    try:
        failures = check(arguments.file, arguments.cell, arguments.ground, arguments.distance)
    except Exception as error:  # an error is never a pass
        return could_not_run(NAME, error)
    for line in failures:
        print(line)
    if failures:
        print(f"{NAME}: FAIL ({len(failures)} failing places)", flush=True)
        return 1
    print(f"{NAME}: PASS ({failures.devices} {DEVICE} in closed rings)", flush=True)
    return 0
