# ============================================================================
# test_hbt_pair.py -- pair sizes, refusals and symmetry
# ============================================================================

import sys
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from indgrid import draw, kit                   # noqa: E402
from indgrid.cells import hbt_pair as pairs     # noqa: E402

BRIDGES = [("Metal4.drawing", "Metal2.drawing"), ("Via3.drawing", "Via2.drawing")]


def kit_range():
    layout = kit.new_layout()
    return pairs.nx_range(kit.pcell(layout, "npn13G2", Nx=1))


def device_width(nx):
    layout = kit.new_layout()
    return kit.pcell(layout, "npn13G2", Nx=nx).bbox().width()


def build(**size):
    layout = kit.new_layout()
    return layout, pairs.hbt_pair(layout, "pair", **size)


def region(cell, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()


def pins(cell):
    layout = cell.layout()
    found = {}
    for shape in cell.shapes(layout.layer(*kit.layer("Metal3.text"))).each():
        found[shape.text.string] = db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)
    return found


def drawn_layers(cell):
    layout = cell.layout()
    names = {value: key for key, value in kit.layers().items()}
    used = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = names.get((info.layer, info.datatype))
        if name and name.endswith(".drawing") and not region(cell, name).is_empty():
            used.add(name)
    return sorted(used)


# ----------------------------------------------------------------------------
# Refused sizes
# ----------------------------------------------------------------------------

def test_kit_range_is_read():
    least, greatest = kit_range()
    assert least >= 1 and greatest > least


@pytest.mark.parametrize("nx", ["below", "above", 2.5, True, "3"])
def test_refuses_emitter_count(nx):
    least, greatest = kit_range()
    value = {"below": least - 1, "above": greatest + 1}.get(nx, nx)
    with pytest.raises(ValueError, match=f"from {least} to {greatest}"):
        build(nx=value)


@pytest.mark.parametrize("units", [1, 3, 8])
def test_refuses_unit_count(units):
    with pytest.raises(ValueError, match="units per half"):
        build(units=units)


def test_refuses_pitch_just_short_of_spacing():
    width = device_width(1)
    spacing = draw.um(kit.rule("pSD_b"))
    for gap in (-10, 10, spacing - 10):
        with pytest.raises(ValueError, match="pitch"):
            build(nx=1, pitch=(width + gap) * kit.DBU)


def test_accepts_abutted_and_spaced_pitch():
    width = device_width(1)
    spacing = draw.um(kit.rule("pSD_b"))
    for gap in (0, spacing):
        layout, cell = build(nx=1, pitch=(width + gap) * kit.DBU)
        assert cell.bbox().width() > 2 * width


# ----------------------------------------------------------------------------
# Symmetry at every accepted size
# ----------------------------------------------------------------------------

def sizes():
    least, greatest = kit_range()
    return [(nx, units) for units in pairs.UNITS for nx in range(least, greatest + 1)]


@pytest.mark.parametrize("nx,units", sizes())
def test_halves_are_images(nx, units):
    """A four-unit pair maps onto itself turned, a quad onto its mirror."""
    layout, cell = build(nx=nx, units=units)
    width = device_width(nx)
    if units == 4:
        plan_xs = [column * width for column in range(4)]
        image = db.Trans(2, False, plan_xs[0] + plan_xs[-1], 2 * kit.pcell(layout, "npn13G2", Nx=nx).bbox().bottom)
        bridges = []
    else:
        image = db.Trans(db.Trans.M90, width, 0)
        bridges = BRIDGES

    # Every layer maps onto itself, but where a quad's halves cross
    paired = {name for pair in bridges for name in pair}
    for name in drawn_layers(cell):
        if name not in paired:
            mapped = region(cell, name).transformed(image)
            assert (mapped ^ region(cell, name)).is_empty(), f"{name} is not symmetric"
    for upper, lower in bridges:
        above, below = region(cell, upper), region(cell, lower)
        crossing = above - above.transformed(image)
        assert not crossing.is_empty(), f"no {upper} crossing"
        assert ((below.transformed(image) - below) ^ crossing).is_empty(), f"{lower} is not the image of {upper}"

    found = pins(cell)
    for signal in pairs.SIGNALS:
        assert image * found[f"{signal}_A"] == found[f"{signal}_B"], f"pins of {signal} are not images"
