# ============================================================================
# test_pair_bench.py -- pair bench measures
# ============================================================================

import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO  = Path(__file__).resolve().parents[1]
BENCH = REPO / "benches" / "pair.py"
CASES = Path(__file__).resolve().parent / "cases" / "pair"
KIT   = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

BOLTZMANN  = 1.380649e-23
CHARGE     = 1.602176634e-19
FREQUENCY  = 1e9

spec = importlib.util.spec_from_file_location("pair_bench", BENCH)
pair = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pair)


def percent(a, b):
    return 200 * abs(a - b) / (a + b)


# ----------------------------------------------------------------------------
# Simulation setup
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def kit(tmp_path_factory):
    """Model header and ngspice start-up folder for the typical HBT corner."""
    corner = KIT / "models" / "cornerHBT.lib"
    osdi = sorted((KIT / "osdi").glob("*.osdi"))
    assert corner.is_file(), f"no HBT corner library at {corner}"
    assert osdi, f"no compiled device models under {KIT / 'osdi'}"

    folder = tmp_path_factory.mktemp("kit")
    init = folder / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi) + "set num_threads=1\n")
    header = folder / "header.spice"
    header.write_text(f".lib {corner} hbt_typ\n.temp 27\n")

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init), OMP_NUM_THREADS="1")
    return {"header": header, "env": environment}


def run_bench(kit, folder, cells, netlist, offset=None, header=None):
    command = [sys.executable, str(BENCH), *cells, "--offset", offset or cells[0],
               "--netlist", str(netlist), "--header", str(header or kit["header"]), "--folder", str(folder)]
    return subprocess.run(command, cwd=REPO, env=kit["env"], capture_output=True, text=True, timeout=600)


