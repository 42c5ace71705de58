# ============================================================================
# test_extract.py -- own wire resistance extraction
# ============================================================================

import random
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from indgrid import extract    # noqa: E402
from layouts import Sketch     # noqa: E402

WIDTH = 290      # Metal3 track and Metal2 stub width (dbu)
CUT   = 95       # half a Via2 cut (dbu)
SPAN  = 20000    # Via2 centre to Via2 centre (dbu)


# ----------------------------------------------------------------------------
# Building cases
# ----------------------------------------------------------------------------

def via2(sketch, x, y=0):
    sketch.box("Via2", x - CUT, y - CUT, x + CUT, y + CUT)


def track(path, device=True, pin=(-SPAN, 0), pin_text="PIN"):
    """Metal2 stub with the pin, Via2, Metal3 track, Via2 onto an emitter pad at x 0."""
    sketch = Sketch()
    half = WIDTH // 2
    if device:
        sketch.unit(0)
    else:
        sketch.box("Metal2", -half, -half, half, half)
    sketch.box("Metal2", -SPAN - half, -half, -SPAN + half, half)
    sketch.box("Metal3", -SPAN - half, -half, half, half)
    via2(sketch, -SPAN)
    via2(sketch, 0)
    sketch.label("Metal2", pin_text, *pin)
    return sketch.write(path / "track.gds")


def fork(path):
    """A Metal3 track between two emitter pads, 30 um apart, with its pin 10 um from the left."""
    sketch = Sketch()
    half = WIDTH // 2
    for x in (0, 30000):
        sketch.unit(x)
        via2(sketch, x)
    sketch.box("Metal3", -half, -half, 30000 + half, half)
    sketch.label("Metal3", "PIN", 10000, 0)
    return sketch.write(path / "fork.gds")


# ----------------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------------

def test_track(tmp_path):
    # Nominal rules: Metal3 0.088 ohm per square, Via2 9 ohm per cut.
    #   Via2 at the pin                                  9.000
    #   Metal3 20.0 um / 0.29 um = 68.966 squares x 0.088  6.069
    #   Via2 onto the emitter pad                        9.000
    #   pin to emitter                                  24.069 ohm
    rules = extract.rules("nominal")
    assert rules.sheet["Metal3"] == pytest.approx(0.088) and rules.cut["Via2"] == pytest.approx(9.0)
    hand = 9.0 + 0.088 * 20.0 / 0.29 + 9.0
    found = extract.net_resistance(track(tmp_path), "PIN")
    assert [terminal.signal for terminal in found.terminals] == ["E"]
    assert found.each[0] == pytest.approx(hand, rel=0.01)
    assert found.joined == pytest.approx(hand, rel=0.01)


def test_fork(tmp_path):
    # Nominal rules, pin on Metal3 10 um from the left pad's via and 20 um from the right one's.
    #   left   9 + 0.088 x 10.0 / 0.29 = 12.034 ohm
    #   right  9 + 0.088 x 20.0 / 0.29 = 15.069 ohm
    #   joined 12.034 x 15.069 / (12.034 + 15.069) = 6.691 ohm
    left, right = 9 + 0.088 * 10.0 / 0.29, 9 + 0.088 * 20.0 / 0.29
    found = extract.net_resistance(fork(tmp_path), "PIN")
    each = dict(zip((terminal.device.x for terminal in found.terminals), found.each))
    assert sorted(each) == [0, 30000]
    assert each[0] == pytest.approx(left, rel=0.01)
    assert each[30000] == pytest.approx(right, rel=0.01)
    assert found.joined == pytest.approx(left * right / (left + right), rel=0.01)


def test_variant_order(tmp_path):
    path = track(tmp_path)
    high, nominal, low = (extract.net_resistance(path, "PIN", variant).joined for variant in ("high", "nominal", "low"))
    assert high > nominal > low
    assert high == pytest.approx(20 + 0.103 * 20.0 / 0.29 + 20, rel=0.01)
    assert low == pytest.approx(5 + 0.073 * 20.0 / 0.29 + 5, rel=0.01)


def test_rules_from_the_kit():
    for variant, metal1, via1 in (("nominal", 0.110, 9.0), ("high", 0.135, 20.0), ("low", 0.085, 5.0)):
        rules = extract.rules(variant)
        assert rules.sheet["Metal1"] == pytest.approx(metal1)
        assert rules.cut["Via1"] == pytest.approx(via1)
        assert sorted(rules.sheet) == ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        assert sorted(rules.cut) == ["Via1", "Via2", "Via3", "Via4"]


# ----------------------------------------------------------------------------
# Failing layouts
# ----------------------------------------------------------------------------

def test_pin_off_metal(tmp_path):
    path = track(tmp_path, pin=(-SPAN, 5000))
    with pytest.raises(extract.ExtractError, match="is not on Metal2"):
        extract.net_resistance(path, "PIN")


def test_absent_label(tmp_path):
    path = track(tmp_path)
    with pytest.raises(extract.ExtractError, match="no label NONE"):
        extract.net_resistance(path, "NONE")


def test_no_terminal(tmp_path):
    path = track(tmp_path, device=False)
    with pytest.raises(extract.ExtractError, match="reaches no npn13G2 terminal"):
        extract.net_resistance(path, "PIN")


def test_shorted_labels(tmp_path):
    sketch = Sketch()
    sketch.unit(0)
    sketch.box("Metal2", -5000, -145, 0, 145)
    sketch.label("Metal2", "PIN", -4000, 0)
    sketch.label("Metal2", "OTHER", -3000, 0)
    path = sketch.write(tmp_path / "short.gds")
    with pytest.raises(extract.ExtractError, match="shorted to OTHER"):
        extract.net_resistance(path, "PIN")


def test_missing_gds(tmp_path):
    with pytest.raises(extract.ExtractError, match="no GDS"):
        extract.net_resistance(tmp_path / "absent.gds", "PIN")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(extract.ExtractError, match="not a GDSII stream"):
        extract.net_resistance(path, "PIN")


def test_truncated_gds(tmp_path):
    whole = track(tmp_path).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(extract.ExtractError, match="cannot read"):
        extract.net_resistance(path, "PIN")


# ----------------------------------------------------------------------------
# Failing rules
# ----------------------------------------------------------------------------

def edited_rules(tmp_path, old, new):
    text = extract.rule_file().read_text(errors="replace")
    assert old in text
    path = tmp_path / "extract.tech"
    path.write_text(text.replace(old, new, 1))
    return path


def test_missing_rule_file(tmp_path):
    with pytest.raises(extract.ExtractError, match="no rule file"):
        extract.rules("nominal", tmp_path / "absent.tech")


def test_missing_rule(tmp_path):
    path = edited_rules(tmp_path, " contact via3          20000", " contact via9          20000")
    assert extract.rules("nominal", path).cut["Via3"] == pytest.approx(9.0)
    with pytest.raises(extract.ExtractError, match="no Via3 resistance for variant"):
        extract.rules("high", path)


def test_unparsed_rule(tmp_path):
    path = edited_rules(tmp_path, " resist (allm3)/metal3            88", " resist (allm3)/metal3            8x8")
    with pytest.raises(extract.ExtractError, match="'8x8' is not a number"):
        extract.rules("nominal", path)


def test_unknown_variant():
    with pytest.raises(extract.ExtractError, match="no rule variant 'typical'"):
        extract.rules("typical")


def test_rules_of_nokit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(extract.ExtractError, match="ihp-sg13g2 not found"):
        extract.rules("nominal")
