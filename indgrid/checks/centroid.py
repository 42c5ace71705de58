# ============================================================================
# centroid.py -- matched device groups share one centroid
# ============================================================================

import argparse
import itertools
from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from indgrid.checks import CheckError, could_not_run, read
from indgrid.draw import METALS, VIAS
from indgrid.gds import region, texts

NAME  = "centroid"
KINDS = ("npn13G2", "rppd", "cmim")
LIMIT = 1                # dbu between two group centroids; exactly this passes

LABELLED = METALS + ["TopMetal1", "TopMetal2"]

# The kit's LVS deck tells rppd from rsil (RES marker, no pSD) and rhigh (nSD over pSD) this way.
RPPD_MARKERS = ("pSD.drawing", "SalBlock.drawing")
RPPD_EXCLUDE = ("nSD.drawing", "nSD.block")
RPPD_RULE    = ("rppd body: PolyRes.drawing within " + " and ".join(RPPD_MARKERS)
                + ", outside " + " and ".join(RPPD_EXCLUDE))


class Failures(list):
    """The failing places (list of str), the groups judged and the worst pair."""

    def __init__(self, lines=(), groups=(), worst=None):
        super().__init__(lines)
        self.groups = list(groups)
        self.worst  = worst


def um(value_dbu, dbu, places=3):
    return f"{float(value_dbu) * dbu:.{places}f}"


# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------

