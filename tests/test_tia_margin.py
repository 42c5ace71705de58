# ============================================================================
# test_tia_margin.py -- margin study: netlist, codes, runs, trim, worst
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
CF     = tia_margin.CF_SIDE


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
    written = tia_margin.study_netlist(CORE, LAYOUT, 4.0, CF)
    assert [line for line in written.split("\n") if not line.startswith("CEST_")] == CORE.split("\n")
    assert added(written) == ["CEST_IN IN VSS 7.28f", "CEST_X X VSS 18.33f", "CEST_B1 B1 VSS 9.23f",
                              "CEST_C2 C2 VSS 6.5f", "CEST_B3 B3 VSS 24.18f", "CEST_C3 C3 VSS 16.9f",
                              "CEST_GN GN VSS 13.78f", "CEST_VCAS VCAS VSS 22.62f", "CEST_OUT OUT VSS 15f"]
    assert written.split("\n").index("CEST_OUT OUT VSS 15f") + 1 == written.split("\n").index(".ends")


def test_netlist_of_the_plan_puts_the_gain_node_on_gn_and_the_pin_on_out():
    written = added(tia_margin.study_netlist(CORE, PLAN, 4.0, CF))
    assert [line for line in written if " GN " in line] == ["CEST_GAINNODE GN VSS 15f"]
    assert [line for line in written if " OUT " in line] == ["CEST_OUT OUT VSS 15f"]
    assert len(written) == 7


def test_netlist_redraws_rf_and_cf():
    lines = tia_margin.study_netlist(CORE, LAYOUT, 3.085, 3.45).split("\n")
    assert "XRF GN X VSS rppd w=2e-6 l=3.085e-6 m=1 b=0" in lines
    assert "XCF GN X cap_cmim w=3.45e-6 l=3.45e-6 m=1" in lines


@pytest.mark.parametrize("old, new, says", [
    ("XRF GN X VSS rppd w=2e-6 l=4e-6", "XRF GN X VSS rppd w=2e-6 l=4.005e-6", "drawn 2 by 4.005 um"),
    ("XCF GN X cap_cmim w=3.05e-6 l=3.05e-6", "XCF GN X cap_cmim w=3.05e-6 l=3.04e-6", "drawn 3.05 by 3.04 um"),
    ("XRF GN X VSS rppd", "XRFB GN X VSS rppd", "XRF 0 times"),
    ("XCF GN X cap_cmim w=3.05e-6", "XCF GN X cap_cmim l=3.05e-6", "not drawn as the study expects"),
    ("XMS0 L0 G0 X W", "XMS0 L0 G1 X W", "no trim switch XMS0 gated by G0"),
    ("XMS1 L1 G1 X W", "XMSB L1 G1 X W", "no trim switch XMS1 gated by G1"),
    (".subckt rgc_tia", ".subckt rgc_core", "0 times"),
    ("\n.ends", "\n", "no .ends"),
])
def test_netlist_fails_on_a_changed_core(old, new, says):
    assert old in CORE
    with pytest.raises(StudyError, match=says):
        tia_margin.study_netlist(CORE.replace(old, new), LAYOUT, 4.0, CF)


@pytest.mark.parametrize("estimate, net", [("layout", "GN"), ("layout", "OUT"), ("layout", "VCAS"),
                                           ("plan", "GN"), ("plan", "OUT")])
def test_netlist_fails_on_a_core_without_the_net(estimate, net):
    text = renamed(CORE, net, "NONE")
    assert net not in text.split() and "NONE" in text
    with pytest.raises(StudyError, match=f"has no net {net}$"):
        tia_margin.study_netlist(text, tia_margin.ESTIMATES[estimate], 4.0, CF)


