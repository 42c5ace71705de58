# ============================================================================
# test_tia_margin.py -- margin study: netlist, codes, run folders, worst
# ============================================================================

import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from scripts import load

REPO  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "tia_margin"

tia_margin = load("tia_margin")
StudyError = tia_margin.StudyError

CORE   = (CASES / "rgc_tia.spice").read_text()
LAYOUT = tia_margin.ESTIMATES["layout"]
PLAN   = tia_margin.ESTIMATES["plan"]


def added(text):
    return [line for line in text.split("\n") if line.startswith("CEST_")]


def renamed(text, net, new):
    return re.sub(rf"\b{net}\b", new, text)


# ----------------------------------------------------------------------------
# Estimates
# ----------------------------------------------------------------------------

def test_layout_estimate_is_the_extraction_with_30_percent_and_the_pin_of_the_plan():
    assert [row[:3] for row in LAYOUT] == [("IN", "IN", 7.28), ("X", "X", 18.33), ("B1", "B1", 9.23),
                                           ("C2", "C2", 6.5), ("B3", "B3", 24.18), ("C3", "C3", 16.9),
                                           ("GN", "GN", 13.78), ("VCAS", "VCAS", 22.62), ("OUT", "OUT", 15.0)]


def test_source_tells_extraction_from_plan():
    assert [row[3] for row in LAYOUT] == [tia_margin.EXTRACTION] * 8 + [tia_margin.PLAN]
    assert {row[3] for row in PLAN} == {tia_margin.PLAN}
    heads, rows = tia_margin.estimate_table("layout")
    assert heads == ["Net", "Extracted as", "Extracted, fF", "Added to VSS, fF", "Source"]
    assert rows[6] == ["GN", "OUT", "10.6", "13.78", "extraction plus 30 %"]
    assert rows[8] == ["OUT", "none", "none", "15.00", "plan, section 4.4"]
    assert [row[4] for row in rows] == ["extraction plus 30 %"] * 8 + ["plan, section 4.4"]


def test_plan_estimate_puts_the_gain_node_on_gn_and_the_pin_on_out():
    assert [row[:3] for row in PLAN if row[1] in ("GN", "OUT")] == [("gain node", "GN", 15.0), ("OUT", "OUT", 15.0)]
    heads, rows = tia_margin.estimate_table("plan")
    assert heads == ["Node of the plan", "Net", "Added to VSS, fF"]
    assert rows[5:] == [["gain node", "GN", "15"], ["OUT", "OUT", "15"]]


# ----------------------------------------------------------------------------
# Study netlist
# ----------------------------------------------------------------------------

def test_netlist_as_drawn_adds_only_the_estimate():
    written = tia_margin.study_netlist(CORE, LAYOUT, 4.0, 3.6)
    assert [line for line in written.split("\n") if not line.startswith("CEST_")] == CORE.split("\n")
    assert added(written) == ["CEST_IN IN VSS 7.28f", "CEST_X X VSS 18.33f", "CEST_B1 B1 VSS 9.23f",
                              "CEST_C2 C2 VSS 6.5f", "CEST_B3 B3 VSS 24.18f", "CEST_C3 C3 VSS 16.9f",
                              "CEST_GN GN VSS 13.78f", "CEST_VCAS VCAS VSS 22.62f", "CEST_OUT OUT VSS 15f"]
    assert written.split("\n").index("CEST_OUT OUT VSS 15f") + 1 == written.split("\n").index(".ends")


def test_netlist_of_the_plan_puts_the_gain_node_on_gn_and_the_pin_on_out():
    written = added(tia_margin.study_netlist(CORE, PLAN, 4.0, 3.6))
    assert [line for line in written if " GN " in line] == ["CEST_GAINNODE GN VSS 15f"]
    assert [line for line in written if " OUT " in line] == ["CEST_OUT OUT VSS 15f"]
    assert len(written) == 7


