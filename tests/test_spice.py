# ============================================================================
# test_spice.py -- SPICE numbers, printed values and subcircuits
# ============================================================================

import pytest

from indgrid import spice


@pytest.mark.parametrize("word, value", [("10f", 10e-15), ("10F", 10e-15), ("1.5e-15", 1.5e-15), ("2meg", 2e6),
                                         ("3k", 3e3), ("4m", 4e-3), (".5p", 0.5e-12), ("7fF", 7e-15)])
def test_numbers_read_their_scale(word, value):
    assert spice.number(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["", "5x-15", "f", "1.2.3", "1e"])
def test_garbled_numbers_fail(word):
    with pytest.raises(spice.SpiceError, match="is not a number"):
        spice.number(word)


def test_printed_value_is_read_once():
    assert spice.printed("x = 1\ny = 2.5e-3\n", "y") == pytest.approx(2.5e-3)


@pytest.mark.parametrize("output, message", [("x = 1\n", "printed no y"),
                                             ("y = 1\ny = 2\n", "printed y 2 times"),
                                             ("y = 1.0O\n", "not a number"),
                                             ("y = nan\n", "not a finite number")])
def test_printed_value_fails(output, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.printed(output, "y")


def test_subcircuits_join_continuations():
    found = spice.subcircuits(".subckt A p\n+ q\nC1 p q 1f\n.ends\n")
    assert found["a"][0] == ["p", "q"] and found["a"][1][0][1][0] == "c1"


@pytest.mark.parametrize("text, message", [(".subckt A p\n", "has no .ends"),
                                           (".ends\n", "without .subckt"),
                                           (".subckt A p\n.ends\n.subckt A q\n.ends\n", "defined twice")])
def test_broken_subcircuits_fail(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.subcircuits(text)


# ----------------------------------------------------------------------------
# Flat instances
# ----------------------------------------------------------------------------

DECK = """* deck
.global sub!
XDUT in out vcc 0 core
.control
XNOT a b c d npn13G2
.endc
.end
"""

CELLS = """.subckt core IN OUT VCC VSS
XQ1 X B IN VSS npn13G2 Nx=1
XL X OUT sub! leg w=2
XR OUT VCC VSS rppd w=1u l=2u
.ends
.subckt leg P N S w=1
XQ2 P N gnd S npn13G2 Nx=2
.ends
"""


def test_instances_map_nets_through_the_hierarchy():
    found = spice.instances(DECK, CELLS, "npn13G2")
    assert found == [("xdut.xq1", ["xdut.x", "xdut.b", "in", "0"]),
                     ("xdut.xl.xq2", ["xdut.x", "out", "0", "sub!"])]


def test_instances_of_another_model():
    assert spice.instances(DECK, CELLS, "rppd") == [("xdut.xr", ["out", "vcc", "0"])]


def test_instance_with_wrong_port_count_fails():
    cells = CELLS.replace("XL X OUT sub! leg", "XL X OUT leg")
    with pytest.raises(spice.SpiceError, match="gives 2 nets to leg of 3 ports"):
        spice.instances(DECK, cells, "npn13G2")


def test_instance_without_nets_fails():
    with pytest.raises(spice.SpiceError, match="no nets"):
        spice.instances("* deck\nXDUT core\n.end\n", CELLS, "npn13G2")


@pytest.mark.xfail(strict=True, reason="listed miss: an instance of a subcircuit that no file defines is taken as a kit "
                                       "device and skipped, so a missing cell drops its npn13G2 silently")
def test_instance_of_missing_cell_fails():
    with pytest.raises(spice.SpiceError):
        spice.instances("* deck\nXDUT in out vcc 0 nocell\n.end\n", CELLS, "npn13G2")
