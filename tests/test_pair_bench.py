# ============================================================================
# test_pair_bench.py -- pair bench measures
# ============================================================================

import importlib.util
import math
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from indgrid import spice
from layouts import Sketch

REPO  = Path(__file__).resolve().parents[1]
BENCH = REPO / "benches" / "pair.py"
CASES = Path(__file__).resolve().parent / "cases" / "pair"
KIT   = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# Cells of the netlist cases that the bench runs whole; each gets a balanced layout.
NETLIST_CELLS = ("hand_pair", "past_pair", "under_pair", "ce_pair", "mild_pair", "offset_pair", "balanced_pair")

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
    """Model header, ngspice start-up folder and balanced layouts for the typical corner."""
    corner = KIT / "models" / "cornerHBT.lib"
    wires = KIT / "models" / "cornerRES.lib"
    osdi = sorted((KIT / "osdi").glob("*.osdi"))
    assert corner.is_file(), f"no HBT corner library at {corner}"
    assert wires.is_file(), f"no resistor corner library at {wires}"
    assert osdi, f"no compiled device models under {KIT / 'osdi'}"

    folder = tmp_path_factory.mktemp("kit")
    init = folder / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi) + "set num_threads=1\n")
    header = folder / "header.spice"
    header.write_text(f".lib {corner} hbt_typ\n.lib {wires} res_typ\n.temp 27\n")
    gds = folder / "gds"
    gds.mkdir()
    for cell in NETLIST_CELLS:
        pair_layout(gds, cell)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init), OMP_NUM_THREADS="1")
    return {"header": header, "env": environment, "gds": gds}


def run_bench(kit, folder, cells, netlist, offset=None, header=None, gds=None):
    command = [sys.executable, str(BENCH), *cells, "--offset", offset or cells[0],
               "--netlist", str(netlist), "--header", str(header or kit["header"]), "--folder", str(folder),
               "--gds", str(gds or kit["gds"])]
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
    assert spice.number("10F") == pytest.approx(10e-15)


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


# ----------------------------------------------------------------------------
# Resistance balance
# ----------------------------------------------------------------------------

UNIT_B = 300000      # origin of half B's unit (dbu)
WIDTH  = 240         # every track (dbu)
STUB   = 500         # track left beyond each pin (dbu)

# Tracks meet their terminal square on, collectors from above, bases from below and
# emitters from the left. Square counting takes a terminal that a track continues flush
# as a point at its centre, which these cases keep out of the hand calculation.
DIRECTIONS = {"C": (0, 1), "B": (0, -1), "E": (-1, 0)}