def test_netlist_redraws_rf_and_cf():
    lines = tia_margin.study_netlist(CORE, LAYOUT, 3.085, 4.07).split("\n")
    assert "XRF GN X VSS rppd w=2e-6 l=3.085e-6 m=1 b=0" in lines
    assert "XCF GN X cap_cmim w=4.07e-6 l=4.07e-6 m=1" in lines


@pytest.mark.parametrize("old, new, says", [
    ("XRF GN X VSS rppd w=2e-6 l=4e-6", "XRF GN X VSS rppd w=2e-6 l=4.005e-6", "drawn 2 by 4.005 um"),
    ("XCF GN X cap_cmim w=3.6e-6 l=3.6e-6", "XCF GN X cap_cmim w=3.6e-6 l=3.59e-6", "drawn 3.6 by 3.59 um"),
    ("XRF GN X VSS rppd", "XRFB GN X VSS rppd", "XRF 0 times"),
    ("XCF GN X cap_cmim w=3.6e-6", "XCF GN X cap_cmim l=3.6e-6", "not drawn as the study expects"),
    (".subckt rgc_tia", ".subckt rgc_core", "0 times"),
    ("\n.ends", "\n", "no .ends"),
])
def test_netlist_fails_on_a_changed_core(old, new, says):
    assert old in CORE
    with pytest.raises(StudyError, match=says):
        tia_margin.study_netlist(CORE.replace(old, new), LAYOUT, 4.0, 3.6)


@pytest.mark.parametrize("estimate, net", [("layout", "GN"), ("layout", "OUT"), ("layout", "VCAS"),
                                           ("plan", "GN"), ("plan", "OUT")])
def test_netlist_fails_on_a_core_without_the_net(estimate, net):
    text = renamed(CORE, net, "NONE")
    assert net not in text.split() and "NONE" in text
    with pytest.raises(StudyError, match=f"has no net {net}$"):
        tia_margin.study_netlist(text, tia_margin.ESTIMATES[estimate], 4.0, 3.6)


def test_netlist_fails_on_a_repeated_capacitor():
    with pytest.raises(StudyError, match="already holds CEST_OUT"):
        tia_margin.study_netlist(CORE, LAYOUT + [("OUT", "OUT", 1.0, tia_margin.PLAN)], 4.0, 3.6)
    text = CORE.replace("\n.ends", "\nCEST_GN GN VSS 1f\n.ends")
    with pytest.raises(StudyError, match="already holds CEST_GN"):
        tia_margin.study_netlist(text, LAYOUT, 4.0, 3.6)


@pytest.mark.parametrize("femtofarads, holds", [(1e-3, True), (0.0, False), (-1e-3, False), (math.nan, False)])
def test_netlist_needs_a_positive_capacitor(femtofarads, holds):
    estimate = [("GN", "GN", femtofarads, tia_margin.PLAN)]
    if holds:
        assert added(tia_margin.study_netlist(CORE, estimate, 4.0, 3.6)) == ["CEST_GN GN VSS 0.001f"]
    else:
        with pytest.raises(StudyError, match="fF on GN"):
            tia_margin.study_netlist(CORE, estimate, 4.0, 3.6)


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def kit_law(lengths, sides):
    """rppd 2 um wide with two heads, cap_cmim by area and edge, as the kit's typical models give them."""
    return ([35.0 + 129.2247 * length for length in lengths],
            [1.5 * side * side + 0.16 * side for side in sides])


def product(code):
    return code["rf_ohm"] * code["cf_ff"]


def check_codes(codes, drawn):
    assert [code["code"] for code in codes] == [0, 1, 2, 3]
    assert codes[-1]["rf_length"] == tia_margin.RF_LENGTH and codes[-1]["cf_side"] == tia_margin.CF_SIDE
    for code in codes:
        assert abs(product(code) / (drawn["rf_ohm"] * drawn["cf_ff"]) - 1) <= 5e-3
    span = 20 * math.log10(codes[-1]["rf_ohm"] / codes[0]["rf_ohm"])
    assert 2.0 <= span <= 2.2
    steps = [20 * math.log10(high["rf_ohm"] / low["rf_ohm"]) for low, high in zip(codes, codes[1:])]
    assert max(steps) - min(steps) < 0.02