def test_netlist_fails_on_a_repeated_capacitor():
    with pytest.raises(StudyError, match="already holds CEST_OUT"):
        tia_margin.study_netlist(CORE, LAYOUT + [("OUT", "OUT", 1.0, tia_margin.PLAN)], 4.0, CF)
    text = CORE.replace("\n.ends", "\nCEST_GN GN VSS 1f\n.ends")
    with pytest.raises(StudyError, match="already holds CEST_GN"):
        tia_margin.study_netlist(text, LAYOUT, 4.0, CF)


@pytest.mark.parametrize("femtofarads, holds", [(1e-3, True), (0.0, False), (-1e-3, False), (math.nan, False)])
def test_netlist_needs_a_positive_capacitor(femtofarads, holds):
    estimate = [("GN", "GN", femtofarads, tia_margin.PLAN)]
    if holds:
        assert added(tia_margin.study_netlist(CORE, estimate, 4.0, CF)) == ["CEST_GN GN VSS 0.001f"]
    else:
        with pytest.raises(StudyError, match="fF on GN"):
            tia_margin.study_netlist(CORE, estimate, 4.0, CF)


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
    assert 520 < drawn["rf_ohm"] < 580 and 13.5 < drawn["cf_ff"] < 15.5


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

DRAWN = tia_margin.study_netlist(CORE, LAYOUT, 4.0, CF)
VDD   = 2.5


def stored_run(source, folder):
    """A stored tt run as signoff leaves it, without its post log."""
    folder.mkdir(parents=True)
    for path in (CASES / source).iterdir():
        name = path.name.removesuffix(".txt")
        if name != "post.log":
            shutil.copy(path, folder / name)
    return folder


def run_folders(tmp_path, corners=("tt",)):
    """The stored run of the ac bench under each corner's name."""
    for corner in corners:
        stored_run("run", tmp_path / corner)
    return tmp_path


def set_op_value(path, vector, value):
    """The op raw file with one vector's value replaced; the values follow the variables one a line."""
    lines = path.read_text().split("\n")
    index = next(int(words[0]) for words in (line.split() for line in lines[:lines.index("Values:")])
                 if len(words) == 3 and words[1] == vector)
    number = lines.index("Values:") + 1 + index
    head, _, _ = lines[number].rpartition("\t")
    lines[number] = f"{head}\t{value:.15e}"
    path.write_text("\n".join(lines))


def code_folders(tmp_path, corners=("tt",), codes=tia_margin.TRIM_CODES, name="{corner}_trim_{code}.0"):
    """The stored code 0 run under each corner and code, its gates set to the code's levels."""
    for corner in corners:
        for code in codes:
            run = stored_run("run_code0", tmp_path / name.format(corner=corner, code=code))
            for bit, (_, gate) in enumerate(tia_margin.SWITCHES):
                set_op_value(run / "tia_op.raw", f"v(xdut.{gate.lower()})", VDD * ((code >> bit) & 1))
    return tmp_path


# The post logs were printed when the delay span stopped at 14.79 GHz. Each
# run's tia_span.raw comes from ngspice run again on its deck with the span's
# one-point analysis added, which wrote the other raw files again to the digit.
# The span's end at 15 GHz moves the delay figure to these values.
SPAN_MOVED = {"run": {"gd_var_ps": 9.0305}, "run_code0": {"gd_var_ps": 6.63549}}


def printed(source="run"):
    lines = (CASES / source / "post.log.txt").read_text().split("\n")
    found = {name: float(value) for name, value in (line.split(" = ") for line in lines if line)}
    return dict(found, **SPAN_MOVED[source])


@pytest.mark.parametrize("source, code", [("run", None), ("run_code0", 0)])
def test_figures_are_those_of_the_post(tmp_path, source, code):
    stored_run(source, tmp_path / tia_margin_run(code))
    found = tia_margin.corner_figures(tmp_path, "tt", DRAWN, code)
    assert sorted(found) == sorted(figure for figure, *_ in tia_margin.COLUMNS)
    assert sorted(printed(source)) == sorted(found)
    for name, value in printed(source).items():
        assert found[name] == pytest.approx(value, rel=1e-5, abs=1e-6)


