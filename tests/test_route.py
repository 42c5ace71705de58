# ============================================================================
# test_route.py -- grid maze router joins, spacing and refusals
# ============================================================================

import sys
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from indgrid import draw, kit                                # noqa: E402
from indgrid.route import Pin, RouteError, Router, Rules     # noqa: E402

STACK   = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]
ROUTING = ["Metal2", "Metal3", "Metal4", "Metal5"]
AREA    = db.Box(-3000, -4000, 12000, 9000)

LEFT_LOW   = db.Box(0, 0, 1000, 1000)
RIGHT_LOW  = db.Box(8000, 0, 9000, 1000)
LEFT_HIGH  = db.Box(0, 5000, 1000, 6000)
RIGHT_HIGH = db.Box(8000, 5000, 9000, 6000)
WALL       = db.Box(4000, -1500, 5000, 2500)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

class Case:
    """A top cell of Metal1 pins and obstacle boxes, and its router."""

    def __init__(self, pins, obstacles=(), area=AREA, keepout=None):
        self.layout = kit.new_layout()
        self.top = self.layout.create_cell("TOP")
        self.pins = pins
        for _, box in pins:
            draw.rect(self.top, "Metal1.drawing", box)
        for layer, box in obstacles:
            draw.rect(self.top, f"{layer}.drawing", box)
        self.router = Router(self.top, area, keepout)
        for net, box in pins:
            self.router.add(Pin(net, "Metal1", box))

    def route(self, order=None):
        self.router.route(order)
        return self

    def region(self, name):
        # Merged, so that the region is a copy and outlives the layout.
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*kit.layer(f"{name}.drawing")))).merged()

    def picture(self):
        return {name: self.region(name) for name in STACK}

    def cluster(self, seed):
        """Every shape on Metal1 to Metal5 joined through vias to the Metal1 at seed."""
        every = self.picture()
        found = {name: db.Region() for name in STACK}
        found["Metal1"] = every["Metal1"].interacting(db.Region(seed))
        count = -1
        while count != sum(region.count() for region in found.values()):
            count = sum(region.count() for region in found.values())
            for index, name in enumerate(STACK):
                near = found[name].dup()
                for other in STACK[max(0, index - 1):index + 2]:
                    near += found[other]
                found[name] = every[name].interacting(near)
        return found

    def net(self, name):
        boxes = [box for net, box in self.pins if net == name]
        return self.cluster(boxes[0])


def joins(cluster, box):
    return not cluster["Metal1"].interacting(db.Region(box)).is_empty()


def texts(case, metal):
    return [shape.text for shape in case.top.shapes(case.layout.layer(*kit.layer(f"{metal}.text"))).each()]


def same(first, second):
    return [name for name in STACK if not (first[name] ^ second[name]).is_empty()]


def ring(outer, inner):
    return [polygon.bbox() for polygon in (db.Region(outer) - db.Region(inner)).decompose_trapezoids(0)]


# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

def test_pin_on_a_layer_no_via_reaches():
    with pytest.raises(RouteError, match="pin of A on TopMetal1"):
        Pin("A", "TopMetal1", LEFT_LOW)


@pytest.mark.parametrize("width, height", [(290, 210), (210, 290)])
def test_least_pin_takes_a_via(width, height):
    small = db.Box(0, 0, width, height)
    case = Case([("A", small), ("A", RIGHT_LOW)]).route()
    assert joins(case.cluster(small), RIGHT_LOW)


@pytest.mark.parametrize("width, height", [(280, 210), (290, 200), (200, 280), (150, 150)])
def test_pin_too_small_for_a_via(width, height):
    case = Case([("A", db.Box(0, 0, width, height)), ("A", RIGHT_LOW)])
    with pytest.raises(RouteError, match="^A: no via fits on the pin Metal1"):
        case.route()


# ----------------------------------------------------------------------------
# Joins
# ----------------------------------------------------------------------------

def test_two_pins_are_joined():
    case = Case([("A", LEFT_LOW), ("A", RIGHT_HIGH)]).route()
    cluster = case.net("A")
    assert joins(cluster, RIGHT_HIGH)
    assert not cluster["Via1"].is_empty() and not cluster["Metal2"].is_empty()

    # No stray wire or via
    every = case.picture()
    for name in STACK:
        assert (every[name] - cluster[name]).is_empty(), f"{name} drawn apart from the net"


def test_three_pins_are_joined():
    case = Case([("A", LEFT_LOW), ("A", RIGHT_HIGH), ("A", RIGHT_LOW)]).route()
    cluster = case.net("A")
    assert joins(cluster, RIGHT_HIGH) and joins(cluster, RIGHT_LOW)


@pytest.mark.parametrize("pins", [
    [("A", LEFT_LOW), ("A", RIGHT_HIGH), ("B", LEFT_HIGH), ("B", RIGHT_LOW)],
    [("A", LEFT_LOW), ("A", RIGHT_HIGH), ("B", db.Box(1300, 0, 2300, 1000)), ("B", db.Box(6700, 5000, 7700, 6000))],
], ids=["crossing", "close"])
def test_two_nets_stay_apart(pins):
    case = Case(pins).route()
    first, second = case.net("A"), case.net("B")
    for net, box in pins:
        assert joins(first if net == "A" else second, box)
        assert not joins(second if net == "A" else first, box)
    space = Rules().space
    for name in STACK:
        assert not first[name].interacting(second[name]).count(), f"A and B touch on {name}"
    for name in ROUTING:
        assert first[name].separation_check(second[name], space).is_empty(), f"A and B closer than {space} on {name}"


