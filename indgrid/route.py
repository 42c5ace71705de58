# ============================================================================
# route.py -- grid maze router for block nets
# ============================================================================

import heapq
import math

import klayout.db as db
import numpy

from indgrid import draw, kit

METALS  = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS    = ["Via1", "Via2", "Via3", "Via4"]
LAYERS  = ["Metal2", "Metal3", "Metal4", "Metal5"]
PREFER  = {"Metal2": "v", "Metal3": "h", "Metal4": "v", "Metal5": "h"}

FREE    = 0
BLOCKED = -1

STEP_COST  = 1
CROSS_COST = 3
VIA_COST   = 4


class RouteError(RuntimeError):
    def __init__(self, message, net=None):
        super().__init__(message)
        self.net = net


# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

class Rules:
    """Wire, via and grid sizes in dbu, from the kit's metal and via rules."""

    def __init__(self):
        self.cut      = draw.um(max(kit.rule("V1_a"), kit.rule("Vn_a")))
        self.cut_near = draw.um(kit.rule("V1_c"))
        self.cut_end  = draw.um(max(kit.rule("V1_c1"), kit.rule("Vn_c1")))
        self.cut_gap  = draw.um(max(kit.rule("V1_b"), kit.rule("Vn_b")))

        # Every wire is wider than Mn_e_w, so its spacing is Mn_e, and every
        # lone pad of a via stack still meets the least area Mn_d.
        wide = max(kit.rule("Mn_e_w"), math.sqrt(kit.rule("Mn_d"))) + 0.01
        self.width = draw.um(math.ceil(wide * 50) / 50)
        self.space = draw.um(max(kit.rule("Mn_b"), kit.rule("Mn_e")) + 0.01)
        self.pitch = draw.snap(self.width + self.space + draw.um(0.05))
        self.half  = self.width // 2


# ----------------------------------------------------------------------------
# Pins and access points
# ----------------------------------------------------------------------------

class Pin:
    """A piece of metal of one net that a route must reach, in dbu."""

    def __init__(self, net, layer, box):
        if layer not in METALS:
            raise RouteError(f"pin of {net} on {layer}, which no via reaches")
        self.net, self.layer, self.box = net, layer, box

    def __repr__(self):
        return f"Pin({self.net}, {self.layer}, {self.box})"


class Access:
    """A via from a pin up or down to a grid node, with its stub on the grid layer."""

    def __init__(self, node, via, cut, shapes):
        self.node, self.via, self.cut, self.shapes = node, via, cut, shapes


# ----------------------------------------------------------------------------
# Router
# ----------------------------------------------------------------------------

