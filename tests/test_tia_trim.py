# ============================================================================
# test_tia_trim.py -- trim post, trim pins of the TIA testbenches
# ============================================================================

import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from indgrid import spice
from scripts import load, stored

REPO     = Path(__file__).resolve().parents[1]
NETLISTS = REPO / "build" / "netlists"
CONTROL  = REPO / "benches" / "tia_trim.ctl"

tia_trim = load("tia_trim")

VDD   = 2.5
CODES = (0, 1, 2, 3)
BASE  = 53.0

FIGURES = ["zt_code0_dbohm", "zt_code1_dbohm", "zt_code2_dbohm", "zt_code3_dbohm",
           "span_db", "step_min_db", "step_max_db"]


def limit(row, bound):
    rows = tomllib.loads((REPO / "signoff" / "tia.limits.toml").read_text())["spec"]
    return next(spec[bound] for spec in rows if spec["name"] == row)


SPAN_MIN = limit("trim_span", "min")
STEP_MIN = limit("trim_step_min", "min")
STEP_MAX = limit("trim_step_max", "max")


# ----------------------------------------------------------------------------
# Raw case generator
# ----------------------------------------------------------------------------

def code_raw(level_db, code, pins=None, frequency=1e7, plotname="AC Analysis", points=1):
    """One code's raw file as tia_trim.ctl writes it: v(out) at LEVEL_DB, the supply and the pin levels."""
    trim0, trim1 = pins if pins is not None else (VDD * (code & 1), VDD * (code >> 1))
    values = [frequency, 10 ** (level_db / 20), VDD, trim0, trim1]
    names = [("frequency", "frequency"), ("v(out)", "voltage"), ("v(vcc_dc)", "voltage"),
             ("v(trim0_dc)", "voltage"), ("v(trim1_dc)", "voltage")]
    lines = ["Title: * tia_trim case", f"Plotname: {plotname}", "Flags: complex",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for offset, value in enumerate(values):
            word = f"{value:.15e},{0:.15e}"
            lines.append(f" {point}\t{word}" if offset == 0 else f"\t{word}")
        lines.append("")
    return "\n".join(lines) + "\n"


def levels_of(steps, base=BASE):
    levels = [base]
    for step in steps:
        levels.append(levels[-1] + step)
    return levels


# Transimpedance of codes 0 to 3 in dBOhm, for each set of four files
SETS = {
    "span_short":     levels_of([0.59, 0.60, 0.60]),
    "span_long":      levels_of([0.61, 0.60, 0.60]),
    "least_first":    levels_of([0.29, 0.74, 0.79]),
    "least_last":     levels_of([0.79, 0.74, 0.29]),
    "greatest_first": levels_of([0.81, 0.50, 0.31]),
    "greatest_last":  levels_of([0.31, 0.50, 0.81]),
    "out_of_order":   [53.0, 53.6, 53.4, 54.9],
    "reversed":       [54.8, 54.2, 53.6, 53.0],
    "flat":           [53.43] * 4,
}

GOOD = "least_first"


def generated():
    """Every raw case file of tests/cases/tia_trim, by name."""
    cases = {f"{name}_code{code}.raw": code_raw(level, code)
             for name, levels in SETS.items() for code, level in zip(CODES, levels)}

    # single bad files, each standing in for one code of the good set
    good = SETS[GOOD]
    cases["pins_low_code1.raw"]      = code_raw(good[1], 1, pins=(0.0, 0.0))
    cases["pins_swapped_code1.raw"]  = code_raw(good[1], 1, pins=(0.0, VDD))
    cases["pins_between_code2.raw"]  = code_raw(good[2], 2, pins=(0.0, VDD - 0.0011))
    cases["pins_inside_code2.raw"]   = code_raw(good[2], 2, pins=(0.0009, VDD - 0.0009))
    cases["frequency_code3.raw"]     = code_raw(good[3], 3, frequency=1e9)
    cases["op_plot_code0.raw"]       = code_raw(good[0], 0, plotname="Operating Point")
    cases["two_points_code0.raw"]    = code_raw(good[0], 0, points=2)
    cases["zero_out_code2.raw"]      = code_raw(good[2], 2).replace(
        f"\t{10 ** (good[2] / 20):.15e},", f"\t{0:.15e},")

    # garbled copies: a letter O in v(out), one point more in the header than in the values
    cases["garbled_code2.raw"]   = re.sub(r"(?m)^\t(\d)\.", r"\t\1.O", code_raw(good[2], 2), count=1)
    cases["truncated_code1.raw"] = code_raw(good[1], 1).replace("No. Points: 1", "No. Points: 2")
    return cases


def test_cases_match_generator():
    for name, text in generated().items():
        assert stored("tia_trim", name).read_text() == text, \
            f"{name} differs from its generator; run PYTHONPATH=. python3 tests/test_tia_trim.py"


# ----------------------------------------------------------------------------
# Post on fixed files
# ----------------------------------------------------------------------------

def folder_of(tmp_path, name=GOOD, **replaced):
    """A run folder of one set, with a code's file replaced by a case or left out (None)."""
    for code in CODES:
        case = replaced.get(f"code{code}", f"{name}_code{code}.raw")
        if case is not None:
            shutil.copy(stored("tia_trim", case), tmp_path / f"tia_trim{code}.raw")
    return tmp_path


def run_post(folder, capsys):
    code = tia_trim.main([str(folder)])
    printed = capsys.readouterr()
    return code, printed.out, printed.err


def figures(folder, capsys):
    code, out, err = run_post(folder, capsys)
    assert code == 0, err
    lines = re.findall(r"(?m)^(\w+) = (\S+)$", out)
    assert [name for name, _ in lines] == FIGURES and len(out.splitlines()) == len(FIGURES)
    return {name: float(number) for name, number in lines}


def fails(folder, capsys, says):
    code, out, err = run_post(folder, capsys)
    assert code == 1, out + err
    assert err.startswith("tia_trim: ") and says in err, err
    assert out == ""


# Span, least and greatest step of each set, by hand from its steps
HAND = {
    "span_short":     (0.59 + 0.60 + 0.60, 0.59, 0.60),
    "span_long":      (0.61 + 0.60 + 0.60, 0.60, 0.61),
    "least_first":    (0.29 + 0.74 + 0.79, 0.29, 0.79),
    "least_last":     (0.79 + 0.74 + 0.29, 0.29, 0.79),
    "greatest_first": (0.81 + 0.50 + 0.31, 0.31, 0.81),
    "greatest_last":  (0.31 + 0.50 + 0.81, 0.31, 0.81),
    "out_of_order":   (1.9, -0.2, 1.5),
    "reversed":       (-1.8, -0.6, -0.6),
    "flat":           (0.0, 0.0, 0.0),
}


@pytest.mark.parametrize("name", SETS)
def test_set_figures(tmp_path, capsys, name):
    found = figures(folder_of(tmp_path, name), capsys)
    for code, level in zip(CODES, SETS[name]):
        assert found[f"zt_code{code}_dbohm"] == pytest.approx(level, abs=1e-9)
    span, least, greatest = HAND[name]
    assert found["span_db"] == pytest.approx(span, abs=1e-9)
    assert found["step_min_db"] == pytest.approx(least, abs=1e-9)
    assert found["step_max_db"] == pytest.approx(greatest, abs=1e-9)


# Each row's pair of sets lies 0.01 dB past its limit and 0.01 dB inside it.
@pytest.mark.parametrize("past, inside, figure, bound", [
    ("span_short",  "span_long",      "span_db",     SPAN_MIN),
    ("least_first", "greatest_first", "step_min_db", STEP_MIN),
    ("greatest_last", "least_last",   "step_max_db", STEP_MAX),
])
def test_just_past_each_limit(tmp_path, capsys, past, inside, figure, bound):
    low = figure != "step_max_db"
    (tmp_path / "past").mkdir()
    (tmp_path / "inside").mkdir()
    found_past = figures(folder_of(tmp_path / "past", past), capsys)[figure]
    found_inside = figures(folder_of(tmp_path / "inside", inside), capsys)[figure]
    assert found_past == pytest.approx(bound - 0.01 if low else bound + 0.01, abs=1e-9)
    assert found_inside == pytest.approx(bound + 0.01 if low else bound - 0.01, abs=1e-9)


def test_out_of_order_by_hand(tmp_path, capsys):
    found = figures(folder_of(tmp_path, "out_of_order"), capsys)
    zt = [found[f"zt_code{code}_dbohm"] for code in CODES]
    steps = [zt[1] - zt[0], zt[2] - zt[1], zt[3] - zt[2]]
    assert steps[1] < 0
    assert found["span_db"] == pytest.approx(zt[3] - zt[0], abs=1e-5)
    assert found["step_min_db"] == pytest.approx(steps[1], abs=1e-5)
    assert found["step_max_db"] == pytest.approx(steps[2], abs=1e-5)


def test_reversed_codes_have_no_positive_step(tmp_path, capsys):
    found = figures(folder_of(tmp_path, "reversed"), capsys)
    assert found["span_db"] < 0 and found["step_max_db"] < 0


def test_pins_inside_tolerance(tmp_path, capsys):
    found = figures(folder_of(tmp_path, code2="pins_inside_code2.raw"), capsys)
    assert found["zt_code2_dbohm"] == pytest.approx(SETS[GOOD][2], abs=1e-9)


FAILURES = [
    ("missing file",     dict(code2=None),                      "tia_trim2.raw: no raw file"),
    ("garbled number",   dict(code2="garbled_code2.raw"),       "is not a number"),
    ("truncated values", dict(code1="truncated_code1.raw"),     "words of values, expected 12"),
    ("pins low",         dict(code1="pins_low_code1.raw"),      "code 1 drives TRIM0 at 0 V, not 2.5 V"),
    ("pins swapped",     dict(code1="pins_swapped_code1.raw"),  "code 1 drives TRIM0 at 0 V, not 2.5 V"),
    ("pin off level",    dict(code2="pins_between_code2.raw"),  "code 2 drives TRIM1 at 2.4989 V, not 2.5 V"),
    ("wrong frequency",  dict(code3="frequency_code3.raw"),     "at 1e+09 Hz, not 1e+07 Hz"),
    ("op plot",          dict(code0="op_plot_code0.raw"),       "not 'ac analysis'"),
    ("two points",       dict(code0="two_points_code0.raw"),    "2 points, not the one 10 MHz point"),
    ("zero output",      dict(code2="zero_out_code2.raw"),      "v(out) is zero"),
]


@pytest.mark.parametrize("replaced, says", [case[1:] for case in FAILURES], ids=[case[0] for case in FAILURES])
def test_refused(tmp_path, capsys, replaced, says):
    fails(folder_of(tmp_path, **replaced), capsys, says)


def test_no_folder(tmp_path, capsys):
    fails(tmp_path / "absent", capsys, "no run folder at")


def test_no_folder_given(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = tia_trim.main([])
    printed = capsys.readouterr()
    assert code == 1 and "no run folder" in printed.err and printed.out == ""


# ----------------------------------------------------------------------------
# Trim pins of the testbenches
# ----------------------------------------------------------------------------

def netlist(cell):
    path = NETLISTS / f"{cell}.spice"
    assert path.is_file(), f"no netlist of {cell}; run make netlists"
    return path.read_text()


def test_core_pins():
    ports, _ = spice.subcircuits(netlist("rgc_tia"))["rgc_tia"]
    assert ports == ["in", "out", "vcc", "vss", "trim0", "trim1"]


@pytest.mark.parametrize("bench", ["tia_ac_tb", "tia_op_tb", "tia_step_tb"])
def test_default_benches_at_code_3(bench):
    found = re.findall(r"(?m)^XDUT (.*) rgc_tia$", netlist(bench))
    assert found == ["IN OUT VCC 0 VCC VCC"]


# Stand-in core: Rf of 1 kOhm, and legs of 4 and 2 kOhm in parallel, each a
# conductance scaled by how far its trim pin sits below VCC. The legs are
# behavioural because ngspice's switch gave Rf alone at every code in the AC
# analysis. OUT is IN through 1 mOhm, so the photodiode and the load add up
# at IN.
STAND_IN = """\
.subckt rgc_tia IN OUT VCC VSS TRIM0 TRIM1
RF IN VSS 1k
ROUT IN OUT 1m
BLEG0 IN VSS I = V(IN, VSS) * V(VCC, TRIM0) / V(VCC, VSS) / 4k
BLEG1 IN VSS I = V(IN, VSS) * V(VCC, TRIM1) / V(VCC, VSS) / 2k
.ends rgc_tia
"""

RF, LEGS, CAPACITANCE = 1e3, (4e3, 2e3), 150e-15 + 50e-15


def stand_in_zt(code):
    """Transimpedance at 10 MHz of the stand-in at a code, Rf and the legs of its zero bits with the capacitance."""
    conductance = 1 / RF + sum(1 / leg for bit, leg in enumerate(LEGS) if not (code >> bit) & 1)
    resistance = 1 / conductance
    return 20 * math.log10(resistance / math.hypot(1, 2 * math.pi * 1e7 * resistance * CAPACITANCE))


def stand_in_deck(bench, control, trim=None):
    """The bench's netlist with the stand-in core, parameters placed before and after it as signoff places them."""
    text = netlist(bench)
    body = re.sub(r"(?ms)^\.subckt rgc_tia .*?^\.ends\n", "", text)
    assert not re.search(r"(?m)^\.subckt", body) and body.rstrip().endswith(".end")
    body = body.rstrip()[:-len(".end")]
    body = re.sub(r"(?m)^\.include \$ROOT/benches/\w+\.ctl$", control, body)
    params = [f".param vdd={VDD}"] + ([f".param trim={trim}"] if trim is not None else [])
    lines = body.split("\n")
    return "\n".join(lines[:1] + params + lines[1:] + [STAND_IN] + params + [".end", ""])


CODES_CONTROL = """.control
op
print v(trim0) v(trim1)
ac lin 1 10meg 10meg
let zt_dbohm = db(v(out))
print zt_dbohm
.endc"""


@pytest.fixture
def ngspice():
    assert shutil.which("ngspice"), "ngspice is not installed"


@pytest.mark.parametrize("trim, code", [(0, 0), (1, 1), (2, 2), (3, 3), ("2.0", 2), (None, 3)])
def test_codes_bench_drives_the_pins(tmp_path, ngspice, trim, code):
    output = spice.run(stand_in_deck("tia_codes_tb", CODES_CONTROL, trim), tmp_path, "codes")
    assert spice.printed(output, "v(trim0)") == pytest.approx(VDD * (code & 1), abs=1e-9)
    assert spice.printed(output, "v(trim1)") == pytest.approx(VDD * (code >> 1), abs=1e-9)
    assert spice.printed(output, "zt_dbohm") == pytest.approx(stand_in_zt(code), abs=1e-4)


def test_trim_bench_steps_the_codes(tmp_path, capsys, ngspice):
    spice.run(stand_in_deck("tia_trim_tb", f".include {CONTROL}"), tmp_path, "trim")
    found = figures(tmp_path, capsys)
    hand = [stand_in_zt(code) for code in CODES]
    for code in CODES:
        assert found[f"zt_code{code}_dbohm"] == pytest.approx(hand[code], abs=1e-4)
    steps = [hand[1] - hand[0], hand[2] - hand[1], hand[3] - hand[2]]
    assert found["span_db"] == pytest.approx(hand[3] - hand[0], abs=1e-4)
    assert found["step_min_db"] == pytest.approx(min(steps), abs=1e-4)
    assert found["step_max_db"] == pytest.approx(max(steps), abs=1e-4)


if __name__ == "__main__":
    (Path(__file__).resolve().parent / "cases" / "tia_trim").mkdir(exist_ok=True)
    for name, text in generated().items():
        stored("tia_trim", name).write_text(text)
