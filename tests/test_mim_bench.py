# ============================================================================
# test_mim_bench.py -- MIM bank bench measures
# ============================================================================

import importlib.util
import os
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from indgrid import spice

REPO   = Path(__file__).resolve().parents[1]
BENCH  = REPO / "benches" / "mim.py"
CASES  = Path(__file__).resolve().parent / "cases" / "mim"
MODELS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
LIMITS = {row["figure"]: row["max"] for row in tomllib.loads((REPO / "signoff" / "prims.limits.toml").read_text())["spec"]
          if row["figure"].startswith("mim.")}

spec = importlib.util.spec_from_file_location("mim_bench", BENCH)
mim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mim)

PAIR  = dict(w=20.0, l=20.0, sections=(2, 2))
TABLE = {
    "value_past":  PAIR,
    "value_under": PAIR,
    "ratio_past":  PAIR,
    "ratio_under": PAIR,
    "t1_worse":    PAIR,
    "t2_worse":    PAIR,
    "mild":        PAIR,
    "uneven":      dict(w=20.0, l=20.0, sections=(2, 6)),
    "hand_mim":    dict(w=7.0, l=13.0, sections=(1, 1)),
    "single_mim":  dict(w=7.0, l=13.0, sections=(2,)),
    "garbled_mim": PAIR,
    "short_mim":   PAIR,
}


def excess(percent):
    return percent / 100


# ----------------------------------------------------------------------------
# Simulation setup
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def header(tmp_path_factory):
    """Model header of the typical corner, as signoff writes it for tt."""
    corner = MODELS / "cornerCAP.lib"
    assert corner.is_file(), f"no capacitor corner library at {corner}"
    assert shutil.which("ngspice"), "ngspice is not installed"
    path = tmp_path_factory.mktemp("kit") / "header.spice"
    path.write_text(f"* tt\n.lib {corner} cap_typ\n.temp 27\n")
    return path


def run(folder, cells, netlist, header, capsys):
    code = mim.main([*cells, "--netlist", str(netlist), "--header", str(header), "--folder", str(folder)], table=TABLE)
    printed = capsys.readouterr()
    return code, printed.out, printed.err


def figures(folder, cells, netlist, header, capsys):
    code, out, err = run(folder, cells, netlist, header, capsys)
    assert code == 0, err
    return {name: float(number) for name, number in re.findall(r"(?m)^(\w+) = (\S+)$", out)}, out


# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

def model_terms():
    """Area and perimeter terms of cap_cmim at tt, read from the kit's model files, in F/um2 and F/um."""
    corner = (MODELS / "cornerCAP.lib").read_text()
    section = re.search(r"(?ims)^\.lib cap_typ\s*$(.*?)^\.endl", corner)[1]
    area = float(re.search(r"(?im)^\.param\s+cap_carea\s*=\s*(\S+)", section)[1])
    model = re.search(r"(?im)^\.model\s+cmim_core\s+c\s*\((.*)\)", (MODELS / "capacitors_mod.lib").read_text())[1]
    assert re.search(r"(?i)\bcj\s*=\s*cap_carea\b", model), model
    perimeter = float(re.search(r"(?i)\bcjsw\s*=\s*(\S+)", model)[1])
    return area, perimeter


def test_hand_calculation(header, tmp_path, capsys):
    # The model's w and l are in um: C = CJ w l + CJSW 2 (w + l).
    # At tt, 7 x 13 um gives 1.5 fF/um2 x 91 um2 + 40 aF/um x 40 um = 138.1 fF.
    # A missed 2 pi reads 6.28 times that, a doubled perimeter or area 139.7 or 274.6 fF.
    area, perimeter = model_terms()
    hand = area * 7 * 13 + perimeter * 2 * (7 + 13)
    assert hand == pytest.approx(138.1e-15, rel=1e-9)
    _, out = figures(tmp_path, ["hand_mim"], CASES / "hand.spice", header, capsys)
    unit = float(re.search(r"(?m)^\* unit 7 x 13 um (\S+) fF$", out)[1]) * 1e-15
    assert unit == pytest.approx(hand, rel=1e-4)
    for section in ("T1", "T2"):
        printed = float(re.search(rf"(?m)^\* hand_mim {section} 1 units (\S+) fF", out)[1]) * 1e-15
        assert printed == pytest.approx(hand, rel=1e-4)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, percent", [("value_past", 3.01), ("value_under", 2.99)])
