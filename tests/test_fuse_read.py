# ============================================================================
# test_fuse_read.py -- fuse read post: errors, margin, power, read time
# ============================================================================

import re
import shutil

import pytest

from indgrid import raw
from scripts import load, stored

fuse_read = load("fuse_read")

VDD = 2.5


def folder(tmp_path, case):
    if case:
        shutil.copy(stored("fuse_read", case), tmp_path / "fuse_read.raw")
    return tmp_path


def run(tmp_path, capsys, case, pattern=1, tramp="1u"):
    arguments = ["--folder", str(folder(tmp_path, case))]
    if pattern is not None:
        arguments += ["--pattern", str(pattern)]
    if tramp is not None:
        arguments += ["--tramp", tramp]
    code = fuse_read.main(arguments)
    printed = capsys.readouterr()
    return code, printed.out, printed.err


def figures(tmp_path, capsys, case, pattern=1, tramp="1u"):
    code, out, err = run(tmp_path, capsys, case, pattern, tramp)
    assert code == 0, err
    lines = out.splitlines()
    found = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in lines)
    assert sorted(found) == ["errors", "margin_mv", "read_us", "static_uw"]
    return {name: float(value) for name, value in found.items()}


def fails(tmp_path, capsys, case, says, pattern=1, tramp="1u"):
    code, out, err = run(tmp_path, capsys, case, pattern, tramp)
    assert code != 0
    assert out == ""
    assert says in err, err


def crossing(time, difference, index):
    """Zero of a difference between breakpoints index and index + 1."""
    step = (time[index + 1] - time[index]) / (difference[index + 1] - difference[index])
    return time[index] - difference[index] * step


# ----------------------------------------------------------------------------
# Whole read
# ----------------------------------------------------------------------------

# Firing at 1 us + 1.2 / 2.45 us, where fire - vcc / 2 goes from -1.2 V to 1.25 V;
# the latch inputs move 30 mV and 50 mV apart at 1 us, 60 mV and 100 mV at 2 us.
def test_read_ok(tmp_path, capsys):
    found = figures(tmp_path, capsys, "read_ok.raw")
    fraction = 1.2 / 2.45
    assert found["errors"] == 0
    assert found["margin_mv"] == pytest.approx(30 + fraction * 30, rel=1e-5)
    assert found["static_uw"] == pytest.approx(((6 + 2) / 2 * 0.5 + 2 * 9.5) / 10, rel=1e-5)


def test_read_time_by_hand(tmp_path, capsys):
    found = figures(tmp_path, capsys, "read_ok.raw")
    plot = raw.read(stored("fuse_read", "read_ok.raw"))
    time, supply, trim = plot["time"], plot["v(vcc)"], plot["v(trim0)"]
    ramp = [value - 0.9 * supply[-1] for value in supply]
    band = [value - 0.9 * rail for value, rail in zip(trim, supply)]
    assert time[1:3] == [0.5e-6, 1e-6] and time[3:5] == [2e-6, 2.5e-6]
    assert found["read_us"] == pytest.approx((crossing(time, band, 3) - crossing(time, ramp, 1)) * 1e6, rel=1e-5)


@pytest.mark.parametrize("case", range(4))
@pytest.mark.parametrize("pattern", range(4))
def test_patterns(tmp_path, capsys, case, pattern):
    found = figures(tmp_path, capsys, f"pattern_{case}.raw", pattern=pattern)
    assert found["errors"] == bin(case ^ pattern).count("1")
    if case == pattern:
        assert found["margin_mv"] == pytest.approx(40, rel=1e-5)
        assert found["read_us"] == pytest.approx(2.45 - 0.9 if case else 0, abs=1e-9)
    else:
        assert found["margin_mv"] < 0


# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["trim_high_901.raw", "trim_low_099.raw"])
def test_level_inside_band(tmp_path, capsys, case):
    assert figures(tmp_path, capsys, case)["errors"] == 0


@pytest.mark.parametrize("case", ["trim_high_899.raw", "trim_low_101.raw"])
def test_level_between_bands(tmp_path, capsys, case):
    fails(tmp_path, capsys, case, "between the 10% and 90% bands")


# ----------------------------------------------------------------------------
# Margin
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, margin, errors", [
    ("margin_bit0_worse.raw",  25,  0),
    ("margin_bit1_worse.raw",  25,  0),
    ("margin_wrong_sense.raw", -12, 1),
    ("margin_glitch.raw",      25,  0),
])
def test_margin(tmp_path, capsys, case, margin, errors):
    found = figures(tmp_path, capsys, case)
    assert found["margin_mv"] == pytest.approx(margin, rel=1e-5)
    assert found["errors"] == errors


def test_fire_never(tmp_path, capsys):
    fails(tmp_path, capsys, "fire_never.raw", "v(xdut.fire) through 50% of v(vcc) never rises")


# ----------------------------------------------------------------------------
# Static power
# ----------------------------------------------------------------------------

def test_static_fits(tmp_path, capsys):
    found = figures(tmp_path, capsys, "static_fits.raw")
    assert found["static_uw"] == pytest.approx(((50 + 10) / 2 + (10 + 2) / 2 + 2 * 8) / 10, rel=1e-5)


def test_static_short(tmp_path, capsys):
    fails(tmp_path, capsys, "static_short.raw", "shorter than 10 us")


def test_static_short_ramp(tmp_path, capsys):
    fails(tmp_path, capsys, "read_ok.raw", "shorter than 10 us", tramp="2.501u")


# ----------------------------------------------------------------------------
# Read time
# ----------------------------------------------------------------------------

# TRIM0 is 10 mV under and 30 mV over 90 % of the supply at two breakpoints 2 ns
# apart, so it enters the band a quarter of the way; the supply is at 90 % at 0.9 us.
@pytest.mark.parametrize("case, read", [
    ("settle_before.raw", 0),
    ("settle_after.raw",  0.002 / 4),
    ("settle_leaves.raw", 5.5 - 0.9),
])
def test_read_time(tmp_path, capsys, case, read):
    assert figures(tmp_path, capsys, case)["read_us"] == pytest.approx(read, rel=1e-5, abs=1e-9)


def test_read_time_last_entry(tmp_path, capsys):
    # TRIM1 is in its band from the start and TRIM0 from 2.45 us; TRIM1 leaves at 4.5 us.
    assert figures(tmp_path, capsys, "settle_leaves.raw")["read_us"] > 4.5 - 0.9


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, says", [
    (None,                    "no raw file"),
    ("garbled.raw",           "words of values"),
    ("no_supply_current.raw", "no vector i(vcc)"),
])
def test_refused(tmp_path, capsys, case, says):
    fails(tmp_path, capsys, case, says)


@pytest.mark.parametrize("pattern, tramp, says", [
    (None, "1u",  "no pattern"),
    (1,    None,  "no tramp"),
    (4,    "1u",  "pattern 4 is not"),
    ("1x", "1u",  "'1x' is not a number"),
    (1,    "0",   "tramp 0 is not"),
])
def test_refused_parameters(tmp_path, capsys, pattern, tramp, says):
    fails(tmp_path, capsys, "read_ok.raw", says, pattern=pattern, tramp=tramp)


def test_environment(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder(tmp_path, "pattern_2.raw")))
    monkeypatch.setenv("SIGNOFF_PATTERN", "2")
    monkeypatch.setenv("SIGNOFF_TRAMP", "1u")
    fresh = load("fuse_read")
    assert fresh.main([]) == 0
    assert "errors = 0\n" in capsys.readouterr().out
