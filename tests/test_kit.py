# ============================================================================
# test_kit.py -- kit values with prefixes and deck rules
# ============================================================================

import pytest

from indgrid import kit


@pytest.mark.parametrize("text, value", [("0.11m", 0.11e-3), ("0.50u", 0.5e-6), ("1m", 1e-3), ("2e3", 2e3)])
def test_kit_values_read_their_prefix(text, value):
    assert kit.si(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "0.11k", "m", "0.1 mA", "1.2.3u"])
def test_kit_values_refuse_garbled_text(text):
    with pytest.raises(kit.KitError):
        kit.si(text)


def test_quantities_come_from_the_pcell_rules():
    assert kit.quantity("rppd_minW") == pytest.approx(0.5e-6)
    with pytest.raises(kit.KitError, match="no rule nokit_minW"):
        kit.quantity("nokit_minW")


def test_deck_rules_come_from_the_drc_deck():
    assert kit.deck_rule("Mim_gR") == pytest.approx(174800.0)
    with pytest.raises(kit.KitError, match="no rule nokit_gR"):
        kit.deck_rule("nokit_gR")