def tia_margin_run(code, corner="tt"):
    return corner if code is None else f"{corner}_trim_{code}.0"


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(StudyError, match="corner slow_hot has no run folder"):
        tia_margin.corner_figures(run_folders(tmp_path), "slow_hot", DRAWN)
    with pytest.raises(StudyError, match="corner tt at code 2 has 0 run folders"):
        tia_margin.corner_figures(code_folders(tmp_path / "codes", codes=(0, 1, 3)), "tt", DRAWN, 2)


def test_missing_corner_fails_the_case(tmp_path):
    folders = run_folders(tmp_path, tia_margin.CORNERS)
    assert set(tia_margin.case_table(folders, DRAWN)) == set(tia_margin.CORNERS)
    shutil.rmtree(folders / "fast_cold")
    with pytest.raises(StudyError, match="fast_cold"):
        tia_margin.case_table(folders, DRAWN)


def test_legs_are_read_at_every_code_and_corner(tmp_path):
    folders = code_folders(tmp_path, tia_margin.CORNERS)
    tables = tia_margin.legs_tables(folders, DRAWN)
    assert sorted(tables) == [0, 1, 2, 3]
    assert all(sorted(table) == sorted(tia_margin.CORNERS) for table in tables.values())
    shutil.rmtree(folders / "slow_cold_trim_2.0")
    with pytest.raises(StudyError, match="corner slow_cold at code 2 has 0 run folders"):
        tia_margin.legs_tables(folders, DRAWN)


@pytest.mark.parametrize("name", ["tt_trim_1", "tt_trim_1.00"])
def test_code_run_takes_the_swept_value_with_or_without_decimals(tmp_path, name):
    code_folders(tmp_path, codes=(1,), name=name)
    assert tia_margin.code_run(tmp_path, "tt", 1) == tmp_path / name


@pytest.mark.parametrize("names, says", [
    (["tt_trim_1", "tt_trim_1.0"], "code 1 has 2 run folders"),
    (["tt_trim_1.0", "tt_trim_5.0"], r"runs at trim \[5\], which is no code"),
    (["slow_hot_trim_1.0"], "code 1 has 0 run folders"),
    (["tt_trim_1.5"], "code 1 has 0 run folders"),
])
def test_code_run_needs_one_folder_of_a_code(tmp_path, names, says):
    for name in names:
        (tmp_path / name).mkdir()
    with pytest.raises(StudyError, match=says):
        tia_margin.code_run(tmp_path, "tt", 1)


@pytest.mark.parametrize("source, code", [("run", None), ("run_code0", 0)])
@pytest.mark.parametrize("name", ["tia_ac.raw", "tia_span.raw", "tia_op.raw", "tia_noise.raw", "cells.spice", "run.sp"])
def test_missing_file_fails(tmp_path, source, code, name):
    run = stored_run(source, tmp_path / tia_margin_run(code))
    (run / name).unlink()
    with pytest.raises(StudyError, match=f"no {name}|{name}"):
        tia_margin.corner_figures(tmp_path, "tt", DRAWN, code)


@pytest.mark.parametrize("source, code", [("run", None), ("run_code0", 0)])
@pytest.mark.parametrize("name, old, new, says", [
    ("tia_ac.raw",    "Plotname: AC Analysis", "Plotname: Noise Analysis", "corner tt"),
    ("tia_ac.raw",    "No. Points: 401", "No. Points: 402", "corner tt"),
    ("tia_noise.raw", "\t0\tfrequency", "\t0\tfreq", "corner tt"),
    ("tia_op.raw",    "Values:\n 0\t", "Values:\n 0\tgarbled", "corner tt"),
    ("tia_op.raw",    "\tv(xdut.g1)\t", "\tv(xdut.gate1)\t", r"corner tt.*no vector v\(xdut.g1\)"),
    ("cells.spice",   ".ends rgc_tia", "", "has no .ends"),
])
def test_garbled_run_folder_fails(tmp_path, source, code, name, old, new, says):
    path = stored_run(source, tmp_path / tia_margin_run(code)) / name
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(StudyError, match=says):
        tia_margin.corner_figures(tmp_path, "tt", DRAWN, code)