class Nets:
    """Flat connectivity of one cell from poly to TopMetal2, with its labels.

    Device layers are registered beside the conductors, each joined to the
    conductor that carries its terminal, so that owners finds a device's net.
    """

    def __init__(self, layout, top, devices=None):
        self.layout  = layout
        self.top     = top
        self.extract = db.LayoutToNetlist(top.name, layout.dbu)
        self.layers  = {}
        self.texts   = {}

        def layer(name):
            return region(layout, top, name)

        # Conductors
        # TopVia1 over MIM is a Vmim in the kit's deck, so it joins the top plate and not Metal5.
        mim = layer("MIM.drawing")
        topvia = layer("TopVia1.drawing")
        conductors = {
            "poly":     layer("GatPoly.drawing") + layer("PolyRes.drawing"),
            "Cont":     layer("Cont.drawing"),
            "TopVia1":  topvia - mim,
            "MIM":      mim,
            "Vmim":     (layer("Vmim.drawing") + topvia) & mim,
            "EmWind":   layer("EmWind.drawing"),
        }
        for name in METALS + ["TopMetal1", "TopMetal2"]:
            conductors[name] = layer(f"{name}.drawing")
        for name in VIAS + ["TopVia2"]:
            conductors[name] = layer(f"{name}.drawing")
        for name, shapes in conductors.items():
            self.register(name, shapes)

        # Joins
        stack = ["poly", "Cont", "Metal1"]
        for via, metal in zip(VIAS, METALS[1:]):
            stack += [via, metal]
        stack += ["TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
        for lower, upper in zip(stack, stack[1:]):
            self.extract.connect(self.layers[lower], self.layers[upper])
        # The npn13G2 PCell lays its emitter Metal1 straight on EmWind, with no contact.
        self.extract.connect(self.layers["EmWind"], self.layers["Metal1"])
        self.extract.connect(self.layers["MIM"], self.layers["Vmim"])
        self.extract.connect(self.layers["Vmim"], self.layers["TopMetal1"])

        # Device layers
        for name, (shapes, conductor) in (devices or {}).items():
            self.register(name, shapes)
            self.extract.connect(self.layers[name], self.layers[conductor])

        # Labels
        for metal in LABELLED:
            found = texts(layout, top, f"{metal}.text")
            self.texts[metal] = found
            self.extract.register(found, f"{metal}.text")
            self.extract.connect(self.layers[metal], found)

        self.extract.extract_netlist()
        self.circuit = self.extract.netlist().circuit_by_name(top.name)
        if self.circuit is None:
            raise CheckError(f"no nets were extracted from cell {top.name!r}")

        # Labels per net
        self.labels = {}
        for net in self.circuit.each_net():
            names = {text.string for metal in LABELLED
                     for text in self.extract.shapes_of_net(net, self.texts[metal], True).each()}
            if names:
                self.labels[net.cluster_id] = names

    def register(self, name, shapes):
        shapes = shapes.merged()
        self.layers[name] = shapes
        self.extract.register(shapes, name)
        self.extract.connect(shapes)

    def owners(self, name):
        """Each polygon of a registered layer mapped to the cluster id of its net."""
        found = {}
        for net in self.circuit.each_net():
            for polygon in self.extract.shapes_of_net(net, self.layers[name], True).each():
                found[polygon] = net.cluster_id
        return found

    def nets_of(self, label):
        """Cluster ids of the nets that carry a label."""
        return sorted(net for net, names in self.labels.items() if label in names)

    def everywhere(self):
        """Every label string in the cell, attached or not."""
        return {text.string for found in self.texts.values() for text in found.each()}


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

@dataclass
class Device:
    kind:   str
    shapes: list                 # polygons whose area places the device
    net:    int


def rppd_bodies(layout, top):
    """The merged PolyRes.drawing polygons that the kit's markers make rppd."""
    body = region(layout, top, "PolyRes.drawing").merged()
    marked = body.dup()
    for name in RPPD_MARKERS:
        marked &= region(layout, top, name)
    for name in RPPD_EXCLUDE:
        marked -= region(layout, top, name)
    return body.interacting(marked)


def device_layers(layout, top, kind):
    """The layer whose polygons place each device of a kind, and its conductor."""
    if kind == "npn13G2":
        trans = region(layout, top, "TRANS.drawing").merged()
        return region(layout, top, "EmWind.drawing").merged() & trans, "Metal1"
    if kind == "rppd":
        return rppd_bodies(layout, top), "poly"
    if kind == "cmim":
        return region(layout, top, "MIM.drawing").merged(), "MIM"
    raise CheckError(f"no device kind {kind!r}; use one of {', '.join(KINDS)}")


def devices(nets, kind):
    """Every device of a kind with the net of its terminal (emitter, body, top plate)."""
    owners = nets.owners(kind)
    shapes = list(nets.layers[kind].each())

    if kind != "npn13G2":
        return [Device(kind, [polygon], owners[polygon]) for polygon in shapes]

    # One npn13G2 is a merged TRANS polygon with its emitter windows.
    # Windows under one TRANS polygon on separate nets count as separate
    # devices, since the TRANS of two abutting units can merge.
    found = []
    windows = nets.layers[kind]
    for trans in region(nets.layout, nets.top, "TRANS.drawing").merged().each():
        held = {}
        for polygon in windows.interacting(db.Region(trans)).each():
            held.setdefault(owners[polygon], []).append(polygon)
        found += [Device(kind, inside, net) for net, inside in held.items()]
    return found


def extract(layout, top, kind):
    """Nets and devices of one kind in the cell."""
    shapes, conductor = device_layers(layout, top, kind)
    nets = Nets(layout, top, {kind: (shapes, conductor)})
    return nets, devices(nets, kind)


# ----------------------------------------------------------------------------
# Centroids
# ----------------------------------------------------------------------------

def contour(points):
    """Twice the signed area and six times the area moments of one closed contour."""
    points = list(points)
    area = moment_x = moment_y = 0
    for first, second in zip(points, points[1:] + points[:1]):
        cross = first.x * second.y - second.x * first.y
        area += cross
        moment_x += (first.x + second.x) * cross
        moment_y += (first.y + second.y) * cross
    return area, moment_x, moment_y


def moments(polygon):
    """Exact area terms of a polygon with holes, as integers (hull minus holes)."""
    total = [0, 0, 0]
    contours = [(1, polygon.each_point_hull())]
    contours += [(-1, polygon.each_point_hole(index)) for index in range(polygon.holes())]
    for sign, points in contours:
        terms = contour(points)
        if terms[0] < 0:
            terms = [-term for term in terms]
        total = [running + sign * term for running, term in zip(total, terms)]
    return total


def centroid(polygons):
    """Area-weighted centroid of a set of polygons, exact, in dbu."""
    area = moment_x = moment_y = 0
    for polygon in polygons:
        terms = moments(polygon)
        area += terms[0]
        moment_x += terms[1]
        moment_y += terms[2]
    if area <= 0:
        raise CheckError("a group of devices has no area")
    return Fraction(moment_x, 3 * area), Fraction(moment_y, 3 * area)


@dataclass
class Group:
    label:    str
    devices:  list
    centre:   tuple


# ----------------------------------------------------------------------------
# The check
# ----------------------------------------------------------------------------

def groups_of(nets, found, kind, labels):
    """One group a label, or CheckError when a label names no single net of devices."""
    if len(labels) < 2:
        raise CheckError(f"{len(labels)} label given; name at least two groups")
    everywhere = nets.everywhere()
    named = {}
    groups = []
    for label in labels:
        if label not in everywhere:
            raise CheckError(f"cell {nets.top.name!r} has no label {label!r}")
        held = nets.nets_of(label)
        if not held:
            raise CheckError(f"label {label!r} lies on no metal of a labelled layer")
        if len(held) > 1:
            raise CheckError(f"label {label!r} names {len(held)} separate nets")
        net = held[0]
        if net in named:
            raise CheckError(f"labels {named[net]!r} and {label!r} name the same net")
        named[net] = label
        members = [device for device in found if device.net == net]
        if not members:
            raise CheckError(f"the net of label {label!r} holds no {kind}")
        shapes = [polygon for device in members for polygon in device.shapes]
        groups.append(Group(label, members, centroid(shapes)))
    return groups


def distance_squared(first, second):
    return (first.centre[0] - second.centre[0]) ** 2 + (first.centre[1] - second.centre[1]) ** 2


def check(path, device, labels, cell=None):
    """The failing pairs of groups, one string each.

    A group is every device of the kind whose terminal net carries one label.
    Its centroid weights each emitter window, rppd body or MIM plate by its
    area, exactly. Two groups fail when their centroids lie more than LIMIT
    dbu apart (Euclidean), and the worst pair is kept in Failures.worst.

    Raises CheckError when the check cannot be run: a missing or unreadable
    file, a label missing or on no metal, a label whose net holds no device
    of the kind, two labels on one net, or fewer than two labels.
    """
    if device not in KINDS:
        raise CheckError(f"no device kind {device!r}; use one of {', '.join(KINDS)}")
    labels = list(labels)
    if any(not label for label in labels):
        raise CheckError("an empty label was given")

    layout, top = read(path, cell)
    nets, found = extract(layout, top, device)
    groups = groups_of(nets, found, device, labels)
    dbu = layout.dbu

    def place(group):
        x, y = group.centre
        return f"({um(x, dbu, 4)}, {um(y, dbu, 4)}) um"

    failures = []
    worst = None
    for first, second in itertools.combinations(groups, 2):
        squared = distance_squared(first, second)
        apart = float(squared) ** 0.5
        if worst is None or squared > worst[2]:
            worst = (first.label, second.label, squared)
        if squared > LIMIT * LIMIT:
            failures.append(f"{first.label} and {second.label}: centroids {place(first)} and {place(second)} "
                            f"lie {apart:.3f} dbu apart, over the {LIMIT} dbu limit")
    worst = (worst[0], worst[1], float(worst[2]) ** 0.5)
    return Failures(failures, groups=groups, worst=worst)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parser():
    command = argparse.ArgumentParser(
        prog="python3 -m indgrid.checks centroid",
        description="The area-weighted centroids of matched device groups must lie "
                    f"within {LIMIT} dbu of each other.")
    command.add_argument("file", help="the GDS file")
    command.add_argument("--cell", default=None, help="cell to judge (default: the top cell)")
    command.add_argument("--device", required=True, choices=KINDS, help="device kind of the groups")
    command.add_argument("--match", required=True,
                         help="comma-separated labels, one a group (at least two)")
    return command


def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
    except SystemExit as stop:
        return 0 if stop.code == 0 else 2
    labels = [label.strip() for label in arguments.match.split(",")]
    try:
        failures = check(arguments.file, arguments.device, labels, arguments.cell)
    except Exception as error:  # an error is never a pass
        return could_not_run(NAME, error)

    if arguments.device == "rppd":
        print(RPPD_RULE)
    for group in failures.groups:
        x, y = group.centre
        print(f"{group.label}: {len(group.devices)} {arguments.device}, "
              f"centroid ({float(x):.1f}, {float(y):.1f}) dbu")
    for line in failures:
        print(line)
    first, second, apart = failures.worst
    if failures:
        print(f"{NAME}: FAIL ({len(failures)} failing pairs, worst {first} and {second} "
              f"{apart:.3f} dbu apart)", flush=True)
        return 1
    print(f"{NAME}: PASS ({len(failures.groups)} groups of {arguments.device}, worst {first} and {second} "
          f"{apart:.3f} dbu apart)", flush=True)
    return 0
