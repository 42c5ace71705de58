# ============================================================================
# wire_res.py -- wire resistance at every npn13G2 terminal of a block
# ============================================================================

import re
from dataclasses import dataclass

import klayout.db as db
import klayout.pex as pex

from indgrid import kit
from indgrid.draw import METALS, VIAS
from indgrid.extract import DEVICE, Extraction, ExtractError, connected, network_ports

SIGNALS = ("C", "B", "E")
SOURCE  = "source"
NODE    = "wr_{instance}_{signal}"
PREFIX  = "RWR"

# A Cont over Activ is a body tie when its Activ is a ptap (pSD outside the
# n-well) or an ntap (n-well without pSD). Ties carry no wiring current and
# are not connections.
TIE_WORDS = {"ptap": "ptap tie", "ntap": "ntap tie"}


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    """The npn13G2 units that share collector, base and emitter nets, as Magic merges them."""

    nets:  tuple
    nx:    int
    units: tuple

    @property
    def name(self):
        return f"{DEVICE} of C {self.nets[0]}, B {self.nets[1]}, E {self.nets[2]}"


@dataclass(frozen=True)
class Port:
    device: Device
    signal: str

    @property
    def net(self):
        return self.device.nets[SIGNALS.index(self.signal)]

    @property
    def name(self):
        return f"{self.signal} of the {self.device.name}"


@dataclass(frozen=True)
class NetWires:
    """Resistance of one net between its other connections (the node) and each npn13G2 port.

    drive holds, for each port, the ohms from the port to the node and every
    other port joined. parallel holds, for a merged device, its units' own
    drive resistances in parallel, each unit taken with the device's other
    units open; None for a device of one unit. mesh is the net reduced to the
    node (None) and the ports (their index), as (a, b, ohm).
    """

    net:      str
    source:   str
    ports:    tuple
    drive:    tuple
    parallel: tuple
    mesh:     tuple
    variant:  str


# ----------------------------------------------------------------------------
# Network reduction
# ----------------------------------------------------------------------------

def reduce(edges, keep):
    """Conductances between the kept nodes once every other node is eliminated, as {a: {b: siemens}}."""
    graph = {node: {} for node in keep}
    for a, b, ohms in edges:
        if a != b:
            graph.setdefault(a, {}).setdefault(b, 0.0)
            graph.setdefault(b, {}).setdefault(a, 0.0)
            graph[a][b] += 1 / ohms
            graph[b][a] += 1 / ohms

    # Star-mesh elimination, fewest neighbours first
    inner = set(graph) - set(keep)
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
    return graph


def grouped(graph, groups):
    """A reduced graph with the nodes of each group joined: {group: {group: siemens}}."""
    owner = {node: group for group, nodes in groups.items() for node in nodes}
    joined = {group: {} for group in groups}
    for a, neighbours in graph.items():
        for b, siemens in neighbours.items():
            if owner[a] != owner[b]:
                joined[owner[a]][owner[b]] = joined[owner[a]].get(owner[b], 0.0) + siemens
    return joined


def drive_ohms(graph, node, what):
    siemens = sum(graph[node].values())
    if siemens <= 0:
        raise ExtractError(f"{what} is not joined to the other connections of its net")
    return 1 / siemens


# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

def emitter_count(cell):
    layout = cell.layout()
    windows = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("EmWind.drawing")))).merged()
    if windows.is_empty():
        raise ExtractError(f"{cell.name} has no emitter window")
    return windows.count()


def units(top):
    """Each placed npn13G2 cell as (origin, Nx, frame box), in the top cell's frame."""
    layout = top.layout()
    found, counts = [], {}

    def walk(cell, trans):
        for instance in cell.each_inst():
            child = layout.cell(instance.cell_index)
            for member in instance.cell_inst.each_cplx_trans():
                placed = trans * member
                if child.name.startswith(DEVICE):
                    if child.cell_index() not in counts:
                        counts[child.cell_index()] = emitter_count(child)
                    found.append((placed * db.Point(0, 0), counts[child.cell_index()], child.bbox().transformed(placed)))
                else:
                    walk(child, placed)

    walk(top, db.ICplxTrans())
    return found