@pytest.mark.parametrize("netlist", [tia_margin.study_netlist(CORE, PLAN, 4.0, CF),
                                     tia_margin.study_netlist(CORE, LAYOUT, 3.085, 3.45),
                                     CORE])
def test_run_of_another_netlist_fails(tmp_path, netlist):
    with pytest.raises(StudyError, match="is not the study's rgc_tia"):
        tia_margin.corner_figures(run_folders(tmp_path), "tt", netlist)


# ----------------------------------------------------------------------------
# Gates of the switches
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset, holds", [(0.99e-3, True), (-0.99e-3, True), (1.01e-3, False), (-1.01e-3, False)])
def test_gates_of_the_ac_bench_stand_at_the_code_with_both_legs_off(tmp_path, offset, holds):
    run = run_folders(tmp_path) / "tt"
    set_op_value(run / "tia_op.raw", "v(xdut.g1)", VDD + offset)
    if holds:
        tia_margin.corner_figures(tmp_path, "tt", DRAWN)
    else:
        with pytest.raises(StudyError, match="corner tt: G1 is at .* V, not at 2.5 V of code 3"):
            tia_margin.corner_figures(tmp_path, "tt", DRAWN)


@pytest.mark.parametrize("level, holds", [(0.99e-3, True), (1.01e-3, False), (-1.01e-3, False)])
def test_gate_of_a_leg_on_stands_at_zero(tmp_path, level, holds):
    run = stored_run("run_code0", tmp_path / "tt_trim_0.0")
    set_op_value(run / "tia_op.raw", "v(xdut.g0)", level)
    if holds:
        tia_margin.corner_figures(tmp_path, "tt", DRAWN, 0)
    else:
        with pytest.raises(StudyError, match="corner tt at code 0: G0 is at .* V, not at 0 V of code 0"):
            tia_margin.corner_figures(tmp_path, "tt", DRAWN, 0)


@pytest.mark.parametrize("ran, asked, says", [(0, 1, "G0 is at 0 V, not at 2.5 V of code 1"),
                                              (0, 2, "G1 is at 0 V, not at 2.5 V of code 2"),
                                              (3, 0, "G0 is at 2.5 V, not at 0 V of code 0"),
                                              (2, 1, "G0 is at 0 V, not at 2.5 V of code 1")])
def test_run_of_another_code_fails(tmp_path, ran, asked, says):
    code_folders(tmp_path, codes=(ran,), name=f"tt_trim_{asked}.0")
    with pytest.raises(StudyError, match=f"code {asked}: {says}"):
        tia_margin.corner_figures(tmp_path, "tt", DRAWN, asked)


def test_ac_run_is_not_taken_for_a_code_with_a_leg_on(tmp_path):
    stored_run("run", tmp_path / "tt_trim_1.0")
    with pytest.raises(StudyError, match="G1 is at 2.5 V, not at 0 V of code 1"):
        tia_margin.corner_figures(tmp_path, "tt", DRAWN, 1)


# ----------------------------------------------------------------------------
# Span and steps
# ----------------------------------------------------------------------------

TRIM_BOUNDS = tia_margin.trim_limits(tomllib.loads((REPO / "signoff" / "tia.limits.toml").read_text()))


def levels_of(steps, base=51.0):
    levels = {0: base}
    for code, step in enumerate(steps, 1):
        levels[code] = levels[code - 1] + step
    return levels


def legs_of(levels, corner="slow_hot", others=(0.6, 0.6, 0.6)):
    """Code tables whose zt follows the levels at one corner and even steps elsewhere."""
    even = levels_of(others)
    return {code: {name: {"zt_dbohm": (levels if name == corner else even)[code]} for name in tia_margin.CORNERS}
            for code in tia_margin.TRIM_CODES}