def test_codes_of_the_kit_law():
    codes, drawn = tia_margin.choose_codes(kit_law)
    check_codes(codes, drawn)
    assert drawn["heads_ohm"] == pytest.approx(35.0) and drawn["per_um_ohm"] == pytest.approx(129.2247)


def test_codes_of_lone_kit_devices(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    codes, drawn = tia_margin.choose_codes(
        lambda lengths, sides: tia_margin.measure_devices(lengths, sides, tmp_path))
    check_codes(codes, drawn)
    assert 520 < drawn["rf_ohm"] < 580 and 19 < drawn["cf_ff"] < 21


def codes_of(ohms, farads):
    return [dict(code=index, rf_ohm=ohm, cf_ff=farad) for index, (ohm, farad) in enumerate(zip(ohms, farads))]


@pytest.mark.parametrize("held, holds", [(1.0049, True), (0.9951, True), (1.0051, False), (0.9949, False)])
def test_judge_holds_the_product(held, holds):
    ohms = [550.0 * 10 ** (-(3 - code) * 0.7 / 20) for code in range(4)]
    farads = [11000.0 / ohm for ohm in ohms]
    farads[1] *= held
    if holds:
        tia_margin.judge_codes(codes_of(ohms, farads), 11000.0)
    else:
        with pytest.raises(StudyError, match="code 1 holds Rf times Cf"):
            tia_margin.judge_codes(codes_of(ohms, farads), 11000.0)


@pytest.mark.parametrize("span, holds", [(2.001, True), (2.199, True), (1.999, False), (2.201, False)])
def test_judge_holds_the_span(span, holds):
    ohms = [550.0 * 10 ** (-(3 - code) * span / 3 / 20) for code in range(4)]
    codes = codes_of(ohms, [11000.0 / ohm for ohm in ohms])
    if holds:
        assert tia_margin.judge_codes(codes, 11000.0) == pytest.approx(span)
    else:
        with pytest.raises(StudyError, match="spans"):
            tia_margin.judge_codes(codes, 11000.0)


def test_judge_needs_rf_rising():
    ohms = [550.0 * 10 ** (-(3 - code) * 0.7 / 20) for code in range(4)]
    ohms[1], ohms[2] = ohms[2], ohms[1]
    with pytest.raises(StudyError, match="does not rise"):
        tia_margin.judge_codes(codes_of(ohms, [11000.0 / ohm for ohm in ohms]), 11000.0)


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

DRAWN = tia_margin.study_netlist(CORE, LAYOUT, 4.0, 3.6)


def run_folders(tmp_path, corners=("tt",)):
    """The stored tt run of the drawn case under each corner's name, as signoff leaves it."""
    for corner in corners:
        folder = tmp_path / corner
        folder.mkdir()
        for path in (CASES / "run").iterdir():
            name = path.name.removesuffix(".txt")
            if name != "post.log":
                shutil.copy(path, folder / name)
    return tmp_path


def printed():
    lines = (CASES / "run" / "post.log.txt").read_text().split("\n")
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if line)}


def test_figures_are_those_of_the_post(tmp_path):
    found = tia_margin.corner_figures(run_folders(tmp_path), "tt", DRAWN)
    assert sorted(found) == sorted(figure for figure, *_ in tia_margin.COLUMNS)
    assert sorted(printed()) == sorted(found)
    for name, value in printed().items():
        assert found[name] == pytest.approx(value, rel=1e-5, abs=1e-6)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(StudyError, match="corner slow_hot has no run folder"):
        tia_margin.corner_figures(run_folders(tmp_path), "slow_hot", DRAWN)


def test_missing_corner_fails_the_case(tmp_path):
    folders = run_folders(tmp_path, tia_margin.CORNERS)
    assert set(tia_margin.case_table(folders, DRAWN)) == set(tia_margin.CORNERS)
    shutil.rmtree(folders / "fast_cold")
    with pytest.raises(StudyError, match="fast_cold"):
        tia_margin.case_table(folders, DRAWN)