def where(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

class Block(Extraction):
    """A block's layout, traced once, with every npn13G2 terminal named by the label of its net."""

    def __init__(self, path, pins=(), cell=None, variant="nominal", rule_path=None):
        super().__init__(path, cell, variant, rule_path)
        self.pins = {pin.lower() for pin in pins}

        # Regions read lazily from the layout go empty once the layout is freed, so
        # the layout is held and every region is copied flat.
        self.layout = layout = self.top.layout()

        def region(name):
            found = db.Region(self.top.begin_shapes_rec(layout.layer(*kit.layer(name))))
            found.flatten()
            return db.Region(list(found.each()))

        self.cuts     = region("Cont.drawing")
        self.poly     = (region("GatPoly.drawing") + region("PolyRes.drawing")).merged()
        self.active   = region("Activ.drawing").merged()
        self.psd      = region("pSD.drawing").merged()
        self.well     = region("NWell.drawing").merged()
        self.mim      = region("MIM.drawing").merged()
        self.vmim     = region("Vmim.drawing")
        self.top_via  = region("TopVia1.drawing")
        self.top_wire = region("TopMetal1.drawing").merged()

        # Labels by net
        self.names = {}
        for name, places in self.labels.items():
            for metal, point in places:
                net = self.l2n.probe_net(self.regions[metal], point)
                if net is None:
                    raise ExtractError(f"label {name} at {where(point, self.dbu)} is not on {metal}")
                other = self.names.setdefault(net.cluster_id, name)
                if other != name:
                    raise ExtractError(f"net {name} is shorted to {other}")

        # Units and their nets
        self.frames = db.Region()
        self.devices = {}
        by_origin = {}
        for terminal in self.terminals:
            by_origin.setdefault((terminal.device.x, terminal.device.y), {})[terminal.signal] = terminal
        for origin, nx, frame in units(self.top):
            self.frames.insert(frame)
            own = by_origin.get((origin.x, origin.y), {})
            if sorted(own) != sorted(SIGNALS):
                raise ExtractError(f"the {DEVICE} at {where(origin, self.dbu)} shows terminals {sorted(own)}")
            nets = tuple(self.terminal_net(own[signal]) for signal in SIGNALS)
            self.devices.setdefault(nets, []).append((origin, nx, own))

    def terminal_net(self, terminal):
        box = terminal.polygon.bbox()
        net = self.l2n.probe_net(self.regions[terminal.layer], box.center())
        if net is None:
            raise ExtractError(f"{terminal.name} is not on {terminal.layer}")
        if net.cluster_id not in self.names:
            raise ExtractError(f"{terminal.name} is on a net with no pin or label")
        return self.names[net.cluster_id]

    def npn_nets(self):
        """The labels of the nets that reach an npn13G2 terminal, in label order."""
        reached = {net for nets in self.devices for net in nets}
        return [name for name in sorted(self.labels) if name in reached]

    def device(self, nets):
        found = self.devices[nets]
        return Device(nets, sum(nx for _, nx, _ in found), tuple(origin for origin, _, _ in found))

    # ------------------------------------------------------------------------
    # Other connections
    # ------------------------------------------------------------------------

    def connections(self, name, geometry):
        """Polygons on Metal1 and Metal5 where the net's other devices connect, and words for them."""
        metal1, metal5 = geometry["Metal1"], geometry["Metal5"]
        found = {"Metal1": [], "Metal5": []}
        counts = {}

        # Contacts outside the npn13G2 cells
        cuts = self.cuts.interacting(metal1).not_interacting(self.frames)
        for cut in cuts.each():
            kind = self.cut_kind(name, cut, metal1)
            if kind is None:
                continue
            found["Metal1"].append(cut)
            counts[kind] = counts.get(kind, 0) + 1

        # cmim plates: the bottom under MIM, the top by TopVia1 from TopMetal1
        for plate in self.mim.interacting(metal5).each():
            if self.dummy_plate(plate, metal5):
                continue
            found["Metal5"].append(plate)
            counts["cmim bottom plate"] = counts.get("cmim bottom plate", 0) + 1
        for cut in self.top_via.interacting(metal5).each():
            wires = self.top_wire.interacting(db.Region(cut))
            plates = self.mim.interacting(self.vmim.interacting(wires))
            if any(self.dummy_plate(plate, metal5) for plate in plates.each()):
                continue
            found["Metal5"].append(cut)
            counts["cmim top plate"] = counts.get("cmim top plate", 0) + 1
        return found, counts

    def cut_kind(self, name, cut, metal1):
        """What a contact under the net joins: a connection's kind, or None for a tie or a dummy."""
        spot = db.Region(cut)
        if not self.poly.interacting(spot).is_empty():
            piece = self.poly.interacting(spot)
            if not piece.interacting(self.active).is_empty():
                return "gate contact"

            # A poly piece whose every contact lies on this net is a dummy resistor.
            contacts = self.cuts.interacting(piece)
            if contacts.not_interacting(metal1).is_empty():
                return None
            return "rppd head"
        if self.active.interacting(spot).is_empty():
            raise ExtractError(f"a contact of net {name} at {where(cut.bbox().center(), self.dbu)} "
                               "lies on neither GatPoly nor Activ")
        p_plus = not self.psd.interacting(spot).is_empty()
        in_well = not self.well.interacting(spot).is_empty()
        if p_plus and in_well:
            return "pmos source or drain"
        if p_plus or in_well:
            return None
        return "nmos source or drain"

    def dummy_plate(self, plate, metal5):
        """A cmim whose plates both lie on the net."""
        area = db.Region(plate)
        if metal5.interacting(area).is_empty():
            return False
        tops = self.top_wire.interacting(self.vmim.interacting(area))
        return not self.top_via.interacting(tops).interacting(metal5).is_empty()

    # ------------------------------------------------------------------------
    # One net
    # ------------------------------------------------------------------------

    def net_wires(self, name):
        metal, point, net = self.pin(name)
        if self.names.get(net.cluster_id) != name:
            raise ExtractError(f"net {name} is shorted to {self.names.get(net.cluster_id)}")
        geometry = {layer: self.l2n.shapes_of_net(net, self.regions[layer], True) for layer in METALS + VIAS}

        # Ports of the npn13G2 on the net, a merged device's units as one port
        ports, unit_ports = [], []
        for nets in sorted(self.devices):
            for signal in SIGNALS:
                if nets[SIGNALS.index(signal)] != name:
                    continue
                index = len(ports)
                ports.append(Port(self.device(nets), signal))
                for origin, _, own in self.devices[nets]:
                    terminal = own[signal]
                    port = db.Region(terminal.polygon)
                    if not (port - geometry[terminal.layer]).is_empty():
                        raise ExtractError(f"{terminal.name} is not wholly on {terminal.layer} of net {name}")
                    unit_ports.append((index, terminal.layer, terminal.polygon))
        if not ports:
            raise ExtractError(f"net {name} reaches no {DEVICE} terminal")

        # The node: the pin of a port net and the other devices' connections
        others, counts = self.connections(name, geometry)
        words = [f"{count} {kind}{'s' if count > 1 else ''}" for kind, count in sorted(counts.items())]
        if name.lower() in self.pins:
            vertex = {metal: [point]}
            words.insert(0, "the pin")
        elif words:
            vertex = {}
        else:
            # The label stands for the node of a net with no other connection; it carries no current.
            vertex = {metal: [point]}
            words = ["the label alone"]
        polygons = [(SOURCE, layer, polygon) for layer, found in others.items() for polygon in found]
        polygons += [(index, layer, polygon) for index, layer, polygon in unit_ports]

        network = self.port_network(name, geometry, vertex, polygons)
        edges, nodes = self.port_edges(name, network, bool(vertex), polygons)

        # Reduction to the node and the units
        keep = sorted(set(nodes.values()) | {nodes[SOURCE]}, key=str)
        graph = reduce(edges, keep)
        groups = {None: {nodes[SOURCE]}}
        for position, (index, _, _) in enumerate(polygons):
            if index != SOURCE:
                groups.setdefault(index, set()).add(nodes[position])
        for index, group in groups.items():
            if index is not None and nodes[SOURCE] in group:
                raise ExtractError(f"{ports[index].name} touches another connection of net {name} directly")
        ports_graph = grouped(graph, groups)
        drive = tuple(drive_ohms(ports_graph, index, ports[index].name) for index in range(len(ports)))
        mesh = []
        keys = [None] + list(range(len(ports)))
        for first, a in enumerate(keys):
            for b in keys[first + 1:]:
                siemens = ports_graph[a].get(b, 0.0)
                if siemens > 0:
                    mesh.append((a, b, 1 / siemens))
        parallel = tuple(self.units_in_parallel(graph, groups, index, ports[index])
                         for index in range(len(ports)))
        source = f"{', '.join(words[:-1])} and {words[-1]}" if len(words) > 1 else words[0]
        return NetWires(name, source, tuple(ports), drive, parallel, tuple(mesh), self.rules.variant)

    def units_in_parallel(self, graph, groups, index, port):
        """Each unit's own drive resistance with the device's other units open, in parallel."""
        own = sorted(groups[index], key=str)
        if len(port.device.units) < 2:
            return None
        if len(own) != len(port.device.units):
            raise ExtractError(f"{port.name} has {len(port.device.units)} units but {len(own)} separate ports")
        conductance = 0.0
        for node in own:
            edges = [(a, b, 1 / siemens) for a, neighbours in graph.items()
                     for b, siemens in neighbours.items() if str(a) < str(b)]
            alone = reduce(edges, [node] + [key for key in graph if key not in own])
            rest = {key for key in alone if key != node}
            conductance += sum(alone[node].get(key, 0.0) for key in rest)
        if conductance <= 0:
            raise ExtractError(f"the units of {port.name} are not joined to the other connections")
        return 1 / conductance

    def port_network(self, name, geometry, vertex, polygons):
        ids = {layer: index for index, layer in enumerate(METALS + VIAS)}
        tech = self.technology(geometry)
        vertex_ports = {ids[layer]: points for layer, points in vertex.items()}
        polygon_ports = {}
        for _, layer, polygon in polygons:
            polygon_ports.setdefault(ids[layer], []).append(polygon)
        shapes = {ids[layer]: region for layer, region in geometry.items() if not region.is_empty()}
        try:
            return pex.RNetExtractor(self.dbu).extract(tech, shapes, vertex_ports, polygon_ports)
        except RuntimeError as error:
            raise ExtractError(f"the resistance extractor failed on net {name}: {str(error).strip()}") from None

    def port_edges(self, name, network, has_vertex, polygons):
        """Resistors as (node, node, ohm) and the node of each port polygon and of the source."""
        joiner, found, edges = network_ports(network, name)

        # Source polygons and the vertex join into one node
        ids = {layer: index for index, layer in enumerate(METALS + VIAS)}
        counters, nodes, source = {}, {}, []
        if has_vertex:
            if "pin" not in found:
                raise ExtractError(f"the extractor left the pin of net {name} unconnected")
            source.append(found["pin"][0])
        for position, (owner, layer, polygon) in enumerate(polygons):
            number = counters.get(ids[layer], 0)
            counters[ids[layer]] = number + 1
            if (ids[layer], number) not in found:
                raise ExtractError(f"the extractor left the connection at "
                                   f"{where(polygon.bbox().center(), self.dbu)} of net {name} unconnected")
            if owner == SOURCE:
                source.append(found[(ids[layer], number)][0])
            else:
                nodes[position] = found[(ids[layer], number)][0]
        for key in source[1:]:
            joiner.join(key, source[0])
        nodes = {position: joiner.find(key) for position, key in nodes.items()}
        nodes[SOURCE] = joiner.find(source[0])
        edges = [(joiner.find(a), joiner.find(b), ohms) for a, b, ohms in edges]
        edges = [(a, b, ohms) for a, b, ohms in edges if a != b]

        # Reach from the node
        seen = connected(edges, nodes[SOURCE])
        for position, (_, _, polygon) in enumerate(polygons):
            if position in nodes and nodes[position] not in seen:
                raise ExtractError(f"the connection at {where(polygon.bbox().center(), self.dbu)} of net {name} "
                                   "is not joined to the rest of the net")
        edges = [edge for edge in edges if edge[0] in seen]
        return edges, nodes

    def measure(self):
        return [self.net_wires(name) for name in self.npn_nets()]


def measure(path, pins=(), cell=None, variant="nominal"):
    """Wire resistance at every npn13G2 terminal of a layout, net by net."""
    return Block(path, pins, cell, variant).measure()


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

class NetlistError(ExtractError):
    pass


def node_name(instance, signal):
    return NODE.format(instance=instance.lower(), signal=signal.lower())


def npn_lines(lines, cell):
    """Line index, words and (C, B, E) nets of every npn13G2 line of one subcircuit."""
    inside, found, ports = False, [], None
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside, ports = True, words[2:]
            continue
        if inside and keyword == ".ends":
            return found, ports
        if not inside:
            continue
        if keyword.startswith("+"):
            raise NetlistError(f"line {index + 1}: continuation lines are not read")
        plain = [word for word in words[1:] if "=" not in word]
        if keyword.startswith("x") and plain and plain[-1].lower() == DEVICE.lower():
            if len(plain) != 5:
                raise NetlistError(f"line {index + 1}: {words[0]} has {len(plain) - 1} pins, not four")
            nx = [word.split("=", 1)[1] for word in words if word.lower().startswith("nx=")]
            if len(nx) != 1 or not re.fullmatch(r"\d+", nx[0]):
                raise NetlistError(f"line {index + 1}: {words[0]} has no whole nx")
            found.append((index, words, tuple(plain[:3]), int(nx[0])))
    if ports is None:
        raise NetlistError(f"the netlist has no subcircuit {cell}")
    raise NetlistError(f"subcircuit {cell} has no .ends")


def netlist_pins(text, cell):
    return npn_lines(text.split("\n"), cell)[1]


def mapping(lines, nets, cell):
    """The npn13G2 lines, the new node of each line's terminal, and the line index of each port by net."""
    found, _ = npn_lines(lines, cell)

    # Device lines by their nets
    by_nets = {}
    for index, words, nets_of, nx in found:
        key = tuple(net.lower() for net in nets_of)
        if key in by_nets:
            raise NetlistError(f"lines {by_nets[key][0] + 1} and {index + 1} are both the {DEVICE} of C {key[0]}, "
                               f"B {key[1]}, E {key[2]}")
        by_nets[key] = (index, words, nx)

    # Ports to lines
    nodes, lines_of = {}, {}
    for wires in nets:
        for position, port in enumerate(wires.ports):
            key = tuple(net.lower() for net in port.device.nets)
            if key not in by_nets:
                raise NetlistError(f"{port.name} maps to no {DEVICE} line of {cell}")
            index, words, nx = by_nets[key]
            if nx != port.device.nx:
                raise NetlistError(f"{port.name} has Nx {port.device.nx} in the layout and nx {nx} on {words[0]}")
            if (index, port.signal) in nodes:
                raise NetlistError(f"{port.name} is measured twice")
            nodes[(index, port.signal)] = node_name(words[0], port.signal)
            lines_of[(wires.net, position)] = index
    for index, words, nets_of, _ in found:
        for signal, net in zip(SIGNALS, nets_of):
            if (index, signal) not in nodes:
                raise NetlistError(f"{signal} of {words[0]} on net {net} was not measured")
    return found, nodes, lines_of


def instances(text, nets, cell):
    """The instance name of the device line of each port, by (net, port index)."""
    lines = text.split("\n")
    found, _, lines_of = mapping(lines, nets, cell)
    names = {index: words[0] for index, words, _, _ in found}
    return {key: names[index] for key, index in lines_of.items()}


def rewrite(text, nets, cell):
    """The netlist with each measured npn13G2 terminal moved onto its own node behind the net's resistors."""
    lines = text.split("\n")
    found, nodes, lines_of = mapping(lines, nets, cell)

    # Device lines onto their own nodes
    for index, words, _, _ in found:
        line = list(words)
        for position, signal in enumerate(SIGNALS, 1):
            line[position] = nodes[(index, signal)]
        lines[index] = " ".join(line)

    # Resistors before .ends
    variants = sorted({wires.variant for wires in nets})
    added = [f"* wire resistance at the {DEVICE} terminals, indgrid.wire_res, {', '.join(variants) or 'no'} rules"]
    count = 0
    for wires in nets:
        netlist_net = netlist_name(found, wires.net)
        names = {position: nodes[(lines_of[(wires.net, position)], port.signal)]
                 for position, port in enumerate(wires.ports)}
        for a, b, ohms in wires.mesh:
            count += 1
            first = netlist_net if a is None else names[a]
            added.append(f"{PREFIX}{count} {first} {names[b]} {ohms:.6g}")
    end = ends_line(lines, cell)
    return "\n".join(lines[:end] + added + lines[end:])


def netlist_name(found, net):
    """The netlist's spelling of a label's net, read from the npn13G2 lines."""
    for _, _, nets_of, _ in found:
        for name in nets_of:
            if name.lower() == net.lower():
                return name
    raise NetlistError(f"net {net} is on no {DEVICE} line")


def ends_line(lines, cell):
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            return index
    raise NetlistError(f"subcircuit {cell} has no .ends")