def test_steps_follow_the_code_numbers():
    found = tia_margin.trim_figures(levels_of([0.6, 0.7, 0.5]))
    assert found["steps_db"] == pytest.approx([0.6, 0.7, 0.5])
    assert found["span_db"] == pytest.approx(1.8)
    assert (found["step_min_db"], found["step_max_db"]) == (pytest.approx(0.5), pytest.approx(0.7))


def test_steps_keep_code_order_whatever_the_order_of_the_table():
    levels = levels_of([0.6, 0.7, 0.5])
    shuffled = {code: levels[code] for code in (3, 1, 0, 2)}
    assert tia_margin.trim_figures(shuffled) == tia_margin.trim_figures(levels)


def test_code_out_of_order_gives_a_negative_step_that_misses():
    found = tia_margin.trim_figures({0: 53.0, 1: 53.6, 2: 53.4, 3: 54.9})
    assert found["steps_db"] == pytest.approx([0.6, -0.2, 1.5])
    assert found["step_min_db"] == pytest.approx(-0.2)
    legs = legs_of({0: 53.0, 1: 53.6, 2: 53.4, 3: 54.9}, others=(0.65, 0.65, 0.65))
    _, judged_rows = tia_margin.trim_rows(tia_margin.trim_table(legs), TRIM_BOUNDS)
    assert [row[5] for row in judged_rows] == ["met by 0.100", "missed by 0.500", "missed by 0.700"]


def test_reversed_codes_give_a_negative_span():
    found = tia_margin.trim_figures({0: 54.8, 1: 54.2, 2: 53.6, 3: 53.0})
    assert found["span_db"] == pytest.approx(-1.8)
    assert max(found["steps_db"]) < 0


@pytest.mark.parametrize("levels, says", [({0: 51.0, 1: 51.6, 2: 52.2}, r"codes \[0, 1, 2\]"),
                                          ({0: 51.0, 1: 51.6, 2: 52.2, 3: 52.8, 4: 53.4}, r"codes \[0, 1, 2, 3, 4\]"),
                                          ({0: 51.0, 1: math.nan, 2: 52.2, 3: 52.8}, "nan")])
def test_steps_need_each_code_once_and_a_number(levels, says):
    with pytest.raises(StudyError, match=says):
        tia_margin.trim_figures(levels)


@pytest.mark.parametrize("steps, figure, words", [
    ([0.6, 0.6, 0.601],     "span_db",     "met by 0.001"),
    ([0.6, 0.6, 0.599],     "span_db",     "missed by 0.001"),
    ([0.301, 0.75, 0.75],   "step_min_db", "met by 0.001"),
    ([0.75, 0.299, 0.75],   "step_min_db", "missed by 0.001"),
    ([0.5, 0.5, 0.799],     "step_max_db", "met by 0.001"),
    ([0.801, 0.5, 0.5],     "step_max_db", "missed by 0.001"),
])
def test_span_and_steps_just_past_each_limit(steps, figure, words):
    trims = tia_margin.trim_table(legs_of(levels_of(steps), others=(0.65, 0.65, 0.65)))
    _, judged_rows = tia_margin.trim_rows(trims, TRIM_BOUNDS)
    row = judged_rows[[name for name, *_ in tia_margin.TRIM_COLUMNS].index(figure)]
    assert (row[2], row[5]) == ("slow_hot", words)


@pytest.mark.parametrize("corner", ["tt", "fast_hot"])
def test_span_and_steps_take_the_worst_corner_first_or_last(corner):
    trims = tia_margin.trim_table(legs_of(levels_of([0.31, 0.75, 0.75]), corner, others=(0.65, 0.65, 0.65)))
    _, judged_rows = tia_margin.trim_rows(trims, TRIM_BOUNDS)
    assert [row[1:3] for row in judged_rows] == [["1.810", corner], ["0.310", corner], ["0.750", corner]]