@pytest.mark.parametrize("name", ["tia_ac.raw", "tia_op.raw", "tia_noise.raw", "cells.spice", "run.sp"])
def test_missing_file_fails(tmp_path, name):
    folders = run_folders(tmp_path)
    (folders / "tt" / name).unlink()
    with pytest.raises(StudyError, match=f"no {name}|{name}"):
        tia_margin.corner_figures(folders, "tt", DRAWN)


@pytest.mark.parametrize("name, old, new, says", [
    ("tia_ac.raw",    "Plotname: AC Analysis", "Plotname: Noise Analysis", "corner tt"),
    ("tia_ac.raw",    "No. Points: 401", "No. Points: 402", "corner tt"),
    ("tia_noise.raw", "\t0\tfrequency", "\t0\tfreq", "corner tt"),
    ("tia_op.raw",    "Values:\n 0\t", "Values:\n 0\tgarbled", "corner tt"),
    ("cells.spice",   ".ends rgc_tia", "", "has no .ends"),
])
def test_garbled_run_folder_fails(tmp_path, name, old, new, says):
    folders = run_folders(tmp_path)
    path = folders / "tt" / name
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(StudyError, match=says):
        tia_margin.corner_figures(folders, "tt", DRAWN)


@pytest.mark.parametrize("netlist", [tia_margin.study_netlist(CORE, PLAN, 4.0, 3.6),
                                     tia_margin.study_netlist(CORE, LAYOUT, 3.085, 4.07),
                                     CORE])
def test_run_of_another_netlist_fails(tmp_path, netlist):
    with pytest.raises(StudyError, match="is not the study's rgc_tia"):
        tia_margin.corner_figures(run_folders(tmp_path), "tt", netlist)


# ----------------------------------------------------------------------------
# Worst and margins
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("end, expected", [("least", ("b", 1.0)), ("greatest", ("a", 2.0))])
def test_worst_in_both_orders(end, expected):
    assert tia_margin.worst({"a": 2.0, "b": 1.0}, end) == expected
    assert tia_margin.worst({"b": 1.0, "a": 2.0}, end) == expected


def test_worst_of_equals_is_the_first_and_of_none_fails():
    assert tia_margin.worst({"b": 1.0, "a": 1.0}, "least") == ("b", 1.0)
    with pytest.raises(StudyError):
        tia_margin.worst({}, "greatest")


BOUNDS = tia_margin.limits(tomllib.loads((REPO / "signoff" / "tia.limits.toml").read_text()))


def table_with(figure, value, corner="slow_hot"):
    base = {"zt_dbohm": 52.0, "bw_ghz": 18.0, "in_avg_pa": 18.0, "peaking_db": 0.5, "gd_var_ps": 7.0,
            "power_mw": 8.0, "vce_max_v": 1.0}
    table = {name: dict(base) for name in tia_margin.CORNERS}
    table[corner][figure] = value
    return table


def column(rows, figure):
    index = 1 + [name for name, *_ in tia_margin.COLUMNS].index(figure)
    return {row[0]: row[index] for row in rows[len(tia_margin.CORNERS):]}


@pytest.mark.parametrize("figure, value, limit, aim", [
    ("bw_ghz",     15.0,  "met by 0.00",     "missed by 1.50"),
    ("bw_ghz",     14.99, "missed by 0.01",  "missed by 1.51"),
    ("bw_ghz",     16.5,  "met by 1.50",     "met by 0.00"),
    ("zt_dbohm",   50.29, "met by 0.29",     "missed by 0.01"),
    ("peaking_db", 1.501, "missed by 0.001", "missed by 0.301"),
    ("gd_var_ps",  8.01,  "met by 1.99",     "missed by 0.01"),
    ("power_mw",   9.51,  "met by 0.49",     "missed by 0.01"),
    ("vce_max_v",  1.601, "missed by 0.001", "none"),
])
def test_margins_just_past_each_bound(figure, value, limit, aim):
    found = column(tia_margin.case_rows(table_with(figure, value), BOUNDS), figure)
    assert found["Where"] == "slow_hot"
    assert (found["Against the limit"], found["Against the aim"]) == (limit, aim)


