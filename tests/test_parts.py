# ============================================================================
# test_parts.py -- block parts, their pins and the TIA core
# ============================================================================

import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from indgrid import draw, kit              # noqa: E402
from indgrid.blocks import parts, rgc_tia  # noqa: E402

METALS   = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
AREA_ROW = next(row["max"] for row in tomllib.loads((REPO / "signoff" / "tia.limits.toml").read_text())["spec"]
                if row["name"] == "area")
PORTS    = ["IN", "OUT", "VCC", "VSS"]


# ----------------------------------------------------------------------------
# Reading parts
# ----------------------------------------------------------------------------

def metal(cell, layer):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(f"{layer}.drawing")))).merged()


def terminals(part):
    return sorted(name for name, _, _ in part.pins)


def assert_pins_on_metal(part):
    for name, layer, box in part.pins:
        outside = db.Region(box) - metal(part.cell, layer)
        assert outside.is_empty(), f"{part.cell.name} pin {name} reaches {outside.area()} dbu2 off its {layer}"


def island(part, terminal):
    """The merged polygon of metal under a pin."""
    (layer, box), = part.pin(terminal)
    found = list(metal(part.cell, layer).interacting(db.Region(box)).each())
    assert len(found) == 1, f"{terminal} lies on {len(found)} pieces of {layer}"
    return layer, db.Region(found[0])


def apart(part, first, second):
    first_layer, first_island = island(part, first)
    second_layer, second_island = island(part, second)
    return first_layer != second_layer or first_island.interacting(second_island).is_empty()


# ----------------------------------------------------------------------------
# npn13G2
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("nx", [1, 2])
def test_npn_pins(nx):
    layout = kit.new_layout()
    part = parts.npn(layout, "q", nx)
    assert terminals(part) == ["B", "C", "E", "VSS"]
    assert [layer for _, layer, _ in part.pins] == ["Metal2", "Metal2", "Metal2", "Metal1"]
    assert_pins_on_metal(part)
    for first, second in (("C", "B"), ("C", "E"), ("B", "E")):
        assert apart(part, first, second), f"{first} and {second} share metal"


@pytest.mark.parametrize("nx, count", [(1, 1), (1, 8), (2, 2)])
def test_npn_row_buses(nx, count):
    layout = kit.new_layout()
    part = parts.npn_row(layout, "row", nx, count)
    assert terminals(part) == ["B", "C", "E", "VSS"]
    assert [layer for _, layer, _ in part.pins] == ["Metal3", "Metal3", "Metal2", "Metal1"]
    assert_pins_on_metal(part)
    for first, second in (("C", "B"), ("C", "E"), ("B", "E")):
        assert apart(part, first, second), f"{first} and {second} share metal"

    # Collector and base units tied to their buses through Via2
    cuts = metal(part.cell, "Via2")
    for signal in "CB":
        _, bus = island(part, signal)
        landings = metal(part.cell, "Metal2").interacting(cuts.interacting(bus))
        assert landings.count() == count, f"{signal} bus reaches {landings.count()} of {count} units"

    # Emitter pads joined by the Metal2 bus itself
    _, bus = island(part, "E")
    windows = metal(part.cell, "EmWind").interacting(bus)
    assert windows.count() == count * nx, f"E bus reaches {windows.count()} of {count * nx} emitters"


# ----------------------------------------------------------------------------
# sg13_hv_pmos
# ----------------------------------------------------------------------------

def test_pmos_fingers_strapped():
    layout = kit.new_layout()
    part = parts.pmos(layout, "m", 40.0, 1.0, 4)
    assert terminals(part) == ["D", "G", "S"]
    assert [layer for layer, _ in part.pin("S") + part.pin("D")] == ["Metal2", "Metal2"]
    assert [layer for layer, _ in part.pin("G")] == ["Metal1"]
    assert_pins_on_metal(part)
    assert apart(part, "S", "D")

    # Gate strap clear of every finger
    _, gate = island(part, "G")
    assert metal(part.cell, "Metal1").interacting(gate).count() == 1
    assert (metal(part.cell, "Metal1") - gate).count() == 4 + 1


def test_pmos_single_finger():
    layout = kit.new_layout()
    part = parts.pmos(layout, "m", 2.5, 0.7, 1)
    assert terminals(part) == ["D", "G", "S"]
    assert {layer for _, layer, _ in part.pins} == {"Metal1"}
    assert_pins_on_metal(part)
    for first, second in (("S", "D"), ("S", "G"), ("D", "G")):
        assert apart(part, first, second), f"{first} and {second} share metal"


@pytest.mark.parametrize("layer, message", [
    ("Metal1.drawing",  "m: 6 Metal1 fingers and 4 gates for ng 4"),
    ("GatPoly.drawing", "m: 5 Metal1 fingers and 5 gates for ng 4"),
])
def test_pmos_refuses_fingers_that_disagree_with_gates(monkeypatch, layer, message):
    kit_pcell = kit.pcell

    def with_stray_strip(layout, name, **parameters):
        device = kit_pcell(layout, name, **parameters)
        holder = layout.create_cell(f"{device.name}_stray")
        holder.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        far = device.bbox().right + draw.um(2.0)
        draw.box(holder, layer, far, 0, far + draw.um(0.3), draw.um(1.0))
        return holder

    monkeypatch.setattr(kit, "pcell", with_stray_strip)
    layout = kit.new_layout()
    with pytest.raises(kit.KitError, match=message):
        parts.pmos(layout, "m", 40.0, 1.0, 4)