def test_trim_limits_are_the_rows_of_the_trim_bench():
    assert TRIM_BOUNDS == {"span_db": ("trim_span", 1.8, None), "step_min_db": ("trim_step_min", 0.3, None),
                           "step_max_db": ("trim_step_max", None, 0.8)}
    table = tomllib.loads((REPO / "signoff" / "tia.limits.toml").read_text())
    table["spec"] = [row for row in table["spec"] if row["name"] != "trim_step_max"]
    with pytest.raises(StudyError, match="no row of trim.step_max_db"):
        tia_margin.trim_limits(table)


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


LIMITS_TABLE = tomllib.loads((REPO / "signoff" / "tia.limits.toml").read_text())
BOUNDS       = tia_margin.limits(LIMITS_TABLE)
ALL_BOUNDS   = tia_margin.all_limits(LIMITS_TABLE)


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
    ("gd_var_ps",  10.01, "missed by 0.01",  "missed by 2.01"),
    ("power_mw",   9.51,  "met by 0.49",     "missed by 0.01"),
    ("vce_max_v",  1.601, "missed by 0.001", "none"),
])
@pytest.mark.parametrize("bench", ["ac", "codes"])
def test_margins_just_past_each_bound(figure, value, limit, aim, bench):
    found = column(tia_margin.case_rows(table_with(figure, value), ALL_BOUNDS[bench]), figure)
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


def test_code_limits_are_the_rows_at_every_code_with_power_and_vce_from_the_corners():
    codes = ALL_BOUNDS["codes"]
    assert codes["bw_ghz"] == ("bw_codes", 15, None)
    assert codes["gd_var_ps"] == ("gd_codes", 0, 10)
    assert codes["power_mw"] == ("power", 0, 10)
    assert codes["vce_max_v"] == ("vce", None, 1.6)


@pytest.mark.parametrize("edit, says", [
    (lambda rows: [row for row in rows if row["name"] != "gd_codes"], "no row of codes.gd_var_ps"),
    (lambda rows: [dict(row, at={"trim": [0, 3]}) if row["name"] == "bw_codes" else row for row in rows],
     r"holds bw_codes at trim \[0, 3\]"),
    (lambda rows: [dict(row, name="zt_trim") if row["name"] == "zt_codes" else row for row in rows],
     "names codes.zt_dbohm zt_trim"),
])
def test_code_limits_fail_on_a_changed_row(edit, says):
    table = tomllib.loads((REPO / "signoff" / "tia.limits.toml").read_text())
    table["spec"] = edit(table["spec"])
    with pytest.raises(StudyError, match=says):
        tia_margin.code_limits(table)


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

TITLES = {"drawn": "as drawn", "code0": "code 0", "code1": "code 1"}


def summary(tables, lowest="code0"):
    rows, limits_missed, aims_met, aims_missed = tia_margin.part_summary(tables, BOUNDS, TITLES, lowest)
    return {row[0]: row for row in rows}, limits_missed, aims_met, aims_missed


def test_summary_of_a_part_that_meets_everything():
    rows, limits_missed, aims_met, aims_missed = summary({"drawn": table_with("bw_ghz", 18.0),
                                                          "code0": table_with("bw_ghz", 17.0)})
    assert (limits_missed, aims_missed) == ([], [])
    assert aims_met == ["zt", "bw", "noise", "peaking", "gd", "power"]
    assert rows["bw, GHz"][1:6] == ["17.00", "code 0, slow_hot", "bw", "at least 15", "met by 2.00"]


@pytest.mark.parametrize("order", [("drawn", "code0"), ("code0", "drawn")])
def test_summary_takes_the_worst_case_in_both_orders(order):
    tables = {"drawn": table_with("gd_var_ps", 10.01, "fast_cold"), "code0": table_with("gd_var_ps", 9.0)}
    rows, limits_missed, _, aims_missed = summary({case: tables[case] for case in order})
    assert rows["gd, ps"][1:3] == ["10.01", "as drawn, fast_cold"]
    assert rows["gd, ps"][5] == "missed by 0.01"
    assert (limits_missed, aims_missed) == (["gd"], ["gd"])


