# ============================================================================
# test_tia_range.py -- operating-range study: decks, raw files, settling
# ============================================================================

import shutil
import tomllib
from pathlib import Path

import pytest

from scripts import load

REPO  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
RANGE = CASES / "tia_range"

tia_range  = load("tia_range")
StudyError = tia_range.StudyError

BENCH  = (RANGE / "bench.spice").read_text()
SOURCE = tomllib.loads((REPO / "signoff" / "tia.toml").read_text())

# Operating point of the stored power-up case, V and A
OUT_V    = 0.8
SUPPLY_A = 3e-3


# ----------------------------------------------------------------------------
# Decks and configuration
# ----------------------------------------------------------------------------

def changed(written):
    return [(old, new) for old, new in zip(BENCH.split("\n"), written.split("\n")) if old != new]


def test_cpd_deck_sets_cpd_by_the_parameter():
    written = tia_range.cpd_deck(BENCH)
    assert len(written.split("\n")) == len(BENCH.split("\n"))
    assert changed(written) == [("CPD IN 0 150f m=1", "CPD IN 0 {cpd} m=1")]


def test_supply_deck_moves_the_ac_source_to_the_supply():
    written = tia_range.supply_deck(BENCH)
    assert changed(written)[:2] == [("VCC VCC 0 {vdd}", "VCC VCC 0 dc {vdd} ac 1"),
                                    ("IIN 0 IN dc 0 ac 1", "IIN 0 IN dc 0")]
    assert "\n".join(tia_range.SUPPLY_CONTROL) in written
    assert "tia_ac.ctl" not in written


def test_power_up_deck_ramps_the_supply():
    written = tia_range.power_up_deck(BENCH)
    assert changed(written)[0] == ("VCC VCC 0 {vdd}", "VCC VCC 0 pwl(0 0 {ramp} {vdd})")
    assert "tran 0.1n 200n" in written and "option" not in written.lower()


@pytest.mark.parametrize("make, old, new, says", [
    ("cpd_deck",      "CPD IN 0 150f m=1", "CPD IN 0 100f m=1", "not the specification's 150 fF"),
    ("cpd_deck",      "CPD IN 0 150f m=1", "CPD IN 0 15Of m=1", "not a number"),
    ("cpd_deck",      "CPD IN 0 150f m=1", "CPD OUT 0 150f m=1", "not drawn as the study expects"),
    ("cpd_deck",      "CPD IN 0 150f m=1", "CPD IN 0 150f m=1\nCPD IN 0 150f m=1", "CPD 2 times"),
    ("cpd_deck",      ".end", ".param cpd=1f\n.end", "already names cpd"),
    ("supply_deck",   "IIN 0 IN dc 0 ac 1", "IIN 0 IN dc 1u ac 1", "DC value 1u, not 0"),
    ("supply_deck",   "VCC VCC 0 {vdd}", "VCC VCC 0 2.5", "not drawn as the study expects"),
    ("supply_deck",   ".include $ROOT/benches/tia_ac.ctl", "", "includes benches/tia_ac.ctl 0 times"),
    ("power_up_deck", "VCC VCC 0 {vdd}", "VDD VCC 0 {vdd}", "VCC 0 times"),
    ("power_up_deck", "CL OUT 0 50f m=1", "CL OUT 0 {ramp}", "already names ramp"),
])
def test_deck_fails_on_a_changed_bench(make, old, new, says):
    assert old in BENCH
    with pytest.raises(StudyError, match=says):
        getattr(tia_range, make)(BENCH.replace(old, new, 1))


def test_configuration_keeps_the_product_library_and_benches():
    written = tomllib.loads(tia_range.configuration(SOURCE))
    benches = {bench["name"]: bench for bench in SOURCE["bench"]}
    assert written["include"] == SOURCE["include"]
    assert written["library"] == SOURCE["library"]
    assert written["bench"][0] == dict(benches["ac"], deck="build/tia_range/tia_cpd_tb.spice")
    assert written["bench"][-1] == benches["op"]
    assert [bench["name"] for bench in written["bench"]] == ["ac", "supply", "power_up", "op"]
    assert written["spice"] == {"init": ["set num_threads=1"]}


# ----------------------------------------------------------------------------
# Supply gain
# ----------------------------------------------------------------------------

def supply_run(tmp_path, text=None):
    path = tmp_path / tia_range.SUPPLY_FILE
    path.write_text(text if text is not None else (RANGE / "supply.raw.txt").read_text())
    return tmp_path