def test_far_bound_of_a_two_sided_row():
    found = column(tia_margin.case_rows(table_with("gd_var_ps", -0.5, "tt"), BOUNDS), "gd_var_ps")
    assert found["Against the limit"] == "missed at tt, -0.50"


def test_limits_are_the_corner_rows():
    assert BOUNDS["bw_ghz"] == ("bw", 15, None)
    assert BOUNDS["gd_var_ps"] == ("gd", 0, 10)
    assert BOUNDS["vce_max_v"] == ("vce", None, 1.6)
    table = tomllib.loads((REPO / "signoff" / "tia.limits.toml").read_text())
    table["spec"] = [row for row in table["spec"] if row["name"] != "noise"]
    with pytest.raises(StudyError, match="no corner row of in_avg_pa"):
        tia_margin.limits(table)


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

COMMAND = "python3 benches/tia_margin.py --out x.md"


def document(estimate, table):
    codes, drawn = tia_margin.choose_codes(kit_law)
    return tia_margin.document(estimate, codes, drawn, {"drawn": table}, BOUNDS, COMMAND).split("\n")


def test_document_names_its_generator_command_and_commit():
    first = document("layout", table_with("bw_ghz", 18.0))[0]
    assert first == (f"Generated by benches/tia_margin.py with `{COMMAND}` at commit "
                     f"{tia_margin.revision.commit(REPO)}. Do not edit this file.")
    assert re.fullmatch(r"Generated by .* at commit [0-9a-f]{7,}( with uncommitted changes)?\. Do not edit this file\.",
                        first)
    written = (REPO / "doc" / "tia_margin.md").read_text().split("\n")[0]
    assert written.startswith("Generated by benches/tia_margin.py with "
                              "`python3 benches/tia_margin.py --out doc/tia_margin.md` at commit ")


def test_document_lists_each_estimate_with_its_source():
    layout = document("layout", table_with("bw_ghz", 18.0))
    assert "| GN | OUT | 10.6 | 13.78 | extraction plus 30 % |" in layout
    assert "| OUT | none | none | 15.00 | plan, section 4.4 |" in layout
    plan = document("plan", table_with("bw_ghz", 18.0))
    assert "| gain node | GN | 15 |" in plan and "| OUT | OUT | 15 |" in plan


@pytest.mark.parametrize("figure, value, shown", [
    ("bw_ghz",    14.99, "14.99** (slow_hot)"),
    ("bw_ghz",    16.49, "16.49* (slow_hot)"),
    ("bw_ghz",    16.5,  "16.50 (slow_hot)"),
    ("vce_max_v", 1.601, "1.601** (slow_hot)"),
    ("vce_max_v", 1.6,   "1.600 (slow_hot)"),
])
def test_document_marks_worst_figures_just_past_each_bound(figure, value, shown):
    row = next(line for line in document("layout", table_with(figure, value)) if line.startswith("| as drawn |"))
    index = 1 + [name for name, *_ in tia_margin.COLUMNS].index(figure)
    assert row.strip("| ").split(" | ")[index] == shown


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

SOURCE = tomllib.loads((REPO / "signoff" / "tia.toml").read_text())


def test_configuration_copies_the_ac_bench():
    written = tomllib.loads(tia_margin.configuration(SOURCE, "layout", "code0"))
    assert written["include"] == SOURCE["include"]
    assert written["library"]["schematic"] == "build/tia_margin/layout/code0/{cell}.spice"
    assert written["bench"] == [bench for bench in SOURCE["bench"] if bench["name"] == "ac"]
    assert written["spice"] == {"init": ["set num_threads=1"]}
    assert str(tia_margin.run_folder("layout", "code0")) == "build/signoff/tia_margin_layout_code0.sim.ac/spec/ac"


def test_configuration_fails_without_the_ac_bench():
    source = dict(SOURCE, bench=[bench for bench in SOURCE["bench"] if bench["name"] != "ac"])
    with pytest.raises(StudyError, match="no bench ac"):
        tia_margin.configuration(source, "layout", "drawn")
