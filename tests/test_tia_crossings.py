# ============================================================================
# test_tia_crossings.py -- crossing study: corners, run folders, worst values
# ============================================================================

import shutil
import tomllib
from pathlib import Path

import pytest

from scripts import load

REPO  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

tia_crossings = load("tia_crossings")
tia_ac        = load("tia_ac")
StudyError    = tia_crossings.StudyError

SOURCE    = tomllib.loads((REPO / "signoff" / "tia.toml").read_text())
LIMITS    = tomllib.loads((REPO / "signoff" / "tia.limits.toml").read_text())
BOUNDS    = tia_crossings.limits(LIMITS)
CROSSINGS = tia_crossings.crossings(LIMITS)
CASE      = next(crossing for crossing in CROSSINGS if crossing["name"] == "ss_bcs_low_cold")
CODES     = tia_crossings.CODES

# Figures of a crossing that meets every row
HOLDING = {"zt_dbohm":   52.0,
           "bw_ghz":     18.0,
           "in_avg_pa":  18.0,
           "peaking_db": 0.5,
           "gd_var_ps":  7.0,
           "power_mw":   8.0,
           "vce_max_v":  1.0}
TRIM_HOLDING = {"span_db": 2.0, "step_min_db": 0.6, "step_max_db": 0.7}


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_at_least_ten_crossings_with_distinct_names():
    names = [crossing["name"] for crossing in CROSSINGS]
    assert len(names) >= 10
    assert len(set(names)) == len(names)
    assert not any(other.startswith(f"{name}_") for name in names for other in names)


def test_every_crossing_is_a_combination_the_ranges_allow():
    locked = [tia_crossings.corner_fields(corner) for corner in LIMITS["corner"]]
    for crossing in CROSSINGS:
        fields = tia_crossings.corner_fields(crossing)
        for key in ("process", "res", "cap", "hbt"):
            assert fields[key] in {corner[key] for corner in locked}, (crossing["name"], key)
        for key in ("vdd", "temp"):
            assert min(corner[key] for corner in locked) <= fields[key] <= max(corner[key] for corner in locked)
        assert fields not in locked, crossing["name"]


def test_crossings_hold_the_brief_twelve():
    found = {(c["process"], c["hbt"], c["res"], c["cap"], c["vdd"], c["temp"]) for c in CROSSINGS}
    wanted = {("ss", "wcs", "wcs", "wcs", 2.625, -40), ("ss", "wcs", "wcs", "wcs", 2.625, 85),
              ("ff", "bcs", "bcs", "bcs", 2.375, -40), ("ff", "bcs", "bcs", "bcs", 2.375, 85)}
    for vdd in (2.375, 2.625):
        for temp in (-40, 85):
            wanted |= {("ss", "wcs", "bcs", "bcs", vdd, temp), ("ff", "bcs", "wcs", "wcs", vdd, temp)}
    assert wanted <= found


def test_a_crossing_equal_to_a_locked_corner_fails(monkeypatch):
    monkeypatch.setattr(tia_crossings, "CROSSINGS", (("ss", "wcs", "wcs", "low", "hot"),))
    with pytest.raises(StudyError, match="is the locked corner slow_hot"):
        tia_crossings.crossings(LIMITS)


def test_a_library_no_locked_corner_uses_fails(monkeypatch):
    monkeypatch.setattr(tia_crossings, "CROSSINGS", (("sf", "wcs", "wcs", "low", "hot"),))
    with pytest.raises(StudyError, match="no locked corner uses process sf"):
        tia_crossings.crossings(LIMITS)


def test_configuration_adds_the_crossings_to_the_product_benches():
    written = tomllib.loads(tia_crossings.configuration(SOURCE, CROSSINGS))
    benches = {bench["name"]: bench for bench in SOURCE["bench"]}
    assert written["include"] == SOURCE["include"]
    assert written["library"] == SOURCE["library"]
    assert written["bench"] == [benches["codes"], benches["trim"]]
    assert written["corner"] == CROSSINGS
    assert written["spice"] == {"init": ["set num_threads=1"]}


def test_configuration_fails_without_the_trim_bench():
    source = dict(SOURCE, bench=[bench for bench in SOURCE["bench"] if bench["name"] != "trim"])
    with pytest.raises(StudyError, match="no bench trim"):
        tia_crossings.configuration(source, CROSSINGS)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def test_limits_are_read_from_the_file():
    rows = {row["name"]: row for row in LIMITS["spec"]}
    assert list(BOUNDS) == [name for name, *_ in tia_crossings.ROWS]
    for name, (figure, least, most, unit) in BOUNDS.items():
        row = rows[name]
        assert (figure, least, most, unit) == (row["figure"], row.get("min"), row.get("max"), row["unit"])


@pytest.mark.parametrize("dropped, says", [("gd_codes", "no row gd_codes"), ("trim_span", "no row trim_span")])
def test_limits_fail_without_a_row(dropped, says):
    table = dict(LIMITS, spec=[row for row in LIMITS["spec"] if row["name"] != dropped])
    with pytest.raises(StudyError, match=says):
        tia_crossings.limits(table)


