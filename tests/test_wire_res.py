# ============================================================================
# test_wire_res.py -- wire resistance at the TIA's npn13G2 terminals
# ============================================================================

import random
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from indgrid import extract, kit, wire_res   # noqa: E402
from indgrid.blocks import rgc_tia          # noqa: E402
from layouts import Sketch                  # noqa: E402

CASES = REPO / "tests" / "cases" / "tia_wire_res"
HALF  = 145      # half a Metal3 track (dbu)
CUT   = 95       # half a Via2 cut (dbu)


# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def core(tmp_path_factory):
    layout = kit.new_layout()
    rgc_tia.rgc_tia(layout)
    path = tmp_path_factory.mktemp("core") / "rgc_tia.gds"
    layout.write(str(path))
    return wire_res.Block(path, rgc_tia.PORTS)


def via2(sketch, x, y=0):
    sketch.box("Via2", x - CUT, y - CUT, x + CUT, y + CUT)


def pair_on_track(path, label=True):
    """Two units 30 um apart, their emitter pads on one Metal3 track labelled 10 um from the left pad."""
    sketch = Sketch()
    for number, x in enumerate((0, 30000)):
        own = sketch.unit(x)
        via2(sketch, x)
        for signal in ("C", "B"):
            centre = own[signal].center()
            sketch.label("Metal1", f"{signal}{number}", centre.x, centre.y)
    sketch.box("Metal3", -HALF, -HALF, 30000 + HALF, HALF)
    if label:
        sketch.label("Metal3", "E", 10000, 0)
    return sketch.write(path / "pair.gds")


def boxes(block, name, layer):
    _, _, net = block.pin(name)
    return sorted(str(polygon.bbox()) for polygon in block.l2n.shapes_of_net(net, block.regions[layer], True).merged().each())


# ----------------------------------------------------------------------------
# One TIA net by hand
# ----------------------------------------------------------------------------

# ENB runs from the Metal2 emitter pad of QNB to the head of its rppd, as drawn:
#   Via2 onto the pad                                         9.000
#   Metal3 stub, y -72.46 to -72.80 um, 0.34 / 0.40 x 0.088    0.075
#   Via3                                                      9.000
#   Metal4, y -72.80 to -75.60 um, 2.80 / 0.40 x 0.088         0.616
#   Via3                                                      9.000
#   Metal3, x 16.80 to 27.61 um, 10.81 / 0.40 x 0.088          2.378
#   Via2                                                      9.000
#   Metal2 stub, y -75.60 to -75.13 um, 0.47 / 0.29 x 0.088    0.143
#   Via1 onto the head's Metal1, over its contacts            9.000
#   emitter to rppd head                                     48.212 ohm
ENB_ROUTE = {
    "Metal3": ["(16600,-73000;17000,-72260)", "(16600,-75800;27810,-75400)"],
    "Metal4": ["(16600,-75800;17000,-72600)"],
    "Via2":   ["(16705,-72555;16895,-72365)", "(27515,-75695;27705,-75505)"],
    "Via3":   ["(16705,-72895;16895,-72705)", "(16705,-75695;16895,-75505)"],
}
ENB_OHM = 5 * 9.0 + 0.088 * (0.34 / 0.40 + 2.80 / 0.40 + 10.81 / 0.40 + 0.47 / 0.29)


def test_enb_by_hand(core):
    for layer, drawn in ENB_ROUTE.items():
        assert boxes(core, "ENB", layer) == drawn, f"ENB is no longer drawn as the hand calculation takes it, {layer}"
    found = core.net_wires("ENB")
    assert found.source == "1 rppd head"
    assert [(port.signal, port.device.nets) for port in found.ports] == [("E", ("NB", "NB", "ENB"))]
    assert found.drive[0] == pytest.approx(ENB_OHM, rel=0.05)
    assert found.mesh == ((None, 0, pytest.approx(found.drive[0])),)


def test_every_npn_net_measured(core):
    nets = core.npn_nets()
    assert "D" not in nets and "VCC" not in nets
    assert {"IN", "OUT", "VSS", "X", "GN", "B3", "C3"} <= set(nets)
    merged = core.device(("C3", "B3", "VSS"))
    assert (merged.nx, len(merged.units)) == (9, 9)


def test_net_without_npn(core):
    with pytest.raises(extract.ExtractError, match="net D reaches no npn13G2 terminal"):
        core.net_wires("D")


def test_body_ties_and_dummies_left_out(core):
    # VSS holds every ptap ring and the dummy rppd and cmim; none of them is a connection.
    found = core.net_wires("VSS")
    assert "ptap" not in found.source and found.source.startswith("the pin")


# ----------------------------------------------------------------------------
# Small layouts
# ----------------------------------------------------------------------------