def pair_sketch(cell, lengths=None, drop=()):
    """One unit a half, every signal a straight track from its pin to its terminal, lengths in um."""
    lengths = {signal: (100.0, 100.0) for signal in pair.SIGNALS} | (lengths or {})
    sketch = Sketch(cell)
    units = {"A": sketch.unit(0), "B": sketch.unit(UNIT_B)}
    for signal in pair.SIGNALS:
        layer = "Metal2" if signal == "E" else "Metal1"
        dx, dy = DIRECTIONS[signal]
        for half, length in zip(pair.HALVES, lengths[signal]):
            box, reach = units[half][signal], round(length * 1000)
            centre = box.center()
            start = db.Point(centre.x + dx * box.width() // 2, centre.y + dy * box.height() // 2)
            pin = start + db.Vector(dx * reach, dy * reach)
            end = pin + db.Vector(dx * STUB, dy * STUB)
            side = db.Vector(abs(dy) * WIDTH // 2, abs(dx) * WIDTH // 2)
            sketch.box(layer, (start - side).x, (start - side).y, (end + side).x, (end + side).y)
            if f"{signal}_{half}" not in drop:
                sketch.label(layer, f"{signal}_{half}", pin.x, pin.y)
    return sketch


def pair_layout(folder, cell, lengths=None, drop=()):
    return pair_sketch(cell, lengths, drop).write(folder / f"{cell}.gds")


def res_netlist(folder, cells):
    """offset.spice with a balanced capacitor-only subcircuit for each layout cell."""
    lines = [(CASES / "offset.spice").read_text()]
    for cell in cells:
        lines.append(f".subckt {cell} C_A B_A E_A C_B B_B E_B VSS")
        nets = [f"{signal}_{half}" for half in pair.HALVES for signal in pair.SIGNALS]
        lines += [f"Cg{index} {net} VSS 5e-15" for index, net in enumerate(nets)]
        lines.append(".ends")
    path = folder / "res.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_res(kit, folder, cells, header=None):
    return run_bench(kit, folder, cells, res_netlist(folder, cells), offset="balanced_pair",
                     header=header, gds=folder)


def res_comments(stdout):
    """Each cell's comment line of the resistance part, as cell: (signal, percent, ohm A, ohm B)."""
    pattern = r"(?m)^\* (\w+) (\w)_A/\w_B (\S+) % of (\S+) and (\S+) ohm, (\w+) rules$"
    return {cell: (signal, float(percent), float(a), float(b))
            for cell, signal, percent, a, b, _ in re.findall(pattern, stdout)}


@pytest.mark.parametrize("cell, lengths, past", [("past_res", (101.005, 98.995), True),
                                                ("under_res", (100.995, 99.005), False)])
def test_res_limit(kit, tmp_path, cell, lengths, past):
    # Each collector is a straight Metal1 track 0.24 um wide from its pin to its strip, so with
    # Metal1 at 0.110 ohm per square (nominal, res_typ):
    #   past   C_A 0.110 x 101.005 / 0.24 = 46.294   C_B 0.110 x 98.995 / 0.24 = 45.373 ohm
    #          200 x 2.010 / 200.000 = 2.01 %
    #   under  C_A 0.110 x 100.995 / 0.24 = 46.289   C_B 0.110 x 99.005 / 0.24 = 45.377 ohm
    #          200 x 1.990 / 200.000 = 1.99 %
    # Bases and emitters are 100 um on both halves and give 0 %.
    pair_layout(tmp_path, cell, {"C": lengths})
    done = run_res(kit, tmp_path, [cell])
    assert done.returncode == 0, done.stderr
    printed = float(re.search(r"(?m)^res_imbalance_pct = (\S+)$", done.stdout)[1])
    assert printed == pytest.approx(2.01 if past else 1.99, rel=1e-4)
    assert (printed > 2) is past
    signal, _, a, b = res_comments(done.stdout)[cell]
    assert signal == "C"
    assert a == pytest.approx(0.110 * lengths[0] / 0.24, rel=1e-3)
    assert b == pytest.approx(0.110 * lengths[1] / 0.24, rel=1e-3)


ORDERED = {
    "ab_res": {"C": (103.0, 100.0), "E": (101.0, 100.0)},   # A larger, C worst
    "ba_res": {"C": (100.0, 101.0), "E": (100.0, 104.0)},   # B larger, E worst
}


@pytest.mark.parametrize("cells, worst", [(["ab_res"], percent(103, 100)),
                                          (["ba_res"], percent(104, 100)),
                                          (["ab_res", "ba_res"], percent(104, 100)),
                                          (["ba_res", "ab_res"], percent(104, 100))])
def test_res_order(kit, tmp_path, cells, worst):
    for cell in cells:
        pair_layout(tmp_path, cell, ORDERED[cell])
    done = run_res(kit, tmp_path, cells)
    assert done.returncode == 0, done.stderr
    printed = float(re.search(r"(?m)^res_imbalance_pct = (\S+)$", done.stdout)[1])
    assert printed == pytest.approx(worst, rel=1e-4)
    comments = res_comments(done.stdout)
    assert sorted(comments) == sorted(cells)
    if "ab_res" in comments:
        assert comments["ab_res"][:2] == ("C", pytest.approx(percent(103, 100), rel=1e-3))
        assert comments["ab_res"][2] > comments["ab_res"][3]
    if "ba_res" in comments:
        assert comments["ba_res"][:2] == ("E", pytest.approx(percent(104, 100), rel=1e-3))
        assert comments["ba_res"][2] < comments["ba_res"][3]


@pytest.mark.parametrize("section, variant", [("res_typ", "nominal"), ("res_wcs", "high"), ("res_bcs", "low"),
                                              ("res_typ_mismatch", "nominal"), ("RES_WCS", "high")])
def test_res_variant(section, variant):
    header = f"* corner\n.lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerRES.lib {section}\n.temp 27\n"
    assert pair.res_variant(header) == variant


@pytest.mark.parametrize("header, message", [
    (".lib /kit/cornerHBT.lib hbt_typ\n", "selects no cornerRES.lib section"),
    ("* .lib /kit/cornerRES.lib res_typ\n", "selects no cornerRES.lib section"),
    (".lib /kit/cornerRES.lib res_fast\n", "section res_fast is not res_typ, res_wcs or res_bcs"),
    (".lib /kit/cornerRES.lib\n", "selects no single cornerRES.lib section"),
    (".lib /kit/cornerRES.lib res_typ\n.lib /kit/cornerRES.lib res_wcs\n", "sections res_typ, res_wcs"),
])
def test_res_variant_refused(header, message):
    with pytest.raises(pair.BenchError, match=message):
        pair.res_variant(header)


# ----------------------------------------------------------------------------
# Failing layouts and headers
# ----------------------------------------------------------------------------

def garbled(folder, cell):
    (folder / f"{cell}.gds").write_bytes(random.Random(11).randbytes(2048))


def fast_section(folder):
    """A cornerRES.lib whose only section, res_fast, ngspice reads and the bench does not know."""
    library = folder / "fast" / "cornerRES.lib"
    library.parent.mkdir()
    library.write_text(".LIB res_fast\n.param rfast=1\n.ENDL res_fast\n")
    return library


def unequal(folder, cell):
    """Half A's collector strip runs on into a third unit's."""
    sketch = pair_sketch(cell)
    third = sketch.unit(150000)
    sketch.box("Metal1", sketch.own["C"].right, sketch.own["C"].bottom, third["C"].left, third["C"].top)
    sketch.write(folder / f"{cell}.gds")


def foreign(folder, cell):
    """Half A's collector strip tied to its base strip, with the base pin left out."""
    sketch = pair_sketch(cell, drop=("B_A",))
    collector, base = sketch.own["C"], sketch.own["B"]
    sketch.box("Metal1", collector.left, base.bottom, collector.left + 120, collector.top)
    sketch.write(folder / f"{cell}.gds")


RES_FAILURES = [
    ("no pin",           "drop",    "kit",     "no label C_B"),
    ("missing gds",      "absent",  "kit",     "no GDS"),
    ("garbled gds",      "garbled", "kit",     "is not a GDSII stream"),
    ("unequal units",    "unequal", "kit",     "nets C_A and C_B reach 2 and 1 units"),
    ("foreign terminal", "foreign", "kit",     "net C_A reaches B terminals"),
    ("no cornerRES",     "whole",   "bare",    "selects no cornerRES.lib section"),
    ("unknown corner",   "whole",   "unknown", "section res_fast is not res_typ"),
]


@pytest.mark.parametrize("layout, header, message", [case[1:] for case in RES_FAILURES],
                         ids=[case[0] for case in RES_FAILURES])
def test_res_failing_input(kit, tmp_path, layout, header, message):
    cell = "failing_res"
    if layout == "drop":
        pair_layout(tmp_path, cell, drop=("C_B",))
    elif layout == "garbled":
        garbled(tmp_path, cell)
    elif layout == "unequal":
        unequal(tmp_path, cell)
    elif layout == "foreign":
        foreign(tmp_path, cell)
    elif layout == "whole":
        pair_layout(tmp_path, cell)
    corner = KIT / "models" / "cornerHBT.lib"
    headers = {
        "kit":     kit["header"],
        "bare":    tmp_path / "bare_header.spice",
        "unknown": tmp_path / "unknown_header.spice",
    }
    headers["bare"].write_text(f".lib {corner} hbt_typ\n.temp 27\n")
    headers["unknown"].write_text(f".lib {corner} hbt_typ\n.lib {fast_section(tmp_path)} res_fast\n.temp 27\n")

    done = run_res(kit, tmp_path, [cell], header=headers[header])
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stderr.startswith("pair: ") and message in done.stderr, done.stderr
    assert "Traceback" not in done.stderr
    assert "res_imbalance_pct" not in done.stdout
    assert "cap_imbalance_pct" in done.stdout and "dvbe_uv" in done.stdout