def test_limits_fail_on_codes_other_than_the_study():
    spec = [dict(row, at={"trim": [0, 3]}) if row["name"] == "bw_codes" else row for row in LIMITS["spec"]]
    with pytest.raises(StudyError, match="runs bw_codes at"):
        tia_crossings.limits(dict(LIMITS, spec=spec))


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def codes_folders(tmp_path, crossing=CASE, codes=CODES):
    """The stored ac run under one folder per code, each deck set to its code, as signoff names them."""
    for code in codes:
        folder = tmp_path / f"{crossing['name']}_trim_{code:.1f}"
        folder.mkdir()
        for path in (CASES / "tia_photo" / "run").iterdir():
            shutil.copy(path, folder / path.name.removesuffix(".txt"))
        deck = (CASES / "tia_crossings" / "run.sp").read_text()
        (folder / "run.sp").write_text(deck.replace(".param trim=0", f".param trim={code:.1f}"))
    return tmp_path


def trim_folder(tmp_path, crossing=CASE):
    folder = tmp_path / crossing["name"]
    folder.mkdir()
    for code in CODES:
        shutil.copy(CASES / "tia_trim" / f"least_first_code{code}.raw.txt", folder / f"tia_trim{code}.raw")
    shutil.copy(CASES / "tia_crossings" / "run.sp", folder / "run.sp")
    return tmp_path


def test_codes_are_read_by_the_bench(tmp_path):
    codes = tia_crossings.read_codes(codes_folders(tmp_path), CASE)
    assert sorted(codes) == list(CODES)
    assert codes[2] == tia_ac.figures(tmp_path / "ss_bcs_low_cold_trim_2.0")


def test_trim_is_read_by_the_bench(tmp_path):
    found = tia_crossings.read_trim(trim_folder(tmp_path), CASE)
    assert found["step_min_db"] == pytest.approx(0.29)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(StudyError, match="no run folder"):
        tia_crossings.read_codes(tmp_path / "none", CASE)


def test_missing_crossing_fails(tmp_path):
    other = CROSSINGS[0]
    with pytest.raises(StudyError, match=f"holds no run of {other['name']}"):
        tia_crossings.read_codes(codes_folders(tmp_path), other)


def test_missing_code_fails(tmp_path):
    with pytest.raises(StudyError, match="at code 2"):
        tia_crossings.read_codes(codes_folders(tmp_path, codes=(0, 1, 3)), CASE)


@pytest.mark.parametrize("name", ["tia_ac.raw", "tia_span.raw", "tia_op.raw", "tia_noise.raw", "cells.spice", "run.sp"])
def test_missing_file_fails(tmp_path, name):
    folders = codes_folders(tmp_path)
    (folders / "ss_bcs_low_cold_trim_1.0" / name).unlink()
    with pytest.raises(StudyError, match=name):
        tia_crossings.read_codes(folders, CASE)


@pytest.mark.parametrize("name, old, new, says", [
    ("tia_ac.raw",  "Plotname: AC Analysis", "Plotname: Noise Analysis", "not 'ac analysis'"),
    ("tia_op.raw",  "Values:\n 0\t", "Values:\n 0\tgarbled", "not a number"),
    ("run.sp",      "res_bcs", "res_wcs", "runs at res wcs, not at ss_bcs_low_cold"),
    ("run.sp",      "hbt_wcs", "hbt_bcs", "runs at hbt bcs"),
    ("run.sp",      "mos_ss\n.lib /pdk/models/cornerRES", "mos_ff\n.lib /pdk/models/cornerRES", "process ss and ff"),
    ("run.sp",      ".temp -40", ".temp 85", "runs at temp 85"),
    ("run.sp",      ".param vdd=2.375\n.param trim", ".param vdd=2.625\n.param trim", "sets vdd 2 ways"),
    ("run.sp",      ".lib /pdk/models/cornerCAP.lib cap_bcs\n", "", "loads cornerCAP.lib not at all"),
    ("run.sp",      "trim=1.0\n\n", "trim=5\n\n", "no code of"),
    ("run.sp",      "trim=1.0\n\n", "trim=0.0\n\n", "two runs of ss_bcs_low_cold at code 0"),
    ("run.sp",      "trim=1.0\n\n", "trim=1.o\n\n", "is not a number"),
])
def test_garbled_run_fails(tmp_path, name, old, new, says):
    folders = codes_folders(tmp_path)
    path = folders / "ss_bcs_low_cold_trim_1.0" / name
    text = path.read_text() + ("\n" if name == "run.sp" else "")
    assert old in text, old
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(StudyError, match=says):
        tia_crossings.read_codes(folders, CASE)


