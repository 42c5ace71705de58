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
