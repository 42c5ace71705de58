# ============================================================================
# test_tia_photo.py -- photocurrent study: deck, run folders, held current
# ============================================================================

import shutil
import tomllib
from pathlib import Path

import pytest

from scripts import load

REPO  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "tia_photo"

tia_photo  = load("tia_photo")
tia_ac     = load("tia_ac")
StudyError = tia_photo.StudyError

BENCH    = (CASES / "bench.spice").read_text()
SOURCE   = tomllib.loads((REPO / "signoff" / "tia.toml").read_text())
LIMITS   = tomllib.loads((REPO / "signoff" / "tia.limits.toml").read_text())
BOUNDS   = tia_photo.limits(LIMITS)
CURRENTS = tia_photo.CURRENTS_UA

# Figures of a step that holds every row
HOLDING = {"zt_dbohm":   52.0,
           "bw_ghz":     18.0,
           "in_avg_pa":  18.0,
           "peaking_db": 0.5,
           "gd_var_ps":  7.0,
           "power_mw":   8.0,
           "vce_max_v":  1.0}


# ----------------------------------------------------------------------------
# Deck and configuration
# ----------------------------------------------------------------------------

def test_deck_sets_iin_by_the_parameter():
    written = tia_photo.photo_deck(BENCH).split("\n")
    lines = BENCH.split("\n")
    changed = [(old, new) for old, new in zip(lines, written) if old != new]
    assert len(written) == len(lines)
    assert changed == [("IIN 0 IN dc 0 ac 1", "IIN 0 IN dc {iph} ac 1")]


@pytest.mark.parametrize("old, new, says", [
    ("IIN 0 IN dc 0 ac 1", "IPD 0 IN dc 0 ac 1", "IIN 0 times"),
    ("IIN 0 IN dc 0 ac 1", "IIN 0 IN dc 0 ac 1\nIIN 0 IN dc 0 ac 1", "IIN 2 times"),
    ("IIN 0 IN dc 0 ac 1", "IIN 0 IN dc 1u ac 1", "DC value 1u, not 0"),
    ("IIN 0 IN dc 0 ac 1", "IIN 0 IN dc O ac 1", "not a number"),
    ("IIN 0 IN dc 0 ac 1", "IIN IN 0 dc 0 ac 1", "not drawn as the study expects"),
    (".end", ".param iph=0\n.end", "already names iph"),
])
def test_deck_fails_on_a_changed_bench(old, new, says):
    assert old in BENCH
    with pytest.raises(StudyError, match=says):
        tia_photo.photo_deck(BENCH.replace(old, new, 1))


def test_configuration_runs_the_ac_bench_on_the_photo_deck():
    written = tomllib.loads(tia_photo.configuration(SOURCE))
    bench = next(bench for bench in SOURCE["bench"] if bench["name"] == "ac")
    assert written["include"] == SOURCE["include"]
    assert written["library"] == SOURCE["library"]
    assert written["bench"] == [dict(bench, deck="build/tia_photo/tia_photo_tb.spice")]
    assert written["spice"] == {"options": "itl1=1000", "init": ["set num_threads=1"]}


def test_configuration_fails_without_the_ac_bench():
    source = dict(SOURCE, bench=[bench for bench in SOURCE["bench"] if bench["name"] != "ac"])
    with pytest.raises(StudyError, match="no bench ac"):
        tia_photo.configuration(source)


def test_limits_are_the_corner_rows_of_the_file():
    rows = {row["figure"]: row for row in LIMITS["spec"]
            if row["figure"].startswith("ac.") and not row.get("samples")}
    assert list(BOUNDS) == [figure for figure, _, _ in tia_photo.ROWS]
    for figure, (name, least, most, unit) in BOUNDS.items():
        row = rows[f"ac.{figure}"]
        assert (name, least, most, unit) == (row["name"], row.get("min"), row.get("max"), row["unit"])


@pytest.mark.parametrize("dropped, says", [("noise", "no corner row of in_avg_pa"), ("vce", "no corner row of vce")])
def test_limits_fail_without_a_row(dropped, says):
    table = dict(LIMITS, spec=[row for row in LIMITS["spec"] if row["name"] != dropped])
    with pytest.raises(StudyError, match=says):
        tia_photo.limits(table)


def test_polarities_give_the_sign_of_iin():
    assert tia_photo.parameter_values("out_of_in")[:3] == ["0", "-10u", "-20u"]
    assert tia_photo.parameter_values("into_in")[-1] == "500u"
    assert len(tia_photo.parameter_values("into_in")) == len(CURRENTS)
    with pytest.raises(StudyError, match="no polarity"):
        tia_photo.parameter_values("out")


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def value_of(polarity, current):
    return tia_photo.parameter_values(polarity)[CURRENTS.index(current)]