def test_pmos_group_pins():
    layout = kit.new_layout()
    members = [parts.pmos(layout, "ma", 2.5, 0.7, 1), parts.pmos(layout, "mb", 20.0, 1.0, 2)]
    group = parts.pmos_group(layout, "group", members)
    assert terminals(group) == sorted(["VCC"] + [f"{member}.{terminal}" for member in ("ma", "mb")
                                                 for terminal in "SDG"])
    assert_pins_on_metal(group)


# ----------------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("size", [4.5, 30.0])
def test_cap_plates_on_apart_islands(size):
    layout = kit.new_layout()
    part = parts.cap(layout, "c", size, size)
    assert terminals(part) == ["BOT", "TOP"]
    assert {layer for _, layer, _ in part.pins} == {"Metal5"}
    assert_pins_on_metal(part)
    assert apart(part, "TOP", "BOT")


def test_bank_pins_on_metal():
    layout = kit.new_layout()
    part = parts.bank(layout, "cd", 16.0, 16.0, (2,))
    assert terminals(part) == ["BOT", "TOP"]
    assert apart(part, "TOP", "BOT")
    assert_pins_on_metal(part)


# ----------------------------------------------------------------------------
# Labelled primitives
# ----------------------------------------------------------------------------

def labelled_cell():
    layout = kit.new_layout()
    cell = layout.create_cell("prim")
    draw.box(cell, "Metal2.drawing", 0, 0, 3000, 400)
    draw.box(cell, "Metal2.drawing", 0, 400, 400, 3000)
    draw.box(cell, "Metal1.drawing", 5000, 0, 6000, 1000)
    draw.label(cell, "Metal2", "A", db.Point(200, 2000))
    draw.label(cell, "Metal1", "VSS", db.Point(5500, 500))

    # Hand the layout back too: a cell whose layout is collected is a dead handle.
    return layout, cell


def test_labelled_finds_the_slab_under_each_label():
    layout, cell = labelled_cell()
    pins = parts.labelled(cell, ["A", "VSS"])
    assert sorted((name, layer) for name, layer, _ in pins) == [("A", "Metal2"), ("VSS", "Metal1")]
    slabs = {name: box for name, _, box in pins}
    assert slabs["A"].contains(db.Point(200, 2000)) and slabs["A"].bottom >= 400
    assert slabs["VSS"] == db.Box(5000, 0, 6000, 1000)


@pytest.mark.parametrize("point", [db.Point(2000, 2000), db.Point(4000, 200)])
def test_labelled_refuses_a_label_off_metal(point):
    layout, cell = labelled_cell()
    draw.label(cell, "Metal2", "B", point)
    with pytest.raises(kit.KitError, match=r"prim: no metal under the labels \['B'\]"):
        parts.labelled(cell, ["A", "B"])


def test_labelled_refuses_a_missing_label():
    layout, cell = labelled_cell()
    with pytest.raises(kit.KitError, match=r"no metal under the labels \['C'\]"):
        parts.labelled(cell, ["A", "C"])


def test_clear_texts_keeps_metal1_only():
    layout, cell = labelled_cell()
    for layer in ("Metal3", "Metal5", "TopMetal1"):
        draw.shapes(cell, f"{layer}.text").insert(db.Text("X", db.Trans(db.Point(0, 0))))
    parts.clear_texts(cell)
    left = {name: cell.shapes(layout.layer(*kit.layer(name))).size()
            for name in ("Metal1.text", "Metal2.text", "Metal3.text", "Metal5.text", "TopMetal1.text")}
    assert left == {"Metal1.text": 1, "Metal2.text": 0, "Metal3.text": 0, "Metal5.text": 0, "TopMetal1.text": 0}


# ----------------------------------------------------------------------------
# RGC TIA core
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def core():
    layout = kit.new_layout()
    return layout, rgc_tia.rgc_tia(layout)


def labels_on_metal(cell):
    """Every text of the cell's own metal labels, and whether metal lies under it."""
    found = []
    for layer in METALS:
        under = metal(cell, layer)
        for shape in draw.shapes(cell, f"{layer}.text").each():
            point = shape.text.trans.disp
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            found.append((shape.text.string, layer, not under.interacting(probe).is_empty()))
    return found


def test_core_fits_the_area_row(core):
    box = core[1].dbbox()
    assert box.width() * box.height() <= AREA_ROW


def test_core_ports_labelled_on_metal(core):
    labels = labels_on_metal(core[1])
    for port in PORTS:
        placed = [(layer, on) for text, layer, on in labels if text == port]
        assert len(placed) == 1, f"port {port} labelled {len(placed)} times"
        assert placed[0][1], f"port {port} on {placed[0][0]} has no metal under it"


def test_core_routes_every_net(core):
    labels = labels_on_metal(core[1])
    assert sorted(text for text, _, on in labels if on) == sorted(rgc_tia.ORDER)
