# ============================================================================
# extract.py -- wire resistance from a net's pin to its devices
# ============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import klayout.pex as pex

from indgrid import gds, kit
from indgrid.draw import METALS, VIAS

DEVICE     = "npn13G2"
RULE_FILE  = Path("libs.tech") / "magic" / "ihp-sg13g2-extract.tech"

# Each variant is read from every Magic style named here; they must agree.
VARIANTS = {
    "nominal": ("", "lvs"),
    "high":    ("hrhc", "hrlc"),
    "low":     ("lrhc", "lrlc"),
}


class ExtractError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Rules:
    variant: str
    sheet:   dict
    cut:     dict


def rule_file():
    try:
        return kit.kit_root() / RULE_FILE
    except kit.KitError as error:
        raise ExtractError(str(error)) from None


def kit_layer(name):
    try:
        return kit.layer(name)
    except kit.KitError as error:
        raise ExtractError(str(error)) from None


def variant_names(words, number):
    text = "".join(words)
    if text == "*":
        return None
    names = []
    for part in text.split(","):
        match = re.fullmatch(r"\((\w*)\)", part)
        if not match:
            raise ExtractError(f"line {number}: variant {part!r} is not read")
        names.append(match[1])
    return names


def rule_lines(path):
    """Each resist and contact line of the extract section, with the variants it holds for."""
    try:
        lines = Path(path).read_text(errors="replace").split("\n")
    except OSError as error:
        raise ExtractError(f"cannot read the rule file {path}: {error.strerror or error}") from None

    found, declared, inside, active = [], None, False, None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if not inside:
            inside = words == ["extract"]
            continue
        if words == ["end"]:
            break
        if words[0] == "style" and "variants" in words:
            declared = variant_names(words[words.index("variants") + 1:], number)
        elif words[0] == "variants":
            active = variant_names(words[1:], number)
        elif words[0] in ("resist", "contact"):
            found.append((number, words, active))
    if not inside:
        raise ExtractError(f"{path} has no extract section")
    if declared is None:
        raise ExtractError(f"{path} declares no extraction variants")
    return found, declared