def test_garbled_trim_run_fails(tmp_path):
    folders = trim_folder(tmp_path)
    shutil.copy(CASES / "tia_trim" / "garbled_code2.raw.txt", folders / "ss_bcs_low_cold" / "tia_trim2.raw")
    with pytest.raises(StudyError, match="trim bench"):
        tia_crossings.read_trim(folders, CASE)


def test_trim_run_of_another_corner_fails(tmp_path):
    folders = trim_folder(tmp_path)
    path = folders / "ss_bcs_low_cold" / "run.sp"
    path.write_text(path.read_text().replace("cap_bcs", "cap_wcs"))
    with pytest.raises(StudyError, match="runs at cap wcs"):
        tia_crossings.read_trim(folders, CASE)


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def result_with(codes=None, trim=None):
    """A holding crossing, with the figures of CODES (code to changed figures) and TRIM replaced."""
    codes = codes or {}
    return {"codes": {code: dict(HOLDING, **codes.get(code, {})) for code in CODES},
            "trim": dict(TRIM_HOLDING, **(trim or {}))}


def past_each_limit():
    """Each bound of each row, read from the limits file, and a value 0.001 beyond it."""
    cases = []
    for name, bench, figure, codes, *_ in tia_crossings.ROWS:
        _, least, most, _ = BOUNDS[name]
        code = None if codes is None else codes[-1]
        for bound, step in ((least, -1e-3), (most, 1e-3)):
            if bound is not None:
                cases += [(name, bench, figure, code, bound, False), (name, bench, figure, code, bound + step, True)]
    return cases


@pytest.mark.parametrize("name, bench, figure, code, value, missed", past_each_limit())
def test_just_past_each_limit_misses_that_row(name, bench, figure, code, value, missed):
    result = (result_with(trim={figure: value}) if code is None
              else result_with(codes={code: {figure: value}}))
    assert tia_crossings.misses(result, BOUNDS) == ([(name, code, value)] if missed else [])


def test_holding_crossing_misses_nothing():
    assert tia_crossings.misses(result_with(), BOUNDS) == []


def test_power_and_vce_are_judged_at_code_three_only():
    result = result_with(codes={0: dict(power_mw=12.0, vce_max_v=2.0)})
    assert tia_crossings.misses(result, BOUNDS) == []


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_is_picked_in_both_orders(order):
    results = {"a": result_with(codes={1: dict(gd_var_ps=9.5, bw_ghz=16.0)}, trim=dict(span_db=1.9)),
               "b": result_with(codes={2: dict(gd_var_ps=9.0, bw_ghz=15.5)}, trim=dict(span_db=1.85))}
    found = tia_crossings.worst({name: results[name] for name in order}, BOUNDS)
    assert found["gd_codes"] == (9.5, "a", 1)
    assert found["bw_codes"] == (15.5, "b", 2)
    assert found["trim_span"] == (1.85, "b", None)


def test_worst_takes_the_end_of_the_row_not_the_floor():
    results = {"a": result_with(codes={0: dict(peaking_db=0.001)}),
               "b": result_with(codes={3: dict(peaking_db=1.4)})}
    assert tia_crossings.worst(results, BOUNDS)["peaking_codes"] == (1.4, "b", 3)


def test_no_crossing_fails():
    with pytest.raises(StudyError, match="no crossing"):
        tia_crossings.worst({}, BOUNDS)


def test_missing_figure_fails():
    result = result_with()
    del result["codes"][1]["gd_var_ps"]
    with pytest.raises(StudyError, match="no gd_var_ps"):
        tia_crossings.misses(result, BOUNDS)


def test_figure_not_a_number_fails():
    with pytest.raises(StudyError, match="no figure"):
        tia_crossings.misses(result_with(codes={2: dict(bw_ghz=float("nan"))}), BOUNDS)


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def test_document_lists_the_crossings_that_miss():
    results = {crossing["name"]: result_with() for crossing in CROSSINGS}
    results["ss_bcs_low_hot"] = result_with(codes={0: dict(gd_var_ps=13.05), 3: dict(gd_var_ps=11.67)},
                                            trim=dict(span_db=1.72))
    text = tia_crossings.document(CROSSINGS, results, BOUNDS, "python3 studies/tia_crossings.py --out x.md")
    lines = text.split("\n")
    assert lines[0].startswith("Generated by studies/tia_crossings.py with "
                               "`python3 studies/tia_crossings.py --out x.md` at commit ")
    assert ("| ss_bcs_low_hot | gd_codes 13.05 and 11.67 ps at codes 0 and 3, against 0 to 10 ps; "
            "trim_span 1.720 dB, against at least 1.8 dB |") in lines
    assert "| gd_codes | 0 to 10 ps | 13.05 ps | ss_bcs_low_hot, code 0 | -3.05 ps | 2 of 48 missed |" in lines
    assert "1 of the 12 crossings miss a row. The table below gives each with every value that misses." in text
    assert "| ss_bcs_low_hot | 13.05 * | 7.00 | 7.00 | 11.67 * |" in lines