def run_folders(tmp_path, polarity="out_of_in", corner="tt", currents=CURRENTS):
    """The stored run under one folder per current, each deck set to its current, as signoff names them."""
    # The stored run is written by hand with no phase. Its tia_span.raw holds the magnitude at 15 GHz
    # interpolated in dB against log frequency between the 10 and 20 GHz points of its tia_ac.raw.
    for current in currents:
        value = value_of(polarity, current)
        folder = tmp_path / f"{corner}_iph_{value}"
        folder.mkdir()
        for path in (CASES / "run").iterdir():
            shutil.copy(path, folder / path.name.removesuffix(".txt"))
        deck = folder / "run.sp"
        deck.write_text(deck.read_text().replace("iph=-100u", f"iph={value}"))
    return tmp_path


def test_runs_are_read_by_the_bench(tmp_path):
    steps = tia_photo.read_runs(run_folders(tmp_path, "into_in"), "into_in", "tt")
    assert sorted(steps) == list(CURRENTS)
    expected = tia_ac.figures(tmp_path / "tt_iph_100u")
    assert all(found == expected for found in steps.values())
    assert (expected["zt_dbohm"], expected["in_avg_pa"], expected["vce_max_v"]) == pytest.approx((60.0, 10.0, 1.3))


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(StudyError, match="slow_hot out of IN has no run folder"):
        tia_photo.read_runs(tmp_path / "none", "out_of_in", "slow_hot")


def test_missing_current_fails(tmp_path):
    folders = run_folders(tmp_path, currents=[current for current in CURRENTS if current != 150])
    with pytest.raises(StudyError, match="has no run of 150 uA"):
        tia_photo.read_runs(folders, "out_of_in", "tt")


@pytest.mark.parametrize("name", ["tia_ac.raw", "tia_span.raw", "tia_op.raw", "tia_noise.raw", "cells.spice", "run.sp"])
def test_missing_file_fails(tmp_path, name):
    folders = run_folders(tmp_path)
    (folders / "tt_iph_-50u" / name).unlink()
    with pytest.raises(StudyError, match=f"(tt, 50 uA out of IN: |tt_iph_-50u).*{name}"):
        tia_photo.read_runs(folders, "out_of_in", "tt")


@pytest.mark.parametrize("name, old, new, says", [
    ("tia_ac.raw",    "Plotname: AC Analysis", "Plotname: Noise Analysis", "not 'ac analysis'"),
    ("tia_ac.raw",    "No. Points: 6", "No. Points: 7", "expected 21"),
    ("tia_noise.raw", "\t0\tfrequency", "\t0\tfreq", "no vector frequency"),
    ("tia_op.raw",    "Values:\n 0\t", "Values:\n 0\tgarbled", "not a number"),
    ("run.sp",        ".param iph=-50u\n.include", ".param iph=-5o0u\n.include", "is not a number"),
    ("run.sp",        ".param iph=-50u\n.include", ".param iph=-20u\n.include", "sets iph to -20u, -50u"),
    ("run.sp",        "iph=-50u", "iph=-30u", "no current of the list out of IN"),
    ("run.sp",        "iph=-50u", "iph=50u", "no current of the list out of IN"),
    ("run.sp",        "dc {iph}", "dc 0", "does not drive IIN by"),
])
def test_garbled_run_fails(tmp_path, name, old, new, says):
    folders = run_folders(tmp_path)
    path = folders / "tt_iph_-50u" / name
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new))
    with pytest.raises(StudyError, match=says):
        tia_photo.read_runs(folders, "out_of_in", "tt")


def test_unset_parameter_fails(tmp_path):
    folders = run_folders(tmp_path)
    path = folders / "tt_iph_-50u" / "run.sp"
    path.write_text("\n".join(line for line in path.read_text().split("\n") if "iph=" not in line))
    with pytest.raises(StudyError, match="sets no iph"):
        tia_photo.read_runs(folders, "out_of_in", "tt")


def test_two_runs_of_one_current_fail(tmp_path):
    folders = run_folders(tmp_path)
    shutil.copytree(folders / "tt_iph_-50u", folders / "tt_iph_-50u_again")
    with pytest.raises(StudyError, match="two runs of 50 uA"):
        tia_photo.read_runs(folders, "out_of_in", "tt")