def test_value_limit(header, tmp_path, capsys, cell, percent):
    found, _ = figures(tmp_path, [cell], CASES / "limit.spice", header, capsys)
    assert found["cap_err_pct"] == pytest.approx(percent, rel=1e-4)
    assert (found["cap_err_pct"] > LIMITS["mim.cap_err_pct"]) is (percent > 3)
    assert found["ratio_err_pct"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("cell, percent", [("ratio_past", 0.51), ("ratio_under", 0.49)])
def test_ratio_limit(header, tmp_path, capsys, cell, percent):
    found, _ = figures(tmp_path, [cell], CASES / "limit.spice", header, capsys)
    assert found["ratio_err_pct"] == pytest.approx(percent, rel=1e-3)
    assert (found["ratio_err_pct"] > LIMITS["mim.ratio_err_pct"]) is (percent > 0.5)
    assert found["cap_err_pct"] == pytest.approx(percent, rel=1e-3)


# ----------------------------------------------------------------------------
# Orders
# ----------------------------------------------------------------------------

ONE_WORSE = abs(1.010 / 1.025 - 1) * 100
TWO_WORSE = abs(1.025 / 1.010 - 1) * 100


@pytest.mark.parametrize("cell, ratio", [("t1_worse", ONE_WORSE), ("t2_worse", TWO_WORSE)])
def test_section_order(header, tmp_path, capsys, cell, ratio):
    found, _ = figures(tmp_path, [cell], CASES / "orders.spice", header, capsys)
    assert found["cap_err_pct"] == pytest.approx(2.5, rel=1e-4)
    assert found["ratio_err_pct"] == pytest.approx(ratio, rel=1e-4)


@pytest.mark.parametrize("cells", [["mild", "t1_worse"], ["t1_worse", "mild"]])
def test_value_cell_order(header, tmp_path, capsys, cells):
    found, _ = figures(tmp_path, cells, CASES / "orders.spice", header, capsys)
    assert found["cap_err_pct"] == pytest.approx(2.5, rel=1e-4)
    assert found["ratio_err_pct"] == pytest.approx(ONE_WORSE, rel=1e-4)


@pytest.mark.parametrize("cells", [["t1_worse", "t2_worse"], ["t2_worse", "t1_worse"]])
def test_ratio_cell_order(header, tmp_path, capsys, cells):
    found, _ = figures(tmp_path, cells, CASES / "orders.spice", header, capsys)
    assert found["ratio_err_pct"] == pytest.approx(TWO_WORSE, rel=1e-4)


def test_unequal_counts(header, tmp_path, capsys):
    # T2 has six units against T1's two, so its ratio is held to 3, not 1; its ports come in another order.
    found, out = figures(tmp_path, ["uneven"], CASES / "orders.spice", header, capsys)
    assert found["ratio_err_pct"] == pytest.approx(0.3, rel=1e-3)
    assert found["cap_err_pct"] == pytest.approx(0.3, rel=1e-3)
    assert "* uneven T2/T1 " in out and "from 6/2" in out


def test_one_section_cells_join_worst_value(header, tmp_path, capsys):
    found, _ = figures(tmp_path, ["single_mim", "hand_mim"], CASES / "hand.spice", header, capsys)
    assert found["cap_err_pct"] == pytest.approx(0, abs=1e-3)


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

OUTPUT_NAMES = ["case_mim_t1", "case_mim_t2", "unit_20x20"]


def test_output_read():
    text = (CASES / "garbled_output.txt").read_text().replace("1.2064Oe-12", "1.2064e-12")
    found = mim.read_capacitance(text, OUTPUT_NAMES)
    assert found == {"case_mim_t1": 1.2064e-12, "case_mim_t2": 1.2064e-12, "unit_20x20": 6.032e-13}


@pytest.mark.parametrize("log, message", [("missing_output.txt", "printed no c_case_mim_t2"),
                                          ("garbled_output.txt", "c_case_mim_t2 as '1.2064Oe-12', not a number")])
def test_output_refused(log, message):
    with pytest.raises(spice.SpiceError, match=re.escape(message)):
        mim.read_capacitance((CASES / log).read_text(), OUTPUT_NAMES)


@pytest.mark.parametrize("line, message", [("c_case_mim_t2 = nan", "not a finite number"),
                                           ("c_case_mim_t2 = -1.2e-12", "not a positive capacitance"),
                                           ("c_case_mim_t2 = 0.000000e+00", "not a positive capacitance"),
                                           ("c_case_mim_t1 = 1.2e-12", "printed c_case_mim_t1 2 times")])
def test_output_values_refused(line, message):
    text = (CASES / "missing_output.txt").read_text() + line + "\n"
    with pytest.raises((mim.BenchError, spice.SpiceError), match=message):
        mim.read_capacitance(text, OUTPUT_NAMES)


@pytest.mark.parametrize("log", ["missing_output.txt", "garbled_output.txt"])
def test_output_fails_the_bench(header, tmp_path, capsys, monkeypatch, log):
    """A stand-in ngspice that prints a canned log and exits 0."""
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text(f"#!/bin/sh\ncat '{CASES / log}'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    netlist = tmp_path / "case.spice"
    netlist.write_text((CASES / "limit.spice").read_text().replace("value_under", "case_mim"))
    monkeypatch.setitem(TABLE, "case_mim", PAIR)
    code, out, err = run(tmp_path, ["case_mim"], netlist, header, capsys)
    assert code == 1 and err.startswith("mim: "), err
    assert "cap_err_pct" not in out


# ----------------------------------------------------------------------------
# Failing inputs
# ----------------------------------------------------------------------------

FAILURES = [
    ("absent netlist",  "absent.spice",        ["value_past"],  "kit",    "no netlist"),
    ("absent header",   "limit.spice",         ["value_past"],  "absent", "no model header"),
    ("header of nokit", "limit.spice",         ["value_past"],  "nokit",  "ngspice failed"),
    ("header bare",     "limit.spice",         ["value_past"],  "bare",   "ngspice failed"),
    ("cell missing",    "limit.spice",         ["mild"],        "kit",    "no subcircuit mild"),
    ("cell undefined",  "limit.spice",         ["nokit_mim"],   "kit",    "no bank definition for nokit_mim"),
    ("port missing",    "ports.spice",         ["short_mim"],   "kit",    "short_mim has ports t1 bot, not bot t1 t2"),
    ("garbled value",   "garbled_value.spice", ["garbled_mim"], "kit",    "has value '5x-15', not a number"),
    ("no two sections", "hand.spice",          ["single_mim"],  "kit",    "no cell of single_mim has two sections"),
]


@pytest.mark.parametrize("netlist, cells, which, message", [case[1:] for case in FAILURES],
                         ids=[case[0] for case in FAILURES])
def test_failing_input(header, tmp_path, capsys, netlist, cells, which, message):
    headers = {
        "kit":    header,
        "absent": tmp_path / "absent_header.spice",
        "nokit":  tmp_path / "nokit_header.spice",
        "bare":   tmp_path / "bare_header.spice",
    }
    headers["nokit"].write_text(f".lib {tmp_path / 'nokit' / 'cornerCAP.lib'} cap_typ\n.temp 27\n")
    headers["bare"].write_text(".temp 27\n")

    code, out, err = run(tmp_path, cells, CASES / netlist, headers[which], capsys)
    assert code == 1, out + err
    assert err.startswith("mim: ") and message in err, err
    assert "cap_err_pct" not in out and "ratio_err_pct" not in out


# ----------------------------------------------------------------------------
# Bank table file
# ----------------------------------------------------------------------------

def run_table(folder, cells, table, header, capsys):
    code = mim.main([*cells, "--netlist", str(CASES / "limit.spice"), "--header", str(header),
                     "--folder", str(folder), "--table", str(table)])
    printed = capsys.readouterr()
    return code, printed.out, printed.err


def test_table_file_read(header, tmp_path, capsys):
    table = tmp_path / "table.json"
    table.write_text('{"value_past": {"w": 20, "l": 20.0, "sections": [2, 2]}}')
    code, out, err = run_table(tmp_path, ["value_past"], table, header, capsys)
    assert code == 0, err
    assert "* unit 20 x 20 um " in out
    found = {name: float(number) for name, number in re.findall(r"(?m)^(\w+) = (\S+)$", out)}
    assert found["cap_err_pct"] == pytest.approx(3.01, rel=1e-4)


TABLE_FAILURES = [
    ("absent",          None,                                                        "no bank table at"),
    ("not json",        '{"value_past": {"w": 20, "l": 20, "sections": [2, 2]',     "is not JSON"),
    ("a list",          '[["value_past", 20, 20, [2, 2]]]',                          "is not an object of banks"),
    ("empty",           "{}",                                                        "is not an object of banks"),
    ("key missing",     '{"value_past": {"w": 20, "sections": [2, 2]}}',             "not an object of w, l and sections"),
    ("key unknown",     '{"value_past": {"w": 20, "l": 20, "sections": [2, 2], "d": 1}}', "not an object of w, l and sections"),
    ("width a string",  '{"value_past": {"w": "20u", "l": 20, "sections": [2, 2]}}', "not lengths in um"),
    ("length negative", '{"value_past": {"w": 20, "l": -20, "sections": [2, 2]}}',  "not lengths in um"),
    ("count fractional", '{"value_past": {"w": 20, "l": 20, "sections": [2, 2.5]}}', "not a list of unit counts"),
    ("sections a number", '{"value_past": {"w": 20, "l": 20, "sections": 4}}',      "not a list of unit counts"),
    ("cell not listed", '{"value_under": {"w": 20, "l": 20, "sections": [2, 2]}}',  "no bank definition for value_past"),
]


@pytest.mark.parametrize("text, message", [case[1:] for case in TABLE_FAILURES], ids=[case[0] for case in TABLE_FAILURES])
def test_table_file_refused(header, tmp_path, capsys, text, message):
    table = tmp_path / "table.json"
    if text is not None:
        table.write_text(text)
    code, out, err = run_table(tmp_path, ["value_past"], table, header, capsys)
    assert code == 1, out + err
    assert err.startswith("mim: ") and message in err, err
    assert "cap_err_pct" not in out