def test_supply_gain_at_each_point(tmp_path):
    found = tia_range.read_supply(supply_run(tmp_path))
    assert found == pytest.approx({"10meg": -40.0, "1g": -26.0206, "10g": -16.9897}, abs=1e-4)


def test_missing_supply_raw_fails(tmp_path):
    with pytest.raises(StudyError, match="no raw file"):
        tia_range.read_supply(tmp_path)


@pytest.mark.parametrize("old, new, says", [
    ("Plotname: AC Analysis", "Plotname: Transient Analysis", "not 'ac analysis'"),
    (" 2\t1.000000000000000e+09", " 2\t1.100000000000000e+09", "0 points at 1e\\+09 Hz"),
    ("\t1\tv(out)\tvoltage", "\t1\tv(in)\tvoltage", "no vector v\\(out\\)"),
    ("\t0.000000000000000e+00,5.000000000000000e-02", "\t0.000000000000000e+00,0.000000000000000e+00",
     "zero at 1e\\+09 Hz"),
    ("\t1.000000000000000e-02", "\tgarbled", "not a number"),
])
def test_garbled_supply_raw_fails(tmp_path, old, new, says):
    text = (RANGE / "supply.raw.txt").read_text()
    assert old in text, old
    with pytest.raises(StudyError, match=says):
        tia_range.read_supply(supply_run(tmp_path, text.replace(old, new, 1)))


# ----------------------------------------------------------------------------
# Power-up
# ----------------------------------------------------------------------------

def power_run(tmp_path, name="power_up.raw.txt", old=None, new=None):
    text = (RANGE / name).read_text()
    if old is not None:
        assert old in text, old
        text = text.replace(old, new, 1)
    (tmp_path / tia_range.POWER_UP_FILE).write_text(text)
    return tmp_path


def test_power_up_that_reaches_its_stop_converges_and_settles(tmp_path):
    found = tia_range.settling(tia_range.read_power_up(power_run(tmp_path)), OUT_V, SUPPLY_A)
    assert found["converged"] and found["reached_ns"] == pytest.approx(200)
    assert (found["out_v"], found["supply_ma"]) == pytest.approx((0.8, 3.0))
    assert found["settle_ns"] == pytest.approx(50)


def test_power_up_that_stops_short_has_not_converged(tmp_path):
    found = tia_range.settling(tia_range.read_power_up(power_run(tmp_path, "power_up_short.raw.txt")),
                               OUT_V, SUPPLY_A)
    assert not found["converged"] and found["reached_ns"] == pytest.approx(0.98)
    assert found["settle_ns"] is None


def test_missing_power_up_raw_fails(tmp_path):
    with pytest.raises(StudyError, match="no raw file"):
        tia_range.read_power_up(tmp_path)


@pytest.mark.parametrize("old, new, says", [
    ("Plotname: Transient Analysis", "Plotname: AC Analysis", "not 'transient analysis'"),
    (" 2\t2.000000000000000e-08", " 2\t1.000000000000000e-09", "does not rise from 0"),
    (" 0\t0.000000000000000e+00", " 0\t1.000000000000000e-12", "does not rise from 0"),
    ("\t3\tv(vcc)\tvoltage", "\t3\tv(vdd)\tvoltage", "no vector v\\(vcc\\)"),
    ("\t2\ti(vcc)\tcurrent", "\t2\ti(vdd)\tcurrent", "no vector i\\(vcc\\)"),
    (" 0\t0.000000000000000e+00\n\t0.000000000000000e+00\n\t0.000000000000000e+00\n\t0.000000000000000e+00",
     " 0\t0.000000000000000e+00\n\t0.000000000000000e+00\n\t0.000000000000000e+00\n\t2.500000000000000e+00",
     "starts at 2.5 V"),
    ("No. Points: 6", "No. Points: 7", "expected"),
])
def test_garbled_power_up_raw_fails(tmp_path, old, new, says):
    with pytest.raises(StudyError, match=says):
        tia_range.read_power_up(power_run(tmp_path, old=old, new=new))


@pytest.mark.parametrize("out_shift, supply_scale, settled", [
    (0.0,                                 1.0,                          True),
    (tia_range.OUT_BAND_V - 1e-5,         1.0,                          True),
    (tia_range.OUT_BAND_V + 1e-5,         1.0,                          False),
    (-tia_range.OUT_BAND_V - 1e-5,        1.0,                          False),
    (0.0,                                 1 + tia_range.SUPPLY_BAND * 0.99, True),
    (0.0,                                 1 + tia_range.SUPPLY_BAND * 1.01, False),
    (0.0,                                 1 - tia_range.SUPPLY_BAND * 1.01, False),
])
def test_just_past_the_settling_band_is_not_settled(out_shift, supply_scale, settled):
    trace = dict(time=[0.0, 100e-9, 200e-9], out=[0.0, OUT_V, OUT_V + out_shift],
                 current=[0.0, SUPPLY_A, SUPPLY_A * supply_scale])
    found = tia_range.settling(trace, OUT_V, SUPPLY_A)
    assert (found["settle_ns"] is not None) == settled
    assert found["settle_ns"] == (pytest.approx(100) if settled else None)