@pytest.mark.parametrize("halo", [(), ("A",)], ids=["plain", "halo"])
def test_halo_keeps_other_nets_a_grid_step_away(halo):
    pins = [("A", LEFT_LOW), ("A", RIGHT_LOW),
            ("B", db.Box(-2000, 700, -1000, 1700)), ("B", db.Box(10000, 700, 11000, 1700))]
    case = Case(pins)
    case.router.route(["A", "B"], halo)
    first, second = case.net("A"), case.net("B")
    assert joins(first, RIGHT_LOW) and joins(second, pins[3][1])
    rules = Rules()
    least = 2 * rules.pitch - rules.width if halo else rules.space
    for name in ROUTING:
        assert first[name].separation_check(second[name], least).is_empty(), f"B within {least} of A on {name}"
    if not halo:
        assert not first["Metal3"].separation_check(second["Metal3"], rules.pitch).is_empty(), "case has no near wires"


def test_route_leaves_no_notch_in_its_own_metal():
    case = Case([("A", db.Box(4320, 2825, 4920, 3425)), ("A", db.Box(4155, 4730, 4455, 5030))]).route()
    space = Rules().space
    for name in ROUTING:
        assert case.region(name).space_check(space).is_empty(), f"notch under {space} on {name}"


# ----------------------------------------------------------------------------
# Obstacles
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("layers", [ROUTING[:3], ROUTING], ids=["metal2-4", "metal2-5"])
def test_route_goes_round_an_obstacle(layers):
    case = Case([("A", LEFT_LOW), ("A", RIGHT_LOW)], [(layer, WALL) for layer in layers]).route()
    cluster = case.net("A")
    assert joins(cluster, RIGHT_LOW)
    wall = db.Region(WALL)
    space = Rules().space
    for name in layers:
        assert cluster[name].interacting(wall).is_empty(), f"route touches the obstacle on {name}"
        assert cluster[name].separation_check(wall, space).is_empty(), f"route closer than {space} on {name}"


def test_route_keeps_out_of_a_keepout():
    keepout = {layer: db.Region(WALL) for layer in ROUTING}
    case = Case([("A", LEFT_LOW), ("A", RIGHT_LOW)], keepout=keepout).route()
    cluster = case.net("A")
    assert joins(cluster, RIGHT_LOW)
    for name in ROUTING:
        assert cluster[name].separation_check(db.Region(WALL), Rules().space).is_empty(), name


def test_walled_pin_raises():
    walls = [(layer, box) for layer in ROUTING for box in ring(db.Box(-2000, -2000, 3000, 3000),
                                                               db.Box(-1000, -1000, 2000, 2000))]
    case = Case([("A", LEFT_LOW), ("A", RIGHT_LOW)], walls, area=db.Box(-3000, -3000, 12000, 4000))
    with pytest.raises(RouteError, match="^A: no free path to 1 more pin"):
        case.route()


def test_covered_pin_raises():
    case = Case([("A", LEFT_LOW), ("A", RIGHT_LOW)], [("Metal2", LEFT_LOW.enlarged(500, 500))])
    with pytest.raises(RouteError, match="^A: "):
        case.route()


# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", [None, "VOUT"])
def test_label_on_the_net_metal(text):
    case = Case([("A", LEFT_LOW), ("A", RIGHT_HIGH), ("B", LEFT_HIGH), ("B", RIGHT_LOW)]).route()
    case.router.label("B", text)
    cluster = case.net("B")
    placed = [(name, found) for name in ROUTING for found in texts(case, name)]
    assert len(placed) == 1
    name, found = placed[0]
    assert found.string == (text or "B")
    point = found.trans.disp
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    assert not cluster[name].interacting(probe).is_empty(), f"label {found.string} off the net's {name}"


def test_label_of_a_net_of_one_pin():
    case = Case([("A", LEFT_LOW), ("A", RIGHT_LOW), ("C", RIGHT_HIGH)]).route()
    case.router.label("C")
    placed = [(name, found) for name in ROUTING for found in texts(case, name) if found.string == "C"]
    assert len(placed) == 1
    name, found = placed[0]
    point = found.trans.disp
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    assert not case.net("C")[name].interacting(probe).is_empty(), f"label C off the net's {name}"


def test_label_of_a_net_without_route():
    case = Case([("A", LEFT_LOW), ("A", RIGHT_LOW)]).route()
    with pytest.raises(RouteError, match="B has no route"):
        case.router.label("B")


# ----------------------------------------------------------------------------
# Same input, same routes
# ----------------------------------------------------------------------------

CROSSING = [("A", LEFT_LOW), ("A", RIGHT_HIGH), ("B", LEFT_HIGH), ("B", RIGHT_LOW)]


def test_same_input_routes_the_same():
    assert same(Case(CROSSING).route().picture(), Case(CROSSING).route().picture()) == []


def test_nets_added_in_either_order_route_the_same():
    ahead = Case(CROSSING).route(["A", "B"]).picture()
    behind = Case(CROSSING[2:] + CROSSING[:2]).route(["A", "B"]).picture()
    assert same(ahead, behind) == []


@pytest.mark.xfail(strict=True, reason="listed miss: each net's tree grows from its first added pin and ties "
                                       "in the search go by that start, so the same pins listed in another "
                                       "order draw other wires")
def test_pins_in_either_order_route_the_same():
    forward = Case(CROSSING).route(["A", "B"]).picture()
    backward = Case(CROSSING[::-1]).route(["A", "B"]).picture()
    assert same(forward, backward) == []