def test_summary_judges_the_zt_aim_at_the_lowest_code_only():
    tables = {"drawn": table_with("zt_dbohm", 50.2), "code0": table_with("zt_dbohm", 50.31)}
    rows, limits_missed, aims_met, aims_missed = summary(tables)
    assert rows["zt, dBOhm"][1:3] == ["50.20", "as drawn, slow_hot"]
    assert rows["zt, dBOhm"][7:] == ["50.31 (code 0, slow_hot)", "met by 0.01"]
    assert limits_missed == [] and "zt" in aims_met
    rows, _, _, aims_missed = summary({"drawn": table_with("zt_dbohm", 52.0), "code0": table_with("zt_dbohm", 50.29)})
    assert rows["zt, dBOhm"][8] == "missed by 0.01" and aims_missed == ["zt"]


def test_summary_judges_the_power_aim_at_fast_hot_only():
    tables = {"drawn": table_with("power_mw", 9.9, "tt"), "code0": table_with("power_mw", 9.5, "fast_hot")}
    rows, limits_missed, aims_met, _ = summary(tables)
    assert rows["power, mW"][1:3] == ["9.90", "as drawn, tt"]
    assert rows["power, mW"][7:] == ["9.50 (code 0, fast_hot)", "met by 0.00"]
    assert "power" in aims_met
    tables["code0"] = table_with("power_mw", 9.51, "fast_hot")
    assert summary(tables)[3] == ["power"]


def test_summary_of_the_legs_adds_the_span_and_steps():
    legs = {code: table_with("bw_ghz", 18.0) for code in tia_margin.TRIM_CODES}
    trims = tia_margin.trim_table(legs_of(levels_of([0.6, 0.6, 0.599]), others=(0.65, 0.65, 0.65)))
    rows, limits_missed, _, _ = tia_margin.part_summary(legs, ALL_BOUNDS["codes"],
                                                        {code: f"code {code}" for code in legs}, 0, trims,
                                                        TRIM_BOUNDS)
    assert [row[3] for row in rows] == ["zt_codes", "bw_codes", "noise_codes", "peaking_codes", "gd_codes", "power",
                                        "vce", "trim_span", "trim_step_min", "trim_step_max"]
    assert rows[7][1:6] == ["1.799", "slow_hot", "trim_span", "at least 1.8", "missed by 0.001"]
    assert limits_missed == ["trim_span"]


@pytest.mark.parametrize("missed, met, missed_aims, words", [
    ([], ["zt", "bw"], [], "With the legs, every row of signoff/tia.limits.toml in the table below is met. "
                           "Every aim of issue 15 is met."),
    (["gd"], ["zt"], ["bw", "gd"], "With the legs, the row gd of signoff/tia.limits.toml is missed, and every other "
                                   "row is met. Of the aims of issue 15, zt is met and bw and gd are missed."),
    (["gd", "bw"], [], ["bw"], "With the legs, the rows gd and bw of signoff/tia.limits.toml are missed, and every "
                               "other row is met. Every aim of issue 15 is missed."),
])
def test_summary_words(missed, met, missed_aims, words):
    assert tia_margin.summary_words("the legs", missed, met, missed_aims) == words


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

COMMAND = "python3 studies/tia_margin.py --out x.md"


def document(estimate, table, legs=None):
    """The document with every switch-free case at the table and the legs at theirs."""
    codes, drawn = tia_margin.choose_codes(kit_law)
    tables = {case: table for case in tia_margin.case_names()}
    legs = legs or legs_with(table_with("bw_ghz", 18.0))
    return tia_margin.document(estimate, codes, drawn, tables, legs, ALL_BOUNDS, COMMAND).split("\n")


def legs_with(table, steps=(0.6, 0.6, 0.6)):
    levels = levels_of(steps)
    legs = {}
    for code in tia_margin.TRIM_CODES:
        legs[code] = {corner: dict(table[corner], zt_dbohm=levels[code]) for corner in tia_margin.CORNERS}
    return legs


