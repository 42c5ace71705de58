# ============================================================================
# test_mim_bank.py -- MIM bank refusals, centroids and dummy ring
# ============================================================================

import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from indgrid import kit                                 # noqa: E402
from indgrid.cells.mim_bank import draw_bank, mim_bank  # noqa: E402

SWEEP = [
    dict(w=16.0,  l=16.0,  sections=(2,)),
    dict(w=16.0,  l=16.0,  sections=(2, 2),   dummies=2),
    dict(w=16.0,  l=16.0,  sections=(8, 8)),
    dict(w=16.0,  l=30.0,  sections=(6, 6)),
    dict(w=23.45, l=17.89, sections=(10,)),
    dict(w=20.0,  l=20.0,  sections=(2, 6)),
    dict(w=20.0,  l=20.0,  sections=(6, 2)),
    dict(w=16.0,  l=16.0,  sections=(16, 18)),
    dict(w=20.0,  l=20.0,  sections=(4, 4),   dummies=2),
]

CONDUCTORS = ["Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]


# ----------------------------------------------------------------------------
# Nets of the drawn bank
# ----------------------------------------------------------------------------

class Drawn:
    """Units of a bank and the labelled net of each unit's top and bottom plate, from the flattened cell."""

    def __init__(self, layout, cell):
        cell.flatten(True)
        self.layout, self.cell = layout, cell
        index = {name: layout.layer(*kit.layer(f"{name}.drawing")) for name in CONDUCTORS + ["MIM"]}
        self.bodies = list(db.Region(cell.begin_shapes_rec(index["MIM"])).each())
        extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        layers = {name: extractor.make_layer(index[name], name) for name in CONDUCTORS}
        texts = {name: extractor.make_text_layer(layout.layer(*kit.layer(f"{name}.text")), f"{name}.text")
                 for name in ("Metal5", "TopMetal1")}
        for layer in layers.values():
            extractor.connect(layer)
        for lower, via, upper in zip(CONDUCTORS[0::2], CONDUCTORS[1::2], CONDUCTORS[2::2]):
            extractor.connect(layers[lower], layers[via])
            extractor.connect(layers[via], layers[upper])
        for name, text in texts.items():
            extractor.connect(layers[name], text)
        extractor.extract_netlist()
        self.extractor, self.layers = extractor, layers

    def net(self, layer, point):
        found = self.extractor.probe_net(self.layers[layer], point)
        return found.name if found is not None else None

    def units(self):
        """Each MIM body's centre with the nets of its top plate and of its bottom plate."""
        return [(body.bbox().center(), self.net("TopMetal1", body.bbox().center()),
                 self.net("Metal5", body.bbox().center())) for body in self.bodies]


def build(**size):
    layout = kit.new_layout()
    return layout, mim_bank(layout, "bank", **size)


@pytest.fixture(scope="module", params=SWEEP, ids=lambda size: f"{size['w']}x{size['l']}-{size['sections']}")
def drawn(request):
    layout, cell = build(**request.param)
    return request.param, Drawn(layout, cell)


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def test_units_identical(drawn):
    size, bank = drawn
    boxes = {(body.bbox().width(), body.bbox().height()) for body in bank.bodies}
    assert boxes == {(kit.to_dbu(size["w"]), kit.to_dbu(size["l"]))}


def test_section_counts(drawn):
    size, bank = drawn
    nets = [top for _, top, _ in bank.units()]
    for index, count in enumerate(size["sections"]):
        assert nets.count(f"T{index + 1}") == count
    dummies = nets.count("BOT")
    assert dummies + sum(size["sections"]) == len(nets), sorted(set(map(str, nets)))


def test_bottom_plates_on_bot(drawn):
    _, bank = drawn
    assert {bottom for _, _, bottom in bank.units()} == {"BOT"}


def test_common_centroid(drawn):
    size, bank = drawn
    centres = {}
    for centre, top, _ in bank.units():
        centres.setdefault(top, []).append(centre)
    everything = [centre for centre, _, _ in bank.units()]
    middle = (Fraction(sum(point.x for point in everything), len(everything)),
              Fraction(sum(point.y for point in everything), len(everything)))
    for index in range(len(size["sections"])):
        points = centres[f"T{index + 1}"]
        centroid = (Fraction(sum(point.x for point in points), len(points)),
                    Fraction(sum(point.y for point in points), len(points)))
        assert abs(centroid[0] - middle[0]) <= 1 and abs(centroid[1] - middle[1]) <= 1, (index, centroid, middle)


def test_dummy_ring_complete(drawn):
    size, bank = drawn
    depth = size.get("dummies", 1)
    units = bank.units()
    xs = sorted({centre.x for centre, _, _ in units})
    ys = sorted({centre.y for centre, _, _ in units})
    assert len(xs) * len(ys) == len(units), "the units leave a hole in their grid"
    for centre, top, _ in units:
        column, row = xs.index(centre.x), ys.index(centre.y)
        edge = min(column, row, len(xs) - 1 - column, len(ys) - 1 - row) < depth
        assert (top == "BOT") is edge, (column, row, top)


def test_pins(drawn):
    size, bank = drawn
    layout = bank.layout
    labels = {}
    for name in ("TopMetal1", "Metal5"):
        for text in db.Texts(bank.cell.begin_shapes_rec(layout.layer(*kit.layer(f"{name}.text")))).each():
            labels.setdefault(text.string, []).append(name)
    wanted = {f"T{index + 1}": ["TopMetal1"] for index in range(len(size["sections"]))} | {"BOT": ["Metal5"]}
    assert labels == wanted


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

REFUSED = [
    ("w under least side",      dict(w=15.99, l=16.0),                      "unit w 15.99 um is under the least side 16 um"),
    ("l under least side",      dict(w=16.0, l=15.99),                      "unit l 15.99 um is under the least side 16 um"),
    ("unit over MIM area",      dict(w=75.0, l=75.01),                      "over the kit's MIM area"),
    ("unit off grid",           dict(w=16.005, l=16.0),                     "not a whole number of 10 nm"),
    ("unit not a number",       dict(w="16u", l=16.0),                      "must be a number of um"),
    ("unit a flag",             dict(w=16.0, l=True),                       "must be a number of um"),
    ("no sections",             dict(w=16.0, l=16.0, sections=()),          "1 to 2 sections, not 0"),
    ("three sections",          dict(w=16.0, l=16.0, sections=(2, 2, 2)),   "1 to 2 sections, not 3"),
    ("zero count",              dict(w=16.0, l=16.0, sections=(0,)),        "positive whole numbers, not 0"),
    ("negative count",          dict(w=16.0, l=16.0, sections=(4, -2)),     "positive whole numbers, not -2"),
    ("fractional count",        dict(w=16.0, l=16.0, sections=(2.0,)),      "positive whole numbers, not 2.0"),
    ("odd count",               dict(w=16.0, l=16.0, sections=(3,)),        "no common-centroid placement"),
    ("two odd counts",          dict(w=16.0, l=16.0, sections=(3, 5)),      "no common-centroid placement"),
    ("one odd count of two",    dict(w=16.0, l=16.0, sections=(4, 1)),      "no common-centroid placement"),
    ("sections not a sequence", dict(w=16.0, l=16.0, sections=4),           "must be a sequence"),
    ("no dummies",              dict(w=16.0, l=16.0, dummies=0),            "1 to 2 whole units deep, not 0"),
    ("negative dummies",        dict(w=16.0, l=16.0, dummies=-1),           "1 to 2 whole units deep, not -1"),
    ("fractional dummies",      dict(w=16.0, l=16.0, dummies=1.5),          "1 to 2 whole units deep, not 1.5"),
    ("ring too deep",           dict(w=16.0, l=16.0, dummies=3),            "1 to 2 whole units deep, not 3"),
    ("second section 6 more",   dict(w=16.0, l=16.0, sections=(2, 8)),      "differ by more than the 4 units"),
    ("first section 6 more",    dict(w=16.0, l=16.0, sections=(8, 2)),      "differ by more than the 4 units"),
    ("unequal in 4 rows",       dict(w=16.0, l=16.0, sections=(4, 8)),      "differ and take 4 matched rows"),
    ("unequal in 4 rows turned", dict(w=16.0, l=16.0, sections=(8, 4)),     "differ and take 4 matched rows"),
    ("over the chip's MIM",     dict(w=69.69, l=69.69, sections=(8, 8)),    "over the kit's 174800 um2 for a chip"),
]


@pytest.mark.parametrize("size, message", [case[1:] for case in REFUSED], ids=[case[0] for case in REFUSED])
def test_refused(size, message):
    with pytest.raises(ValueError, match=message.replace(".", r"\.")):
        build(**size)


ACCEPTED = [
    dict(w=16.0, l=16.0),
    dict(w=16.0, l=75.0),
    dict(w=75.0, l=75.0),
    dict(w=16.0, l=16.0, sections=(2, 6)),
    dict(w=16.0, l=16.0, sections=(6, 2)),
    dict(w=16.0, l=16.0, sections=(8, 8),  dummies=2),
    dict(w=16.0, l=16.0, sections=(6, 8)),
    dict(w=69.68, l=69.68, sections=(8, 8)),
]


@pytest.mark.parametrize("size", ACCEPTED)
def test_accepted_edges(size):
    layout, cell = build(**size)
    assert cell.bbox().width() > 0


# ----------------------------------------------------------------------------
# Drawing past the bounds
# ----------------------------------------------------------------------------

def test_drawn_past_bound():
    size = dict(w=16.0, l=16.0, sections=(4, 8))
    with pytest.raises(ValueError, match="differ and take 4 matched rows"):
        build(**size)
    layout = kit.new_layout()
    bank = Drawn(layout, draw_bank(layout, "bank", **size))
    nets = [top for _, top, _ in bank.units()]
    assert (nets.count("T1"), nets.count("T2"), nets.count("BOT")) == (4, 8, 18)
    assert {bottom for _, _, bottom in bank.units()} == {"BOT"}


DRAWING_REFUSED = [
    ("plate under two stubs",  dict(w=6.17, l=16.0),                     "under the 5.44 x 1.9 um its stubs need"),
    ("plate under one stub",   dict(w=16.0, l=2.38),                     "under the 5.44 x 1.9 um its stubs need"),
    ("under the kit's width",  dict(w=1.13, l=16.0),                     "under the kit's MIM width 1.14 um"),
    ("no dummies",             dict(w=16.0, l=16.0, dummies=0),          "1 or more whole units deep, not 0"),
    ("three sections",         dict(w=16.0, l=16.0, sections=(2, 2, 2)), "1 to 2 sections, not 3"),
    ("odd count",              dict(w=16.0, l=16.0, sections=(3,)),      "no common-centroid placement"),
    ("over the chip's MIM",    dict(w=69.69, l=69.69, sections=(8, 8)),  "over the kit's 174800 um2 for a chip"),
]


@pytest.mark.parametrize("size, message", [case[1:] for case in DRAWING_REFUSED],
                         ids=[case[0] for case in DRAWING_REFUSED])
def test_drawing_refused(size, message):
    with pytest.raises(ValueError, match=message.replace(".", r"\.")):
        draw_bank(kit.new_layout(), "bank", **size)


@pytest.mark.parametrize("size", [dict(w=6.18, l=16.0), dict(w=16.0, l=2.4), dict(w=16.0, l=16.0, dummies=3)])
def test_drawing_edges(size):
    layout = kit.new_layout()
    assert draw_bank(layout, "bank", **size).bbox().width() > 0
    with pytest.raises(ValueError, match="least side|1 to 2 whole units deep"):
        build(**size)
