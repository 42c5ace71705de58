# ============================================================================
# test_rppd_array.py -- rppd array refusals, order and dummies
# ============================================================================

import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from indgrid import kit                              # noqa: E402
from indgrid.cells import rppd_array as arrays       # noqa: E402
from indgrid.testcells import RARRAYS     # noqa: E402

WIDTH      = 0.5
LENGTH     = 1.0
RATIOS     = [(1, 1), (1, 2), (1, 1, 1, 1), (1, 3)]
CONDUCTORS = [("Metal1", "Via1"), ("Metal2", "Via2"), ("Metal3", None)]


def build(w=WIDTH, l=LENGTH, segments=2, ratio=(1, 1), dummies=1):
    layout = kit.new_layout()
    return layout, arrays.rppd_array(layout, "array", w=w, l=l, segments=segments, ratio=ratio, dummies=dummies)


# ----------------------------------------------------------------------------
# Layout reading
# ----------------------------------------------------------------------------

class Reading:
    """Segments of a drawn array and the nets of their heads, from the layout alone."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        layers = {}
        for metal, via in CONDUCTORS:
            layers[metal] = self.l2n.make_layer(layout.layer(*kit.layer(f"{metal}.drawing")), metal)
            texts = self.l2n.make_text_layer(layout.layer(*kit.layer(f"{metal}.text")), f"{metal}.text")
            self.l2n.connect(layers[metal])
            self.l2n.connect(layers[metal], texts)
            if via:
                layers[via] = self.l2n.make_layer(layout.layer(*kit.layer(f"{via}.drawing")), via)
                self.l2n.connect(layers[via])
        for (lower, via), (upper, _) in zip(CONDUCTORS, CONDUCTORS[1:]):
            self.l2n.connect(layers[lower], layers[via])
            self.l2n.connect(layers[via], layers[upper])
        self.l2n.extract_netlist()

        self.segments = []
        for instance in cell.each_inst():
            child = instance.cell
            if not child.is_pcell_variant() or child.pcell_declaration().name() != "rppd":
                continue
            parts = arrays.segment_parts(child)
            trans = instance.trans
            nets = [self.probe("Metal1", trans * parts[side].center()) for side in ("bottom", "top")]
            self.segments.append({"x": (trans * parts["body"].center()).x, "cell": child.cell_index(),
                                  "parameters": child.pcell_parameters_by_name(), "nets": nets})
        self.segments.sort(key=lambda segment: segment["x"])

    def labelled(self, metal, text):
        for shape in self.cell.shapes(self.layout.layer(*kit.layer(f"{metal}.text"))).each():
            if shape.text.string == text:
                return self.probe(metal, shape.text.trans.disp)
        raise AssertionError(f"no {metal}.text {text}")

    def probe(self, metal, point):
        layer = self.l2n.layer_by_name(metal)
        found = self.l2n.probe_net(layer, db.DPoint(point.x * kit.DBU, point.y * kit.DBU))
        assert found is not None, f"no {metal} net at {point}"
        return found.cluster_id

    def resistor(self, number):
        """Indices of the segments in series from R{number}A to R{number}B."""
        start, end = self.labelled("Metal2", f"R{number}A"), self.labelled("Metal2", f"R{number}B")
        walked, net = [], start
        while net != end or not walked:
            touching = [index for index, segment in enumerate(self.segments)
                        if net in segment["nets"] and index not in walked]
            assert len(touching) == 1, f"R{number} branches or stops at {len(touching)} segments"
            index = touching[0]
            walked.append(index)
            near, far = self.segments[index]["nets"]
            net = far if near == net else near
            assert len(walked) <= len(self.segments), f"R{number} loops"
        return walked


# ----------------------------------------------------------------------------
# Refused sizes
# ----------------------------------------------------------------------------

def test_kit_minimum_is_read():
    least_w, least_l = arrays.least_size()
    layout = kit.new_layout()
    parameters = {parameter.name: parameter.default
                  for parameter in kit.pcell(layout, "rppd").pcell_declaration().get_parameters()}
    assert f"{least_w:.2f}u" == parameters["Wmin"]
    assert f"{least_l:.2f}u" == parameters["Lmin"]


@pytest.mark.parametrize("size, message", [
    (dict(w="below"),              "below the kit's least rppd w"),
    (dict(l="below"),              "below the kit's least rppd l"),
    (dict(w=0.5025),               "not on the kit's 5 nm grid"),
    (dict(l=1.0001),               "not on the kit's 5 nm grid"),
    (dict(w="1u"),                 "w must be a length"),
    (dict(l=True),                 "l must be a length"),
    (dict(segments=0),             "segments must be"),
    (dict(segments=-2),            "segments must be"),
    (dict(segments=1.5),           "segments must be"),
    (dict(segments=True),          "segments must be"),
    (dict(ratio=[1, 1]),           "ratio must be a tuple"),
    (dict(ratio=()),               "ratio must be a tuple"),
    (dict(ratio=(1, 0)),           "ratio must be a tuple"),
    (dict(ratio=(1, -1)),          "ratio must be a tuple"),
    (dict(ratio=(1, 1.5)),         "ratio must be a tuple"),
    (dict(ratio=(1, True)),        "ratio must be a tuple"),
    (dict(dummies=0),              "dummies must be"),
    (dict(dummies=1.0),            "dummies must be"),
    (dict(segments=1, ratio=(1, 1)),    "resistors 1, 2 have odd segment counts"),
    (dict(segments=1, ratio=(1, 3)),    "resistors 1, 2 have odd segment counts"),
    (dict(segments=3, ratio=(1, 1, 2)), "resistors 1, 2 have odd segment counts"),
])
def test_refuses(size, message):
    least_w, least_l = arrays.least_size()
    below = {"w": least_w - 0.005, "l": least_l - 0.005}
    size = {key: below[key] if value == "below" else value for key, value in size.items()}
    with pytest.raises(ValueError, match=message):
        build(**size)


def test_accepts_least_size():
    least_w, least_l = arrays.least_size()
    assert len(Reading(*build(w=least_w, l=least_l, segments=1, ratio=(1, 2))).segments) == 3 + 2


# ----------------------------------------------------------------------------
# Order and dummies at every size of a sweep
# ----------------------------------------------------------------------------

def sweep():
    sizes = []
    for ratio in RATIOS:
        for segments in range(1, 5):
            for dummies in (1, 2):
                odd = sum(segments * part % 2 for part in ratio)
                sizes.append(pytest.param(segments, ratio, dummies, odd > 1,
                                          id=f"s{segments}-r{''.join(map(str, ratio))}-d{dummies}"))
    return sizes


@pytest.mark.parametrize("segments, ratio, dummies, refused", sweep())
def test_sweep(segments, ratio, dummies, refused):
    if refused:
        with pytest.raises(ValueError, match="odd segment counts"):
            build(segments=segments, ratio=ratio, dummies=dummies)
        return
    reading = Reading(*build(segments=segments, ratio=ratio, dummies=dummies))
    segments_drawn = reading.segments

    # One row at one pitch
    steps = {second["x"] - first["x"] for first, second in zip(segments_drawn, segments_drawn[1:])}
    assert len(steps) == 1, f"pitches {sorted(steps)}"

    # Each resistor holds its share, and all share one centroid
    owners = {}
    centroids = []
    for number, part in enumerate(ratio, 1):
        walked = reading.resistor(number)
        assert len(walked) == segments * part, f"R{number} has {len(walked)} segments"
        for index in walked:
            assert index not in owners, f"segment {index} is in R{owners[index]} and R{number}"
            owners[index] = number
        centroids.append(Fraction(sum(segments_drawn[index]["x"] for index in walked), len(walked)))
    assert all(abs(centroid - centroids[0]) <= 1 for centroid in centroids), f"centroids {centroids}"

    # Dummies: the rest, at each end, tied to the ring, identical to the matched segments
    ground = reading.labelled("Metal1", "VSS")
    rest = [index for index in range(len(segments_drawn)) if index not in owners]
    ends = list(range(dummies)) + list(range(len(segments_drawn) - dummies, len(segments_drawn)))
    assert rest == ends
    for index in rest:
        assert segments_drawn[index]["nets"] == [ground, ground], f"dummy {index} is not tied to VSS"
    matched = segments_drawn[dummies]
    for segment in segments_drawn:
        assert segment["cell"] == matched["cell"]
        assert segment["parameters"] == matched["parameters"]


@pytest.mark.parametrize("segments, dummies", [(1, 1), (2, 2)])
def test_lone_resistor(segments, dummies):
    layout, cell = build(segments=segments, ratio=(1,), dummies=dummies)
    reading = Reading(layout, cell)
    pins = sorted(shape.text.string for shape in cell.shapes(layout.layer(*kit.layer("Metal2.text"))).each())
    assert pins == ["R1A", "R1B"]

    # Its segments in series, dummies at both ends tied to the ring
    walked = reading.resistor(1)
    assert sorted(walked) == list(range(dummies, dummies + segments))
    ground = reading.labelled("Metal1", "VSS")
    ends = list(range(dummies)) + list(range(dummies + segments, 2 * dummies + segments))
    assert len(reading.segments) == 2 * dummies + segments
    for index in ends:
        assert reading.segments[index]["nets"] == [ground, ground], f"dummy {index} is not tied to VSS"


def test_order_is_palindrome():
    for counts in ([2, 2], [2, 4], [2, 2, 2, 2], [3, 6, 6], [4, 12], [1, 2]):
        sequence = arrays.order(counts, 1)
        assert sequence == sequence[::-1]
        assert [sequence.count(number) for number in range(1, len(counts) + 1)] == counts


def test_blocks_stay_apart():
    """Merged SalBlock would hand a segment its neighbour's length in Magic's extraction."""
    layout, cell = build(segments=2, ratio=(1, 2))
    blocks = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("SalBlock.drawing")))).merged()
    assert blocks.count() == len(Reading(layout, cell).segments)


# ----------------------------------------------------------------------------
# Test cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(RARRAYS))
def test_cell_pins(name):
    size = RARRAYS[name]
    layout = kit.new_layout()
    reading = Reading(layout, arrays.rppd_array(layout, name, **size))
    for number in range(1, len(size["ratio"]) + 1):
        assert len(reading.resistor(number)) == size["segments"] * size["ratio"][number - 1]
    assert reading.labelled("Metal1", "VSS") is not None


@pytest.mark.parametrize("name", sorted(RARRAYS))
def test_short_segment_on_grid(name):
    """The fault's segment, 0.5 % short, lies on the kit's grid."""
    grid = kit.rule("grid")
    short = RARRAYS[name]["l"] * 0.005
    assert abs(short / grid - round(short / grid)) < 1e-9