def figures(kit, folder, cells, netlist, offset=None):
    done = run_bench(kit, folder, cells, netlist, offset)
    assert done.returncode == 0, done.stderr
    return {name: float(number) for name, number in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


# ----------------------------------------------------------------------------
# Capacitance balance
# ----------------------------------------------------------------------------

def test_hand_calculation(kit, tmp_path):
    # Worked out from the capacitor values of hand_pair, in fF.
    #   C_A  Cg0 10.0  + Cx0 2.0  + Cw0 1.5  = 13.5
    #   C_B  Cg1  9.0  + Cx0 2.0  + Cw1 1.5  = 12.5
    #   B_A  Cw0  1.5  + Cg2 4.0  + Cw2 0.5  =  6.0
    #   B_B  Cw1  1.5  + Cg3 4.2  + Cw3 0.5  =  6.2
    #   E_A  Cw2  0.5  + Cg4 6.0             =  6.5
    #   E_B  Cw3  0.5  + Cg5 6.0             =  6.5
    # C gives 200 * 1.0 / 26.0 = 7.6923 %, B gives 3.2787 % and E gives 0.
    # Cx0 left out would give 9.0909 %, Cx0 counted twice 6.6667 %.
    hand = 200 * 1.0 / 26.0
    printed = figures(kit, tmp_path, ["hand_pair"], CASES / "hand.spice")["cap_imbalance_pct"]
    assert printed == pytest.approx(hand, rel=1e-4)


@pytest.mark.parametrize("cell, past", [("past_pair", True), ("under_pair", False)])
def test_limit(kit, tmp_path, cell, past):
    printed = figures(kit, tmp_path, [cell], CASES / "limit.spice")["cap_imbalance_pct"]
    assert printed == pytest.approx(2.01 if past else 1.99, rel=1e-4)
    assert (printed > 2) is past


def cell_nets(name, netlist="orders.spice"):
    cells = pair.pair_cells((CASES / netlist).read_text(), [name])
    return pair.net_capacitance(cells[name][1])


def test_half_order():
    larger_a = pair.imbalance(cell_nets("ab_pair"))
    larger_b = pair.imbalance(cell_nets("ba_pair"))
    assert larger_a[1] == larger_b[1] == "C"
    assert larger_a[0] == pytest.approx(percent(10.3, 10.0), rel=1e-9)
    assert larger_b[0] == larger_a[0]


@pytest.mark.parametrize("cell, signal", [("ce_pair", "C"), ("ec_pair", "E")])
def test_signal_order(cell, signal):
    worst, found = pair.imbalance(cell_nets(cell))
    assert found == signal
    assert worst == pytest.approx(percent(10.3, 10.0), rel=1e-9)


@pytest.mark.parametrize("cells", [["ce_pair", "mild_pair"], ["mild_pair", "ce_pair"]])
def test_cell_order(kit, tmp_path, cells):
    printed = figures(kit, tmp_path, cells, CASES / "orders.spice")["cap_imbalance_pct"]
    assert printed == pytest.approx(percent(10.3, 10.0), rel=1e-4)


def test_upper_case_femto():
    assert pair.value("10F") == pytest.approx(10e-15)


def test_net_name_case():
    assert pair.imbalance(cell_nets("fold_pair", "case_fold.spice"))[0] == pytest.approx(0, abs=1e-9)


# ----------------------------------------------------------------------------
# Second simulation of net capacitance
# ----------------------------------------------------------------------------

def ac_capacitance(kit, folder, ports, body, driven):
    """Net capacitance from an ngspice AC run of the cell's capacitors alone."""
    capacitors = [" ".join(words) for _, words in body if words[0].lower().startswith("c")]
    nodes = [f"n_{port.lower()}" for port in ports]
    sources = [f"v_{port.lower()} n_{port.lower()} 0 dc 0" + (" ac 1" if port == driven else "")
               for port in ports]
    deck = folder / f"ac_{driven.lower()}.spice"
    deck.write_text("\n".join([
        f"* {driven} capacitance",
        f".subckt cut {' '.join(ports)}", *capacitors, ".ends",
        f"xcut {' '.join(nodes)} cut", *sources,
        f".ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        ".control", "run", f"print mag(i(v_{driven.lower()}))", ".endc", ".end", "",
    ]))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=kit["env"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    match = re.search(r"mag\(i\(v_\w+\)\)\s*=\s*(\S+)", done.stdout)
    assert match, done.stdout + done.stderr
    return float(match[1]) / (2 * math.pi * FREQUENCY)


def test_ac_simulation(kit, tmp_path):
    ports, body = pair.pair_cells((CASES / "hand.spice").read_text(), ["hand_pair"])["hand_pair"]
    summed = pair.net_capacitance(body)
    for half in pair.HALVES:
        for signal in pair.SIGNALS:
            net = f"{signal}_{half}"
            assert summed[net] == pytest.approx(ac_capacitance(kit, tmp_path, ports, body, net), rel=1e-3), net


# ----------------------------------------------------------------------------
# Vbe offset
# ----------------------------------------------------------------------------

# The larger half A has the lower Vbe at equal current.
THERMAL = BOLTZMANN * (27 + 273.15) / CHARGE
IDEAL   = -THERMAL * math.log(2) * 1e6

# The kit model gives each npn13G2 an emitter resistance of 7.13 ohm times 4/Nx.
# At 100 uA the Nx=1 half drops 1.43 mV more across it than the Nx=2 half.
EMITTER = -pair.BIAS_A * 7.13 * (4 / 1 - 4 / 2) * 1e6


@pytest.mark.xfail(strict=True, reason="kT/q ln 2 leaves out the model's emitter resistance and knee "
                   "current, which add about 2 mV at 100 uA, so the bench reads -19.9 mV, 11 % past it")
def test_offset_ideal(kit, tmp_path):
    printed = figures(kit, tmp_path, ["offset_pair"], CASES / "offset.spice")["dvbe_uv"]
    assert printed == pytest.approx(IDEAL, rel=0.10)


def test_offset_with_emitter_resistance(kit, tmp_path):
    printed = figures(kit, tmp_path, ["offset_pair"], CASES / "offset.spice")["dvbe_uv"]
    assert printed == pytest.approx(IDEAL + EMITTER, rel=0.05)


def test_offset_balanced(kit, tmp_path):
    printed = figures(kit, tmp_path, ["balanced_pair"], CASES / "offset.spice")["dvbe_uv"]
    assert abs(printed) < 1


# ----------------------------------------------------------------------------
# Failing inputs
# ----------------------------------------------------------------------------

FAILURES = [
    ("absent netlist",     "absent.spice",        "garbled_pair", "kit",    "no netlist"),
    ("garbled value",      "garbled_value.spice", "garbled_pair", "kit",    "'5x-15' is not a number"),
    ("subcircuit open",    "no_ends.spice",       "open_pair",    "kit",    "open_pair has no .ends"),
    ("cell missing",       "hand.spice",          "absent_pair",  "kit",    "no subcircuit absent_pair"),
    ("net without cap",    "no_cap.spice",        "bare_pair",    "kit",    "E_A or E_B has no extracted"),
    ("absent header",      "hand.spice",          "hand_pair",    "absent", "no model header"),
    ("header of nokit",    "hand.spice",          "hand_pair",    "nokit",  "ngspice failed"),
    ("header sans models", "hand.spice",          "hand_pair",    "bare",   "ngspice failed"),
]


@pytest.mark.parametrize("netlist, cell, header, message", [case[1:] for case in FAILURES],
                         ids=[case[0] for case in FAILURES])
def test_failing_input(kit, tmp_path, netlist, cell, header, message):
    headers = {
        "kit":    kit["header"],
        "absent": tmp_path / "absent_header.spice",
        "nokit":  tmp_path / "nokit_header.spice",
        "bare":   tmp_path / "bare_header.spice",
    }
    headers["nokit"].write_text(f".lib {tmp_path / 'nokit' / 'cornerHBT.lib'} hbt_typ\n.temp 27\n")
    headers["bare"].write_text(".temp 27\n")

    done = run_bench(kit, tmp_path, [cell], CASES / netlist, offset="hand_pair" if cell == "absent_pair" else cell,
                     header=headers[header])
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stderr.startswith("pair: ") and message in done.stderr, done.stderr
    assert "Traceback" not in done.stderr
    assert "dvbe_uv" not in done.stdout