def test_pair_mesh(tmp_path):
    # Nominal rules, label 10 um from the left via and 20 um from the right one:
    #   left   9 + 0.088 x 10.0 / 0.29 = 12.034 ohm
    #   right  9 + 0.088 x 20.0 / 0.29 = 15.069 ohm
    # The label is the node and lies between the pads, so each pad's drive
    # resistance is its own side and the mesh holds nothing across.
    left, right = 9 + 0.088 * 10.0 / 0.29, 9 + 0.088 * 20.0 / 0.29
    found = wire_res.Block(pair_on_track(tmp_path)).net_wires("E")
    assert found.source == "the label alone"
    each = {port.device.nets[0]: ohms for port, ohms in zip(found.ports, found.drive)}
    assert each["C0"] == pytest.approx(left, rel=0.01)
    assert each["C1"] == pytest.approx(right, rel=0.01)
    mesh = {(a, None if b is None else found.ports[b].device.nets[0]): ohms for a, b, ohms in found.mesh}
    assert mesh[(None, "C0")] == pytest.approx(left, rel=0.01)
    assert mesh[(None, "C1")] == pytest.approx(right, rel=0.01)
    assert len(mesh) == 2


def test_unlabelled_net(tmp_path):
    with pytest.raises(extract.ExtractError, match="on a net with no pin or label"):
        wire_res.Block(pair_on_track(tmp_path, label=False))


def test_missing_gds(tmp_path):
    with pytest.raises(extract.ExtractError, match="no GDS"):
        wire_res.Block(tmp_path / "absent.gds")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(18).randbytes(4096))
    with pytest.raises(extract.ExtractError, match="not a GDSII stream"):
        wire_res.Block(path)


# ----------------------------------------------------------------------------
# Netlist rewrite
# ----------------------------------------------------------------------------

Q1 = wire_res.Device(("X", "B1", "IN"), 1, ((0, 0),))
Q7 = wire_res.Device(("OUT", "OUT", "E"), 2, ((10, 0), (20, 0)))


def wires(net, ports, mesh):
    drive = tuple(1.0 for _ in ports)
    return wire_res.NetWires(net, "the label alone", tuple(ports), drive, tuple(None for _ in ports), tuple(mesh),
                             "nominal")


def measured(q1=Q1, q7=Q7):
    return [wires("X",   [wire_res.Port(q1, "C")], [(None, 0, 12.5)]),
            wires("B1",  [wire_res.Port(q1, "B")], [(None, 0, 30.0)]),
            wires("IN",  [wire_res.Port(q1, "E")], [(None, 0, 9.0)]),
            wires("OUT", [wire_res.Port(q7, "C"), wire_res.Port(q7, "B")],
                  [(None, 0, 20.0), (None, 1, 21.0), (0, 1, 400.0)]),
            wires("E",   [wire_res.Port(q7, "E")], [(None, 0, 45.0)])]


def extracted():
    return (CASES / "extracted.spice").read_text()


def test_rewrite():
    text = wire_res.rewrite(extracted(), measured(), "core")
    lines = text.split("\n")
    assert "XQ1 wr_xq1_c wr_xq1_b wr_xq1_e VSS npn13g2 nx=1" in lines
    assert "X7 wr_x7_c wr_x7_b wr_x7_e VSS npn13g2 nx=2" in lines
    assert "RWR1 x wr_xq1_c 12.5" in lines
    assert "RWR3 IN wr_xq1_e 9" in lines
    assert "RWR6 wr_x7_c wr_x7_b 400" in lines
    assert "RWR7 e wr_x7_e 45" in lines
    assert lines.index("RWR7 e wr_x7_e 45") < lines.index(".ends core")

    # Everything else as extracted
    assert "X1 x OUT VSS rppd l=4u w=2u b=0" in lines and "C0 x VSS 1.5f" in lines
    assert wire_res.instances(extracted(), measured(), "core")[("OUT", 1)] == "X7"


def test_unmapped_terminal():
    stray = wire_res.Device(("X", "B1", "VSS"), 1, ((0, 0),))
    with pytest.raises(wire_res.NetlistError, match="maps to no npn13G2 line"):
        wire_res.rewrite(extracted(), measured(q1=stray), "core")


def test_merged_units_differ():
    three = wire_res.Device(("OUT", "OUT", "E"), 3, ((10, 0), (20, 0), (30, 0)))
    with pytest.raises(wire_res.NetlistError, match="Nx 3 in the layout and nx 2 on X7"):
        wire_res.rewrite(extracted(), measured(q7=three), "core")


def test_unmeasured_terminal():
    with pytest.raises(wire_res.NetlistError, match="E of X7 on net e was not measured"):
        wire_res.rewrite(extracted(), measured()[:-1], "core")


def test_missing_subcircuit():
    with pytest.raises(wire_res.NetlistError, match="no subcircuit rgc_tia"):
        wire_res.rewrite(extracted(), measured(), "rgc_tia")


# ----------------------------------------------------------------------------
# Reduction
# ----------------------------------------------------------------------------

def test_reduce_star():
    # A star of 10, 20 and 40 ohm seen from its tips: each pair joins through
    # the product over the centre, 1/Rij = Ga Gb / (Ga + Gb + Gc).
    graph = wire_res.reduce([("a", "m", 10.0), ("b", "m", 20.0), ("c", "m", 40.0)], ["a", "b", "c"])
    total = 1 / 10 + 1 / 20 + 1 / 40
    assert 1 / graph["a"]["b"] == pytest.approx(total / (1 / 10 * 1 / 20))
    assert 1 / graph["b"]["c"] == pytest.approx(total / (1 / 20 * 1 / 40))
    assert wire_res.drive_ohms(graph, "a", "a") == pytest.approx(10 + 1 / (1 / 20 + 1 / 40))