def milliohms(words, number):
    if len(words) not in (3, 4):
        raise ExtractError(f"line {number}: {' '.join(words)!r} is not read")
    try:
        value = float(words[2])
    except ValueError:
        raise ExtractError(f"line {number}: {words[2]!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ExtractError(f"line {number}: {words[2]!r} is no resistance")
    return value


def rules(variant="nominal", path=None):
    """Sheet resistance of Metal1..Metal5 and resistance per cut of Via1..Via4, in ohm."""
    if variant not in VARIANTS:
        raise ExtractError(f"no rule variant {variant!r}; use {', '.join(VARIANTS)}")
    path = Path(path) if path else rule_file()
    if not path.is_file():
        raise ExtractError(f"no rule file at {path}")
    lines, declared = rule_lines(path)
    missing = [name or "()" for name in VARIANTS[variant] if name not in declared]
    if missing:
        raise ExtractError(f"{path} declares no variant {', '.join(missing)}")

    # Wanted rules
    wanted = {}
    for number, metal in enumerate(METALS, 1):
        wanted[("resist", f"(allm{number})/metal{number}")] = metal
    for number, via in enumerate(VIAS, 1):
        wanted[("contact", f"via{number}")] = via

    # Values per style
    values = {}
    for number, words, active in lines:
        if len(words) < 2 or (words[0], words[1]) not in wanted:
            continue
        name = wanted[(words[0], words[1])]
        for style in VARIANTS[variant]:
            if active is not None and style not in active:
                continue
            if (name, style) in values:
                raise ExtractError(f"line {number}: {name} is given twice for variant ({style})")
            values[(name, style)] = milliohms(words, number)

    # One value per rule
    sheet, cut = {}, {}
    for name in wanted.values():
        found = {style: values.get((name, style)) for style in VARIANTS[variant]}
        absent = [f"({style})" for style, value in found.items() if value is None]
        if absent:
            raise ExtractError(f"{path} gives no {name} resistance for variant {', '.join(absent)}")
        if len(set(found.values())) != 1:
            raise ExtractError(f"{path} gives {name} different resistances across the {variant} variants")
        ohms = next(iter(found.values())) / 1000
        (sheet if name in METALS else cut)[name] = ohms
    return Rules(variant, sheet, cut)


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def read(path, cell=None):
    try:
        return gds.read(path, cell)
    except gds.GdsError as error:
        raise ExtractError(str(error)) from None


@dataclass(frozen=True)
class Terminal:
    signal:  str
    layer:   str
    polygon: db.Polygon
    device:  db.Point

    @property
    def name(self):
        return f"{self.signal} of the {DEVICE} at ({self.device.x * kit.DBU:.3f}, {self.device.y * kit.DBU:.3f})"


def own_terminals(cell):
    """Collector and base strips and emitter pad of one npn13G2, in its own frame."""
    try:
        shapes = kit.npn_terminals(cell)
    except kit.KitError as error:
        raise ExtractError(str(error)) from None
    metals = {"C": "Metal1", "B": "Metal1", "E": "Metal2"}
    return [(signal, metals[signal], db.Polygon(shape)) for signal, shape in shapes.items()]


def terminals(top):
    """Every npn13G2 terminal below the top cell, in the top cell's frame."""
    layout = top.layout()
    found, own = [], {}

    def walk(cell, trans):
        for instance in cell.each_inst():
            child = layout.cell(instance.cell_index)
            for member in instance.cell_inst.each_cplx_trans():
                placed = trans * member
                if child.name.startswith(DEVICE):
                    if child.cell_index() not in own:
                        own[child.cell_index()] = own_terminals(child)
                    origin = placed * db.Point(0, 0)
                    for signal, metal, polygon in own[child.cell_index()]:
                        found.append(Terminal(signal, metal, polygon.transformed(placed), origin))
                else:
                    walk(child, placed)

    walk(top, db.ICplxTrans())
    return found


def labels(top):
    """Top-cell text labels on Metal1..Metal5, as text: [(metal, point)]."""
    layout = top.layout()
    found = {}
    for metal in METALS:
        for shape in top.shapes(layout.layer(*kit_layer(f"{metal}.text"))).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append((metal, shape.text.trans.disp.to_p()))
    return found


# ----------------------------------------------------------------------------
# Network
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class NetResistance:
    """Ohm from the pin to each terminal with the others open, and to all of them joined."""

    net:       str
    layer:     str
    pin:       db.Point
    terminals: tuple
    each:      tuple
    joined:    float
    rules:     Rules


class Joiner:
    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def resistance_between(edges, source, targets):
    """Resistance from source to the targets shorted together, by eliminating every other node."""
    joiner = Joiner()
    for target in targets[1:]:
        joiner.join(target, targets[0])
    sink, source = joiner.find(targets[0]), joiner.find(source)
    if source == sink:
        return 0.0

    # Conductance graph
    graph = {}
    for a, b, ohms in edges:
        a, b = joiner.find(a), joiner.find(b)
        if a != b:
            graph.setdefault(a, {}).setdefault(b, 0.0)
            graph.setdefault(b, {}).setdefault(a, 0.0)
            graph[a][b] += 1 / ohms
            graph[b][a] += 1 / ohms

    # Star-mesh elimination, fewest neighbours first
    inner = set(graph) - {source, sink}
    while inner:
        node = min(inner, key=lambda key: len(graph[key]))
        inner.discard(node)
        neighbours = graph.pop(node)
        total = sum(neighbours.values())
        for first in neighbours:
            del graph[first][node]
        others = list(neighbours)
        for index, first in enumerate(others):
            for second in others[index + 1:]:
                added = neighbours[first] * neighbours[second] / total
                graph[first][second] = graph[first].get(second, 0.0) + added
                graph[second][first] = graph[second].get(first, 0.0) + added

    conductance = graph.get(source, {}).get(sink, 0.0)
    if conductance <= 0:
        raise ExtractError("the resistor network does not join the pin to the terminals")
    return 1 / conductance


def connected(edges, start):
    neighbours = {}
    for a, b, _ in edges:
        neighbours.setdefault(a, set()).add(b)
        neighbours.setdefault(b, set()).add(a)
    seen, todo = {start}, [start]
    while todo:
        for node in neighbours.get(todo.pop(), ()):
            if node not in seen:
                seen.add(node)
                todo.append(node)
    return seen


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

class Extraction:
    """One layout, traced once, whose named nets are extracted on request."""

    def __init__(self, path, cell=None, variant="nominal", rule_path=None):
        self.rules = rules(variant, rule_path)
        self.path = Path(path)
        layout, self.top = read(path, cell)
        self.dbu = layout.dbu
        self.labels = labels(self.top)
        self.terminals = terminals(self.top)

        # Connectivity
        self.regions = {}
        self.l2n = db.LayoutToNetlist(self.top.name, self.dbu)
        for name in METALS + VIAS:
            region = db.Region(self.top.begin_shapes_rec(layout.layer(*kit_layer(f"{name}.drawing"))))
            self.regions[name] = region
            self.l2n.register(region, name)
        for index, metal in enumerate(METALS):
            self.l2n.connect(self.regions[metal])
            if index < len(VIAS):
                via, upper = self.regions[VIAS[index]], self.regions[METALS[index + 1]]
                self.l2n.connect(via)
                self.l2n.connect(self.regions[metal], via)
                self.l2n.connect(via, upper)
        self.l2n.extract_netlist()

    def pin(self, name):
        places = self.labels.get(name)
        if not places:
            raise ExtractError(f"{self.path} has no label {name} on Metal1..Metal5 in {self.top.name}")
        if len(places) > 1:
            raise ExtractError(f"{self.path} has {len(places)} labels {name} in {self.top.name}, not one")
        metal, point = places[0]
        net = self.l2n.probe_net(self.regions[metal], point)
        if net is None:
            raise ExtractError(f"label {name} at ({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f}) "
                               f"is not on {metal}")
        return metal, point, net

    def net(self, name):
        metal, point, net = self.pin(name)

        # Other labels on the net
        for other, places in self.labels.items():
            for layer, place in places:
                found = self.l2n.probe_net(self.regions[layer], place)
                if other != name and found is not None and found.cluster_id == net.cluster_id:
                    raise ExtractError(f"net {name} is shorted to {other}")

        # Net geometry and terminals
        geometry = {layer: self.l2n.shapes_of_net(net, self.regions[layer], True) for layer in METALS + VIAS}
        reached = []
        for terminal in self.terminals:
            port = db.Region(terminal.polygon)
            if (geometry[terminal.layer] & port).is_empty():
                continue
            if not (port - geometry[terminal.layer]).is_empty():
                raise ExtractError(f"{terminal.name} is not wholly on {terminal.layer} of net {name}")
            reached.append(terminal)
        if not reached:
            raise ExtractError(f"net {name} reaches no {DEVICE} terminal")

        network = self.network(geometry, metal, point, reached)
        edges, pin_node, terminal_nodes = self.solve_input(network, name, reached)
        each = tuple(resistance_between(edges, pin_node, [node]) for node in terminal_nodes)
        joined = resistance_between(edges, pin_node, terminal_nodes)
        return NetResistance(name, metal, point, tuple(reached), each, joined, self.rules)

    def network(self, geometry, metal, point, reached):
        ids = {name: index for index, name in enumerate(METALS + VIAS)}
        tech = self.technology(geometry)
        vertex_ports = {ids[metal]: [point]}
        polygon_ports = {}
        for terminal in reached:
            polygon_ports.setdefault(ids[terminal.layer], []).append(terminal.polygon)
        geometry = {ids[name]: region for name, region in geometry.items() if not region.is_empty()}
        try:
            return pex.RNetExtractor(self.dbu).extract(tech, geometry, vertex_ports, polygon_ports)
        except RuntimeError as error:
            raise ExtractError(f"the resistance extractor failed: {str(error).strip()}") from None

    def technology(self, geometry):
        """The extractor's conductors and vias, numbered as METALS then VIAS."""
        ids = {name: index for index, name in enumerate(METALS + VIAS)}
        tech = pex.RExtractorTech()
        for name in METALS:
            conductor = pex.RExtractorTechConductor()
            conductor.layer = ids[name]
            conductor.resistance = self.rules.sheet[name]
            # Square counting is exact on straight runs and takes the pin as a line across
            # its track; tesselation adds a spreading resistance at a point pin that grows as
            # the mesh is refined. A terminal that a track continues flush is taken at its
            # centre, not as one potential, so taps should meet terminals square on or by vias.
            conductor.algorithm = pex.Algorithm.SquareCounting
            tech.add_conductor(conductor)
        for index, name in enumerate(VIAS):
            # The extractor takes an area resistance, so the kit's value per cut is
            # multiplied by the cut area; cut_area refuses cuts of mixed sizes.
            via = pex.RExtractorTechVia()
            via.cut_layer = ids[name]
            via.bottom_conductor = ids[METALS[index]]
            via.top_conductor = ids[METALS[index + 1]]
            via.resistance = self.rules.cut[name] * self.cut_area(name, geometry[name])
            tech.add_via(via)
        return tech

    def cut_area(self, name, cuts):
        """Area of a cut in um2; the cuts of one layer on a net must share one size."""
        sizes = {(polygon.bbox().width(), polygon.bbox().height(), polygon.is_box())
                 for polygon in cuts.each()}
        if not sizes:
            return 1.0    # no cut of this layer on the net
        if len(sizes) != 1:
            raise ExtractError(f"{name} cuts on the net have {len(sizes)} sizes or shapes, not one")
        width, height, is_box = sizes.pop()
        if not is_box:
            raise ExtractError(f"{name} cuts on the net are not rectangles")
        return width * height * self.dbu * self.dbu

    def solve_input(self, network, name, reached):
        """Resistors as (node, node, ohm), with each port's nodes joined into one."""
        joiner, ports, edges = network_ports(network, name)
        edges = [(joiner.find(a), joiner.find(b), ohms) for a, b, ohms in edges]
        edges = [(a, b, ohms) for a, b, ohms in edges if a != b]

        # Port nodes
        if "pin" not in ports:
            raise ExtractError(f"the extractor left the pin of net {name} unconnected")
        pin = joiner.find(ports["pin"][0])
        ids = {layer: index for index, layer in enumerate(METALS + VIAS)}
        counters, nodes = {}, []
        for terminal in reached:
            layer = ids[terminal.layer]
            index = counters.get(layer, 0)
            counters[layer] = index + 1
            if (layer, index) not in ports:
                raise ExtractError(f"the extractor left {terminal.name} on net {name} unconnected")
            nodes.append(joiner.find(ports[(layer, index)][0]))

        # Reach from the pin
        seen = connected(edges, pin)
        for terminal, node in zip(reached, nodes):
            if node not in seen:
                raise ExtractError(f"the extractor leaves {terminal.name} unconnected from the pin of net {name}")
        edges = [edge for edge in edges if edge[0] in seen]
        return edges, pin, nodes


def network_ports(network, name):
    """The network's resistors as (node, node, ohm) and its port nodes, each port's nodes joined into one.

    The vertex port is keyed "pin", each polygon port by (layer, index).
    Resistors of zero ohm join their nodes instead.
    """
    joiner = Joiner()
    ports = {}
    edges = []
    for node in network.each_node():
        key = node.object_id()
        if node.type() == pex.RNodeType.VertexPort:
            ports.setdefault("pin", []).append(key)
        elif node.type() == pex.RNodeType.PolygonPort:
            ports.setdefault((node.layer(), node.port_index()), []).append(key)
    for keys in ports.values():
        for key in keys[1:]:
            joiner.join(key, keys[0])
    for element in network.each_element():
        ohms = element.resistance()
        a, b = element.a().object_id(), element.b().object_id()
        if not math.isfinite(ohms) or ohms < 0:
            raise ExtractError(f"the extractor gave net {name} a resistor of {ohms} ohm")
        if ohms == 0:
            joiner.join(a, b)
        else:
            edges.append((a, b, ohms))
    return joiner, ports, edges


def net_resistance(path, name, variant="nominal", cell=None):
    return Extraction(path, cell, variant).net(name)
