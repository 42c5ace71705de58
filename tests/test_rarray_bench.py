# ============================================================================
# test_rarray_bench.py -- rppd ratio bench measures
# ============================================================================

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO   = Path(__file__).resolve().parents[1]
BENCH  = REPO / "benches" / "rarray.py"
CASES  = Path(__file__).resolve().parent / "cases" / "rarray"
MODELS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

spec = importlib.util.spec_from_file_location("rarray_bench", BENCH)
rarray = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rarray)


def error(r1, r2):
    return abs(r2 / r1 - 1) * 100


# ----------------------------------------------------------------------------
# Simulation setup
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def kit(tmp_path_factory):
    """Model header and ngspice start-up folder for the typical corner."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    corner = MODELS / "models" / "cornerRES.lib"
    model = MODELS / "osdi" / "r3_cmc.osdi"
    assert corner.is_file(), f"no resistor corner library at {corner}"
    assert model.is_file(), f"no compiled r3_cmc model at {model}"

    folder = tmp_path_factory.mktemp("kit")
    init = folder / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(f"osdi {model}\nset num_threads=1\n")
    header = folder / "header.spice"
    header.write_text(f".lib {corner} res_typ\n.temp 27\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init), OMP_NUM_THREADS="1")
    return {"header": header, "env": environment}


def run_bench(kit, folder, cells, netlist, header=None, path=None):
    command = [sys.executable, str(BENCH), *cells, "--netlist", str(netlist),
               "--header", str(header or kit["header"]), "--folder", str(folder)]
    environment = dict(kit["env"])
    if path:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    return subprocess.run(command, cwd=REPO, env=environment, capture_output=True, text=True, timeout=600)


def figure(kit, folder, cells, netlist):
    done = run_bench(kit, folder, cells, netlist)
    assert done.returncode == 0, done.stderr
    return float(re.search(r"(?m)^ratio_err_pct = (\S+)$", done.stdout)[1]), done.stdout


# ----------------------------------------------------------------------------
# Ratio error
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, past", [("past_pair", True), ("under_pair", False)])
def test_limit(kit, tmp_path, cell, past):
    printed, _ = figure(kit, tmp_path, [f"{cell}=1:1"], CASES / "limit.spice")
    assert printed == pytest.approx(0.101 if past else 0.099, rel=1e-4)
    assert (printed > 0.1) is past


@pytest.mark.parametrize("cell, worst", [("high_quad", error(10000, 10030)), ("low_quad", error(10000, 9960)),
                                         ("half_pair", 0.25), ("double_pair", 0.4)])
def test_resistor_order(kit, tmp_path, cell, worst):
    ratio = {"half_pair": "1:2", "double_pair": "2:1"}.get(cell, "1:1:1:1")
    printed, _ = figure(kit, tmp_path, [f"{cell}={ratio}"], CASES / "orders.spice")
    assert printed == pytest.approx(worst, rel=1e-4)


@pytest.mark.parametrize("cells", [["high_quad", "low_quad"], ["low_quad", "high_quad"]])
def test_cell_order(kit, tmp_path, cells):
    printed, stdout = figure(kit, tmp_path, [f"{cell}=1:1:1:1" for cell in cells], CASES / "orders.spice")
    assert printed == pytest.approx(error(10000, 9960), rel=1e-4)
    assert "* high_quad R2/R1 0.3000 %" in stdout
    assert "* low_quad R3/R1 0.4000 %" in stdout


@pytest.mark.parametrize("resistances, worst", [([100.0, 100.3, 100.2], (0.3, 2)), ([100.0, 100.2, 100.3], (0.3, 3)),
                                                ([100.0, 99.7, 100.2], (0.3, 2)), ([100.0, 100.2, 99.7], (0.3, 3))])
def test_worst_resistor(resistances, worst):
    percent, number = rarray.ratio_error(resistances, (1, 1, 1))
    assert (percent, number) == (pytest.approx(worst[0], rel=1e-9), worst[1])


def test_table_ratio(kit, tmp_path):
    assert rarray.RARRAYS["rarray_r12"]["ratio"] == (1, 2)
    printed, _ = figure(kit, tmp_path, ["rarray_r12"], CASES / "table.spice")
    assert printed == pytest.approx(0, abs=1e-6)


# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

def model_parameter(text, name):
    match = re.search(rf"(?im)^\s*[+.]?\s*(?:param\s+)?{name}\s*=\s*([-+0-9.e]+)", text)
    assert match, f"no {name} in the model text"
    return float(match[1])


def hand_resistance(w, l):
    """The kit model's rppd at 27 C, in ohm, from the parameters of its ngspice files.

    The subcircuit passes weff = w + 6 nm to r3_cmc, whose xw (in um, as the
    card's smm_w) widens the body once more. Each end adds rzspec / w.
    """
    corners = (MODELS / "models" / "cornerRES.lib").read_text()
    typical = re.search(r"(?is)^\.lib\s+res_typ\b(.*?)^\.endl", corners, re.MULTILINE)
    assert typical, "no res_typ section in cornerRES.lib"
    sheet = model_parameter(typical[1], "rsh_rppd")

    models = (MODELS / "models" / "resistors_mod.lib").read_text()
    device = re.search(r"(?is)^\.subckt\s+rppd\b(.*?)^\.ends\s+rppd", models, re.MULTILINE)
    assert device, "no rppd subcircuit in resistors_mod.lib"
    widen = re.search(r"(?im)^\+\s*weff\s*=\s*w\s*\+\s*([0-9.e-]+)", device[1])
    assert widen, "no weff in the rppd subcircuit"
    offset = float(widen[1]) + model_parameter(device[1], "xw") * 1e-6
    ends = model_parameter(device[1], "rzspec")
    return sheet * l / (w + offset) + 2 * ends / w


def test_hand_calculation(kit, tmp_path):
    # With rsh_rppd 260 ohm, rzspec 35e-6 ohm m and 12 nm of widening:
    #   R1  w 1 um,   l 10 um   260 x 10 / 1.012 + 2 x 35     = 2639.17 ohm
    #   R2  w 0.5 um, l 4 um    260 x 4 / 0.512  + 2 x 70     = 2171.25 ohm
    # Half the sheet resistance or the ends left out each move R1 by over 2 %.
    _, stdout = figure(kit, tmp_path, ["hand_pair=1:1"], CASES / "hand.spice")
    printed = {int(number): float(ohms) for number, ohms in re.findall(r"(?m)^\* hand_pair R(\d) (\S+) ohm$", stdout)}
    assert printed[1] == pytest.approx(hand_resistance(1e-6, 10e-6), rel=1e-3)
    assert printed[2] == pytest.approx(hand_resistance(0.5e-6, 4e-6), rel=1e-3)
    assert printed[1] == pytest.approx(2639.17, rel=1e-3)


# ----------------------------------------------------------------------------
# Failing inputs
# ----------------------------------------------------------------------------

FAILURES = [
    ("absent netlist",  ["past_pair=1:1"],      "absent.spice",  "kit",    None,      "no netlist"),
    ("absent header",   ["past_pair=1:1"],      "limit.spice",   "absent", None,      "no model header"),
    ("cell missing",    ["absent_pair=1:1"],    "limit.spice",   "kit",    None,      "no subcircuit absent_pair"),
    ("no drawn ratio",  ["past_pair"],          "limit.spice",   "kit",    None,      "past_pair is not an rppd test cell"),
    ("garbled ratio",   ["past_pair=1:0"],      "limit.spice",   "kit",    None,      "is not two or more positive"),
    ("lone ratio",      ["past_pair=1"],        "limit.spice",   "kit",    None,      "is not two or more positive"),
    ("ports short",     ["short_ports=1:1"],    "failing.spice", "kit",    None,      "short_ports has ports"),
    ("ratio too long",  ["past_pair=1:1:1"],    "limit.spice",   "kit",    None,      "past_pair has ports"),
    ("unknown device",  ["unknown_device=1:1"], "failing.spice", "kit",    None,      "ngspice failed"),
    ("header of nokit", ["hand_pair=1:1"],      "hand.spice",    "nokit",  None,      "ngspice failed"),
    ("garbled output",  ["past_pair=1:1"],      "limit.spice",   "kit",    "garbled", "printed v(c0_r2a) as '1.00O0000000e-01'"),
    ("missing output",  ["past_pair=1:1"],      "limit.spice",   "kit",    "missing", "ngspice printed no v(c0_r2a)"),
]


def fake_ngspice(folder, output):
    """An ngspice that prints a stored output and exits 0."""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!{sys.executable}\nimport sys\nsys.stdout.write(open({str(output)!r}).read())\n")
    script.chmod(0o755)
    return folder


@pytest.mark.parametrize("cells, netlist, header, output, message", [case[1:] for case in FAILURES],
                         ids=[case[0] for case in FAILURES])
def test_failing_input(kit, tmp_path, cells, netlist, header, output, message):
    headers = {
        "kit":    kit["header"],
        "absent": tmp_path / "absent_header.spice",
        "nokit":  tmp_path / "nokit_header.spice",
    }
    headers["nokit"].write_text(f".lib {tmp_path / 'nokit' / 'cornerRES.lib'} res_typ\n.temp 27\n")
    path = fake_ngspice(tmp_path / "bin", CASES / f"{output}_output.txt") if output else None

    done = run_bench(kit, tmp_path, cells, CASES / netlist, header=headers[header], path=path)
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stderr.startswith("rarray: ") and message in done.stderr, done.stderr
    assert "Traceback" not in done.stderr
    assert "ratio_err_pct" not in done.stdout