def test_document_names_its_generator_command_and_commit():
    first = document("layout", table_with("bw_ghz", 18.0))[0]
    assert first == (f"Generated by studies/tia_margin.py with `{COMMAND}` at commit "
                     f"{tia_margin.revision.commit(REPO)}. Do not edit this file.")
    assert re.fullmatch(r"Generated by .* at commit [0-9a-f]{7,}( with uncommitted changes)?\. Do not edit this file\.",
                        first)
    written = (REPO / "doc" / "tia_margin.md").read_text().split("\n")[0]
    assert written.startswith("Generated by studies/tia_margin.py with "
                              "`python3 studies/tia_margin.py --out doc/tia_margin.md` at commit ")


def test_document_lists_each_estimate_with_its_source():
    layout = document("layout", table_with("bw_ghz", 18.0))
    assert "| GN | OUT | 10.6 | 13.78 | extraction plus 30 % |" in layout
    assert "| OUT | none | none | 15.00 | plan, section 4.4 |" in layout
    assert not any(re.match(r"\| (L0|L1|G0|G1|W) \|", line) for line in layout)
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
    index = 1 + [name for name, *_ in tia_margin.COLUMNS].index(figure)
    lines = document("layout", table_with(figure, value), legs_with(table_with(figure, value)))
    row = next(line for line in lines if line.startswith("| as drawn |"))
    assert row.strip("| ").split(" | ")[index] == shown
    row = next(line for line in lines if line.startswith("| code 2 |"))
    assert row.strip("| ").split(" | ")[index] == shown


def test_document_gives_the_legs_their_tables_and_the_span():
    lines = document("layout", table_with("bw_ghz", 18.0), legs_with(table_with("gd_var_ps", 10.01), (0.6, 0.7, 0.5)))
    for title in ("## 2. Limits and aims met", "### 2.2 Trim legs", "## 7. Figures with the trim legs",
                  "### 7.1 Code 0", "### 7.4 Code 3", "## 8. Worst figures with the trim legs",
                  "## 9. Span and steps with the trim legs"):
        assert title in lines
    assert "The table below gives code 1, with the leg L1 on." in lines
    assert "The table below gives code 3, with both legs off." in lines
    assert "| tt | 51.000 | 51.600 | 52.300 | 52.800 | 0.600 | 0.700 | 0.500 | 1.800 |" in lines
    assert "| least step, dB | 0.500 | tt | trim_step_min | at least 0.3 | met by 0.200 |" in lines
    text = " ".join(lines)
    assert "With the trim legs, the row gd_codes of signoff/tia.limits.toml is missed" in text
    assert "The span runs from 1.800 to 1.800 dB and the steps from 0.500 to 0.700 dB." in text


@pytest.mark.parametrize("code, words", [(0, "both legs on"), (1, "the leg L1 on"), (2, "the leg L0 on"),
                                         (3, "both legs off")])
def test_legs_of_each_code(code, words):
    assert tia_margin.legs_words(code) == words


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


def test_configuration_of_the_legs_copies_the_codes_bench():
    written = tomllib.loads(tia_margin.configuration(SOURCE, "layout", "legs", "codes"))
    assert written["library"]["schematic"] == "build/tia_margin/layout/legs/{cell}.spice"
    assert written["bench"] == [bench for bench in SOURCE["bench"] if bench["name"] == "codes"]
    assert str(tia_margin.run_folder("layout", "legs", "codes")) == \
        "build/signoff/tia_margin_layout_legs.sim.codes/spec/codes"


@pytest.mark.parametrize("bench", ["ac", "codes"])
def test_configuration_fails_without_its_bench(bench):
    source = dict(SOURCE, bench=[entry for entry in SOURCE["bench"] if entry["name"] != bench])
    with pytest.raises(StudyError, match=f"no bench {bench}"):
        tia_margin.configuration(source, "layout", "drawn", bench)
