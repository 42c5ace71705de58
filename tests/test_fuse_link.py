# ============================================================================
# test_fuse_link.py -- fuse link refusals, heads and pins
# ============================================================================

import sys
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from indgrid import kit                             # noqa: E402
from indgrid.cells import fuse_link as fuses        # noqa: E402
from indgrid.testcells import FUSES, build_fuse   # noqa: E402

SWEEP = [
    (0.5,  0.5,   0.05),
    (0.5,  2.0,   15.0),
    (0.51, 0.73,  7.3),
    (1.0,  3.0,   25.0),
    (10.0, 0.5,   1.0),
    (10.0, 0.5,   40.0),
    (0.5,  100.0, 0.11),
]


def build(w, l, current_ma):
    layout = kit.new_layout()
    return layout, fuses.fuse_link(layout, "fuse", w, l, current_ma)


def region(cell, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name))))


def head_boxes(cell, name, l):
    """Square cuts of one layer in head A and head B, apart from the PCell's contact bars."""
    length = kit.to_dbu(l)
    boxes = [polygon.bbox() for polygon in region(cell, name).each()]
    squares = [box for box in boxes if box.width() == box.height()]
    return ([box for box in squares if box.top <= 0],
            [box for box in squares if box.bottom >= length])


def pins(cell):
    layout = cell.layout()
    found = {}
    for shape in cell.shapes(layout.layer(*kit.layer("Metal2.text"))).each():
        found[shape.text.string] = db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)
    return found


# ----------------------------------------------------------------------------
# Ratings
# ----------------------------------------------------------------------------

LEF = """LAYER Metal1
  DCCURRENTDENSITY AVERAGE 1 ;
END Metal1
LAYER Via1
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via1
LAYER Metal2
  DCCURRENTDENSITY AVERAGE 2 ;
END Metal2
"""


def test_lef_ratings_read_each_layer(tmp_path):
    path = tmp_path / "tech.lef"
    path.write_text(LEF)
    assert fuses.lef_ratings(path) == {"via": 0.4, "metal2": 2.0}


def test_lef_ratings_fail_on_a_missing_file(tmp_path):
    with pytest.raises(kit.KitError, match="no technology LEF"):
        fuses.lef_ratings(tmp_path / "none.lef")


def test_lef_ratings_fail_on_a_missing_layer(tmp_path):
    path = tmp_path / "tech.lef"
    path.write_text(LEF.replace("LAYER Via1\n  DCCURRENTDENSITY AVERAGE 0.4 ;\n", "LAYER Via1\n"))
    with pytest.raises(kit.KitError, match="Via1"):
        fuses.lef_ratings(path)


def test_lef_ratings_fail_on_a_garbled_value(tmp_path):
    path = tmp_path / "tech.lef"
    path.write_text(LEF.replace("AVERAGE 2 ;", "AVERAGE two ;"))
    with pytest.raises(kit.KitError, match="cannot read"):
        fuses.lef_ratings(path)


def test_ratings_come_from_the_kit():
    rating = fuses.ratings()
    assert rating["contact"] == pytest.approx(0.11)
    assert rating["via"] > 0 and rating["metal2"] > 0


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("size", [
    dict(w=0.49,  l=2.0,     current_ma=1.0),
    dict(w=0.5,   l=0.49,    current_ma=1.0),
    dict(w=0.5,   l=1000.01, current_ma=1.0),
    dict(w=0.505, l=2.0,     current_ma=1.0),
    dict(w=0.5,   l=2.0025,  current_ma=1.0),
    dict(w=0.0,   l=2.0,     current_ma=1.0),
    dict(w=-0.5,  l=2.0,     current_ma=1.0),
    dict(w=0.5,   l=0.0,     current_ma=1.0),
    dict(w=0.5,   l=2.0,     current_ma=0.0),
    dict(w=0.5,   l=2.0,     current_ma=-1.0),
    dict(w=0.5,   l=2.0,     current_ma=float("nan")),
    dict(w=0.5,   l=2.0,     current_ma="15"),
    dict(w=True,  l=2.0,     current_ma=1.0),
])
def test_refuses_sizes_it_cannot_draw(size):
    with pytest.raises(ValueError):
        build(**size)


def test_refuses_a_current_just_past_the_head_limit():
    limit = fuses.HEAD_LIMIT * fuses.ratings()["metal2"]
    build(0.5, 2.0, limit)
    with pytest.raises(ValueError, match="limit"):
        build(0.5, 2.0, limit + 0.01)


def test_refuses_a_link_just_past_the_head_limit():
    widest = fuses.HEAD_LIMIT / fuses.WIDENING
    build(widest, 2.0, 1.0)
    with pytest.raises(ValueError, match="limit"):
        build(widest + 0.01, 2.0, 1.0)


# ----------------------------------------------------------------------------
# Heads
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("w, l, current_ma", SWEEP)
def test_head_cuts_carry_the_current(w, l, current_ma):
    layout, cell = build(w, l, current_ma)
    rating = fuses.ratings()
    for name, each in (("Cont.drawing", rating["contact"]), ("Via1.drawing", rating["via"])):
        for head in head_boxes(cell, name, l):
            assert len(head) * each >= current_ma - 1e-9, name


@pytest.mark.parametrize("w, l, current_ma", SWEEP)
def test_head_metal2_carries_the_current(w, l, current_ma):
    layout, cell = build(w, l, current_ma)
    plates = list(region(cell, "Metal2.drawing").merged().each())
    assert len(plates) == 2
    for plate in plates:
        assert plate.bbox().width() * kit.DBU * fuses.ratings()["metal2"] >= current_ma - 1e-9


@pytest.mark.parametrize("w, l, current_ma", SWEEP)
def test_heads_are_wider_than_the_link(w, l, current_ma):
    layout, cell = build(w, l, current_ma)
    length = kit.to_dbu(l)
    poly = region(cell, "GatPoly.drawing")
    link = kit.to_dbu(w)
    for window in (db.Box(-10**7, -10**7, 10**7, 0), db.Box(-10**7, length, 10**7, 10**7)):
        head = (poly & db.Region(window)).bbox()
        assert head.width() >= fuses.WIDENING * link
        assert head.width() > link


def test_rsil_body_keeps_the_drawn_size():
    layout, cell = build(0.5, 2.0, 15.0)
    body = region(cell, "RES.drawing").merged()
    assert body.count() == 1
    box = body.bbox()
    assert (box.width(), box.height()) == (kit.to_dbu(0.5), kit.to_dbu(2.0))


# ----------------------------------------------------------------------------
# Pins and test cell
# ----------------------------------------------------------------------------

def test_both_pins_on_their_own_plate():
    layout, cell = build(0.5, 2.0, 15.0)
    found = pins(cell)
    assert sorted(found) == ["A", "B"]
    plates = list(region(cell, "Metal2.drawing").merged().each())
    for point in found.values():
        assert sum(plate.inside(point) for plate in plates) == 1
    assert found["A"].y < 0 < kit.to_dbu(2.0) < found["B"].y


def test_test_cell_builds_with_its_pins():
    layout = kit.new_layout()
    cell = build_fuse(layout, "fuse_link")
    assert cell.name == "fuse_link"
    assert sorted(pins(cell)) == ["A", "B"]
    assert set(FUSES) == {"fuse_link"}