class Router:
    """Routes nets between pins on a square grid over Metal2 to Metal5.

    Everything already drawn in the cell on a routing or via layer is an
    obstacle. A pin is reached only through a via from the layer next to it, so
    no route runs on a pin's own layer near it.
    """

    def __init__(self, cell, area, keepout=None):
        self.cell  = cell
        self.rules = Rules()
        pitch = self.rules.pitch
        self.x0 = (area.left // pitch + 1) * pitch
        self.y0 = (area.bottom // pitch + 1) * pitch
        self.nx = max(1, (area.right - self.x0) // pitch)
        self.ny = max(1, (area.top - self.y0) // pitch)
        self.owner = numpy.zeros((len(LAYERS), self.nx, self.ny), dtype=numpy.int32)
        self.nets  = {}
        self.names = []
        self.pins  = {}
        self.drawn = {layer: db.Region() for layer in METALS + VIAS}
        self.found = {}
        self.stubs = {}
        self.open  = set()

        # Obstacles
        self.obstacles = {}
        layout = cell.layout()
        for name in METALS + VIAS:
            shapes = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(f"{name}.drawing"))))
            if keepout and name in keepout:
                shapes += keepout[name]
            self.obstacles[name] = shapes.merged()
        for index, layer in enumerate(LAYERS):
            self.block(index, self.obstacles[layer], BLOCKED)

    # Grid

    def point(self, i, j):
        return db.Point(self.x0 + i * self.rules.pitch, self.y0 + j * self.rules.pitch)

    def inside(self, i, j):
        return 0 <= i < self.nx and 0 <= j < self.ny

    def covered(self, region):
        """Grid nodes whose pad would lie closer to the region than the spacing."""
        reach = self.rules.space + self.rules.half - 1
        grown = region.sized(reach, reach, 5)
        pitch = self.rules.pitch
        for polygon in grown.merged().each():
            box = polygon.bbox()
            first_i = max(0, -((self.x0 - box.left) // pitch))
            last_i = min(self.nx - 1, (box.right - self.x0) // pitch)
            first_j = max(0, -((self.y0 - box.bottom) // pitch))
            last_j = min(self.ny - 1, (box.top - self.y0) // pitch)
            rectangle = polygon.is_box()
            for i in range(first_i, last_i + 1):
                for j in range(first_j, last_j + 1):
                    if rectangle or polygon.inside(self.point(i, j)):
                        yield i, j

    def block(self, index, region, value):
        for i, j in self.covered(region):
            self.owner[index, i, j] = value

    # Nets

    def net(self, name):
        if name not in self.nets:
            self.names.append(name)
            self.nets[name] = len(self.names)
        return self.nets[name]

    def add(self, pin):
        self.net(pin.net)
        self.pins.setdefault(pin.net, []).append(pin)

    # Access points

    def candidates(self, pin):
        """Every way to reach a pin: via position, grid layer and node."""
        rules = self.rules
        level = METALS.index(pin.layer)
        ways = []
        if level + 1 < len(METALS):
            ways.append((METALS[level + 1], VIAS[level]))
        if level > 1:
            ways.append((METALS[level - 1], VIAS[level - 1]))
        half_cut = rules.cut // 2
        pitch = rules.pitch
        found = []
        for layer, via in ways:
            index = LAYERS.index(layer)
            for long_x in (True, False):
                along_low, along_high = (pin.box.left, pin.box.right) if long_x else (pin.box.bottom, pin.box.top)
                cross_low, cross_high = (pin.box.bottom, pin.box.top) if long_x else (pin.box.left, pin.box.right)
                along_room = half_cut + rules.cut_end
                cross_room = half_cut + rules.cut_near
                if along_high - along_low < 2 * along_room or cross_high - cross_low < 2 * cross_room:
                    continue
                origin = self.x0 if long_x else self.y0
                count = self.nx if long_x else self.ny
                first = -((origin - along_low - along_room) // pitch)
                last = (along_high - along_room - origin) // pitch
                cross = draw.snap((cross_low + cross_high) / 2)
                for step in range(max(0, first), min(count - 1, last) + 1):
                    along = origin + step * pitch
                    cross_origin = self.y0 if long_x else self.x0
                    near = (cross - cross_origin) / pitch
                    for other in sorted({int(near // 1), int(-(-near // 1))}, key=lambda value: abs(value - near)):
                        i, j = (step, other) if long_x else (other, step)
                        if not self.inside(i, j):
                            continue
                        centre = db.Point(along, cross) if long_x else db.Point(cross, along)
                        found.append(self.access(pin, index, via, centre, (i, j)))

            # A pin too small to hold a grid line takes a bent stub from its centre
            centre = db.Point(draw.snap(pin.box.center().x), draw.snap(pin.box.center().y))
            fits = db.Box(centre.x - half_cut - rules.cut_end, centre.y - half_cut - rules.cut_near,
                          centre.x + half_cut + rules.cut_end, centre.y + half_cut + rules.cut_near)
            if not pin.box.contains(fits.p1) or not pin.box.contains(fits.p2):
                fits = db.Box(centre.x - half_cut - rules.cut_near, centre.y - half_cut - rules.cut_end,
                              centre.x + half_cut + rules.cut_near, centre.y + half_cut + rules.cut_end)
                if not pin.box.contains(fits.p1) or not pin.box.contains(fits.p2):
                    continue
            near_i = (centre.x - self.x0) / pitch
            near_j = (centre.y - self.y0) / pitch
            for i in sorted({int(near_i // 1), int(-(-near_i // 1))}, key=lambda value: abs(value - near_i)):
                for j in sorted({int(near_j // 1), int(-(-near_j // 1))}, key=lambda value: abs(value - near_j)):
                    if self.inside(i, j):
                        for bend in ("x", "y"):
                            found.append(self.access(pin, index, via, centre, (i, j), bend))
        return [way for way in found if way is not None]

    def access(self, pin, index, via, centre, node, bend=None):
        rules = self.rules
        half = rules.half
        half_cut = rules.cut // 2
        cut = db.Box(centre.x - half_cut, centre.y - half_cut, centre.x + half_cut, centre.y + half_cut)
        target = self.point(*node)
        corner = target if bend is None else db.Point(target.x, centre.y) if bend == "x" else db.Point(centre.x, target.y)
        stub = db.Region()
        for start, stop in ((centre, corner), (corner, target)):
            stub.insert(db.Box(min(start.x, stop.x) - half, min(start.y, stop.y) - half,
                               max(start.x, stop.x) + half, max(start.y, stop.y) + half))
        stub = stub.merged()
        layer = LAYERS[index]

        # Stub clear of every obstacle on its layer, cut clear of other cuts
        if not (self.obstacles[layer] & stub.sized(rules.space, rules.space, 5)).is_empty():
            return None
        if not (self.obstacles[via] & db.Region(cut.enlarged(rules.cut_gap, rules.cut_gap))).is_empty():
            return None
        return Access((index, *node), via, cut, [(layer, stub)])

    def reserve(self, net, way):
        """Take a way to a pin, if its nodes are still free and no other net's stub is near."""
        rules = self.rules
        index, i, j = way.node
        layer, stub = way.shapes[0]
        for other, shapes in self.stubs.items():
            if other == net:
                continue
            if not (shapes[layer] & stub.sized(rules.space, rules.space, 5)).is_empty():
                return False
            if not (shapes[way.via] & db.Region(way.cut.enlarged(rules.cut_gap, rules.cut_gap))).is_empty():
                return False
        nodes = list(self.covered(stub))
        if any(self.owner[index, a, b] not in (FREE, BLOCKED, net) for a, b in nodes):
            return False
        if self.owner[index, i, j] not in (FREE, net):
            return False
        # Nodes beside the stub stay empty, so that no wire of the same net
        # leaves a notch between itself and the stub
        for a, b in nodes:
            if self.owner[index, a, b] == FREE:
                self.owner[index, a, b] = BLOCKED
        self.owner[index, i, j] = net
        mine = self.stubs.setdefault(net, {name: db.Region() for name in METALS + VIAS})
        mine[layer].insert(stub)
        mine[way.via].insert(way.cut)
        self.drawn[layer].insert(stub)
        self.drawn[way.via].insert(way.cut)
        return True

    def connect_pins(self):
        """One access point a pin, taken before any route so that no route cuts a pin off."""
        taken = {}
        for name in self.names:
            net = self.nets[name]
            for pin in self.pins.get(name, []):
                ways = self.candidates(pin)
                if not ways:
                    raise RouteError(f"{name}: no via fits on the pin {pin.layer} {pin.box}")
                for way in ways:
                    if self.reserve(net, way):
                        taken.setdefault(name, []).append(way.node)
                        self.protect(way.node)
                        break
                else:
                    raise RouteError(f"{name}: every way onto the pin {pin.layer} {pin.box} is taken")
        return taken

    # Search

    def search(self, net, sources, targets):
        """Cheapest path from any source node to any target node, over free or own nodes."""
        goal = set(targets)
        pitch_i = numpy.array([t[1] for t in targets])
        pitch_j = numpy.array([t[2] for t in targets])

        def guess(i, j):
            return int(numpy.min(numpy.abs(pitch_i - i) + numpy.abs(pitch_j - j)))

        best = {}
        back = {}
        queue = []
        for node in sources:
            best[node] = 0
            heapq.heappush(queue, (guess(node[1], node[2]), 0, node))
        owner = self.owner
        while queue:
            _, cost, node = heapq.heappop(queue)
            if cost > best.get(node, 1 << 60):
                continue
            if node in goal:
                path = [node]
                while path[-1] in back:
                    path.append(back[path[-1]])
                return path[::-1]
            index, i, j = node
            along = PREFER[LAYERS[index]]
            steps = []
            for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                weight = STEP_COST if (di != 0) == (along == "h") else CROSS_COST
                steps.append(((index, i + di, j + dj), weight))
            for dz in (1, -1):
                if 0 <= index + dz < len(LAYERS):
                    steps.append(((index + dz, i, j), VIA_COST))
            for (z, a, b), weight in steps:
                if not self.inside(a, b):
                    continue
                if owner[z, a, b] not in (FREE, net):
                    continue
                total = cost + weight
                if total < best.get((z, a, b), 1 << 60):
                    best[(z, a, b)] = total
                    back[(z, a, b)] = node
                    heapq.heappush(queue, (total + guess(a, b), total, (z, a, b)))
        return None

    def route(self, order=None, halo=()):
        """Route every net, in the given order first, and draw the wires.

        A net in halo keeps the grid nodes beside its wires free of other nets,
        which more than triples its spacing on its own layer.
        """
        unknown = [name for name in order or [] if name not in self.nets]
        if unknown:
            raise RouteError(f"no pins for the nets {unknown} of the route order")
        taken = self.connect_pins()
        self.taken = taken
        names = list(order or []) + [name for name in self.names if name not in (order or [])]
        for name in names:
            if name not in taken:
                continue
            net = self.nets[name]
            points = list(dict.fromkeys(taken[name]))
            tree = {points[0]}
            left = points[1:]
            paths = []
            while left:
                path = self.search(net, sorted(tree), left)
                if path is None:
                    where = ", ".join(f"{LAYERS[z]} ({self.point(i, j).x}, {self.point(i, j).y})" for z, i, j in left)
                    raise RouteError(f"{name}: no free path to {len(left)} more pin(s), at {where}", name)
                for z, i, j in path:
                    self.owner[z, i, j] = net
                tree.update(path)
                left = [node for node in left if node not in tree]
                paths.append(path)
            self.found[name] = paths
            self.draw_paths(paths)
            if name in halo:
                self.keep_clear(net, paths)
        self.commit()

    def protect(self, node):
        """Keep a halo from walling in a pin: the nodes round its access stay open."""
        z, i, j = node
        for a, b in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
            self.open.add((z, a, b))
        for level in (z - 1, z + 1):
            if 0 <= level < len(LAYERS):
                self.open.add((level, i, j))

    def keep_clear(self, net, paths):
        for path in paths:
            for z, i, j in path:
                for a, b in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
                    if self.inside(a, b) and self.owner[z, a, b] == FREE and (z, a, b) not in self.open:
                        self.owner[z, a, b] = BLOCKED

    # Drawing

    def draw_paths(self, paths):
        half = self.rules.half
        for path in paths:
            for node in path:
                z, i, j = node
                centre = self.point(i, j)
                self.drawn[LAYERS[z]].insert(db.Box(centre.x - half, centre.y - half, centre.x + half, centre.y + half))
            for first, second in zip(path, path[1:]):
                (z1, i1, j1), (z2, i2, j2) = first, second
                a, b = self.point(i1, j1), self.point(i2, j2)
                if z1 == z2:
                    box = db.Box(min(a.x, b.x) - half, min(a.y, b.y) - half, max(a.x, b.x) + half, max(a.y, b.y) + half)
                    self.drawn[LAYERS[z1]].insert(box)
                else:
                    cut = self.rules.cut // 2
                    via = VIAS[METALS.index(LAYERS[min(z1, z2)])]
                    self.drawn[via].insert(db.Box(a.x - cut, a.y - cut, a.x + cut, a.y + cut))

    def commit(self):
        for name, region in self.drawn.items():
            if not region.is_empty():
                shapes = region.merged() if name in METALS else region
                draw.shapes(self.cell, f"{name}.drawing").insert(shapes)

    def label(self, name, text=None):
        """A label of the net on the metal of its first access node."""
        paths = self.found.get(name)
        if paths:
            z, i, j = paths[0][0]
        elif name in self.found and getattr(self, "taken", {}).get(name):
            # a net of one pin has no route, only the stub to its access node
            z, i, j = self.taken[name][0]
        else:
            raise RouteError(f"{name} has no route to label")
        draw.label(self.cell, LAYERS[z], text or name, self.point(i, j))


# ----------------------------------------------------------------------------
# Routing with retries
# ----------------------------------------------------------------------------

def route_all(cell, area, pins, order, halo=(), attempts=8):
    """Route the pins, and where a net finds no path, route it first and start again.

    Every attempt starts from the cell as placed, so a failed one draws nothing.
    """
    order = list(order)
    for _ in range(attempts):
        router = Router(cell, area)
        for pin in pins:
            router.add(pin)
        try:
            router.route(order, halo)
            return router
        except RouteError as error:
            if error.net is None or order[0] == error.net:
                raise
            order = [error.net] + [name for name in order if name != error.net]
    raise RouteError(f"no routing found in {attempts} attempts; last order {order}")
