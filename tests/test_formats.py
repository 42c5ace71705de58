# ============================================================================
# test_formats.py -- number, table and TOML text of the studies
# ============================================================================

import pytest

from scripts import load

formats = load("formats")


def test_shown_drops_a_negative_zero():
    assert formats.shown(-0.0004, 3) == "0.000"
    assert formats.shown(-0.0006, 3) == "-0.001"


def test_markdown_table():
    assert formats.markdown(["a", "b"], [["1", "2"]]) == ["| a | b |", "|---|---|", "| 1 | 2 |"]


@pytest.mark.parametrize("value, text", [(True, "true"), (3, "3"), (2.5e-6, "2.5e-06"), ("x\"y", '"x\\"y"'),
                                         (["a", 1], '["a", 1]')])
def test_toml_value(value, text):
    assert formats.toml_value(value) == text


def test_toml_value_refuses_a_table():
    with pytest.raises(formats.FormatError, match="cannot copy"):
        formats.toml_value({"a": 1})


def test_toml_table_aligns_keys():
    assert formats.toml_table("[t]", {"a": 1, "long": "x"}) == ["[t]", "a    = 1", 'long = "x"', ""]