def test_run_of_another_corner_fails(tmp_path):
    folders = run_folders(tmp_path)
    (folders / "tt_iph_-50u").rename(folders / "fast_hot_iph_-50u")
    with pytest.raises(StudyError, match="is not a run at tt"):
        tia_photo.read_runs(folders, "out_of_in", "tt")


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def past_each_limit():
    """Each bound of each row, read from the limits file, and a value 0.001 beyond it."""
    cases = []
    for figure, (name, least, most, _) in BOUNDS.items():
        if least is not None:
            cases += [(figure, least, None), (figure, least - 1e-3, name)]
        if most is not None:
            cases += [(figure, most, None), (figure, most + 1e-3, name)]
    return cases


@pytest.mark.parametrize("figure, value, missed", past_each_limit())
def test_just_past_each_limit_fails_that_row(figure, value, missed):
    found = dict(HOLDING, **{figure: value})
    assert tia_photo.failing_rows(found, BOUNDS) == ([missed] if missed else [])


def test_every_row_holds_in_the_holding_step():
    assert tia_photo.failing_rows(HOLDING, BOUNDS) == []


def test_rows_fail_in_the_order_of_the_table():
    found = dict(HOLDING, vce_max_v=2.0, bw_ghz=1.0, gd_var_ps=20.0)
    assert tia_photo.failing_rows(found, BOUNDS) == ["bw", "gd", "vce"]


def test_figure_not_a_number_fails():
    with pytest.raises(StudyError, match="gd_var_ps is nan"):
        tia_photo.failing_rows(dict(HOLDING, gd_var_ps=float("nan")), BOUNDS)


def test_missing_figure_fails():
    found = {name: value for name, value in HOLDING.items() if name != "gd_var_ps"}
    with pytest.raises(StudyError, match="no gd_var_ps"):
        tia_photo.failing_rows(found, BOUNDS)


def steps_with(misses, order=CURRENTS):
    """Holding steps, with the figures of MISSES (current to changed figures) replaced, in the given order."""
    return {current: dict(HOLDING, **misses.get(current, {})) for current in order}


@pytest.mark.parametrize("order", [CURRENTS, tuple(reversed(CURRENTS))])
def test_held_current_in_both_orders(order):
    steps = steps_with({200: dict(bw_ghz=14.0), 400: dict(gd_var_ps=12.0)}, order)
    assert tia_photo.held_current(steps, BOUNDS) == dict(held=150, first=200, rows=["bw"])


@pytest.mark.parametrize("order", [CURRENTS, tuple(reversed(CURRENTS))])
def test_held_current_stops_at_a_small_fail_followed_by_passes(order):
    steps = steps_with({10: dict(gd_var_ps=10.5)}, order)
    assert tia_photo.held_current(steps, BOUNDS) == dict(held=0, first=10, rows=["gd"])


def test_held_current_with_every_step_holding_is_the_last():
    assert tia_photo.held_current(steps_with({}), BOUNDS) == dict(held=500, first=None, rows=[])


def test_no_passing_current_gives_zero_with_the_row():
    steps = steps_with({current: dict(gd_var_ps=11.0, vce_max_v=1.7) for current in CURRENTS})
    assert tia_photo.held_current(steps, BOUNDS) == dict(held=0, first=0, rows=["gd", "vce"])


def test_no_step_fails():
    with pytest.raises(StudyError, match="no step"):
        tia_photo.held_current({}, BOUNDS)


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def test_document_marks_misses_and_names_both_polarities():
    tables = {"out_of_in": {corner: steps_with({}) for corner in tia_photo.CORNERS},
              "into_in":   {corner: steps_with({}) for corner in tia_photo.CORNERS}}
    tables["out_of_in"]["slow_hot"] = steps_with({150: dict(bw_ghz=14.6)})
    tables["into_in"]["slow_cold"] = steps_with({current: dict(gd_var_ps=11.97) for current in CURRENTS})
    text = tia_photo.document(tables, BOUNDS, "python3 studies/tia_photo.py --out x.md")
    lines = text.split("\n")
    assert lines[0].startswith("Generated by studies/tia_photo.py with `python3 studies/tia_photo.py --out x.md` "
                               "at commit ")
    assert "| slow_hot | out of IN | 100 | 150 | bw 14.60 GHz against at least 15 GHz |" in lines
    assert "| slow_cold | into IN | 0 | 0 | gd 11.97 ps against 0 to 10 ps |" in lines
    assert "| tt | into IN | 500 | none | none |" in lines
    assert "### 2.1 Current out of IN" in lines and "### 2.2 Current into IN" in lines
    slow_hot = next(line for line in lines if line.startswith("| slow_hot | 18.00"))
    assert slow_hot.count(" *") == 1 and "14.60, 7.00, 1.000 *" in slow_hot