def test_settling_time_is_the_last_entry_into_the_band():
    trace = dict(time=[0.0, 50e-9, 100e-9, 150e-9, 200e-9], out=[0.0, OUT_V, OUT_V + 0.01, OUT_V, OUT_V],
                 current=[SUPPLY_A] * 5)
    assert tia_range.settling(trace, OUT_V, SUPPLY_A)["settle_ns"] == pytest.approx(150)


def test_settling_against_no_supply_current_fails():
    trace = dict(time=[0.0, 200e-9], out=[0.0, OUT_V], current=[0.0, 0.0])
    with pytest.raises(StudyError, match="draws 0 A"):
        tia_range.settling(trace, OUT_V, 0.0)


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def op_run(tmp_path, raw="op_order_a.raw.txt"):
    folder = tmp_path / "tt"
    folder.mkdir()
    shutil.copy(CASES / "tia_op" / "op_run.sp", folder / "run.sp")
    shutil.copy(CASES / "tia_op" / "op_cells.spice", folder / "cells.spice")
    shutil.copy(CASES / "tia_op" / raw, folder / "tia_op.raw")
    return folder


def test_operating_point_is_read_by_the_op_bench(tmp_path):
    assert tia_range.read_op(op_run(tmp_path)) == pytest.approx((1.72, 2.5e-3))


@pytest.mark.parametrize("name", ["run.sp", "cells.spice", "tia_op.raw"])
def test_operating_point_with_a_missing_file_fails(tmp_path, name):
    folder = op_run(tmp_path)
    (folder / name).unlink()
    with pytest.raises(StudyError, match=name):
        tia_range.read_op(folder)


def test_garbled_operating_point_fails(tmp_path):
    with pytest.raises(StudyError, match="tt"):
        tia_range.read_op(op_run(tmp_path, "op_garbled.raw.txt"))


def capacitance_runs(tmp_path, values=tia_range.CAPACITANCES):
    """The stored ac run under one folder per capacitance, as signoff names them."""
    deck = tia_range.cpd_deck((CASES / "tia_photo" / "run" / "run.sp").read_text().replace("dc {iph}", "dc 0"))
    for value in values:
        folder = tmp_path / f"tt_cpd_{value}f"
        folder.mkdir()
        for path in (CASES / "tia_photo" / "run").iterdir():
            shutil.copy(path, folder / path.name.removesuffix(".txt"))
        (folder / "run.sp").write_text(deck + f"\n.param cpd={value}f\n")
    return tmp_path


def test_capacitances_are_read_by_the_bench(tmp_path):
    found = tia_range.read_capacitances(capacitance_runs(tmp_path), "tt")
    assert sorted(found) == list(tia_range.CAPACITANCES)
    assert found[100]["zt_dbohm"] == pytest.approx(60.0)


def test_missing_capacitance_fails(tmp_path):
    with pytest.raises(StudyError, match="no run of 200 fF"):
        tia_range.read_capacitances(capacitance_runs(tmp_path, (100, 150)), "tt")


@pytest.mark.parametrize("old, new, says", [
    ("cpd=200f\n", "cpd=250f\n", "no capacitance of the list"),
    ("cpd=200f\n", "cpd=100f\n", "two runs of 100 fF"),
    ("{cpd}", "150f", "does not set CPD by"),
])
def test_garbled_capacitance_run_fails(tmp_path, old, new, says):
    folders = capacitance_runs(tmp_path)
    path = folders / "tt_cpd_200f" / "run.sp"
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new))
    with pytest.raises(StudyError, match=says):
        tia_range.read_capacitances(folders, "tt")


def test_missing_capacitance_folder_fails(tmp_path):
    with pytest.raises(StudyError, match="no run folder"):
        tia_range.read_capacitances(tmp_path / "none", "tt")


def test_post_prints_the_supply_gains(tmp_path):
    found = tia_range.post("supply", supply_run(tmp_path))
    assert list(found) == ["gain_10meg_db", "gain_1g_db", "gain_10g_db"]
