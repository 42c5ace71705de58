# ============================================================================
# test_tia_op.py -- TIA op and step posts, DC table
# ============================================================================

import math
import os
import re
import shutil
from pathlib import Path

import pytest

from indgrid import spice
from scripts import load, stored

REPO    = Path(__file__).resolve().parents[1]
CASES   = Path(__file__).resolve().parent / "cases" / "tia_op"
KIT     = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot")


tia_op    = load("tia_op")
tia_step  = load("tia_step")
tia_table = load("tia_table")


def run(module, arguments, capsys):
    code = module.main([str(argument) for argument in arguments])
    printed = capsys.readouterr()
    return code, printed.out, printed.err


def figures(module, arguments, capsys):
    code, out, err = run(module, arguments, capsys)
    assert code == 0, err
    lines = out.splitlines()
    found = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in lines)
    assert len(found) == len(lines)
    return {name: float(value) for name, value in found.items()}


def fails(module, arguments, capsys, says):
    code, out, err = run(module, arguments, capsys)
    assert code != 0
    assert out == ""
    assert says in err, err


# ----------------------------------------------------------------------------
# Op post
# ----------------------------------------------------------------------------

def op_folder(tmp_path, raw="op_order_a.raw", cells="op_cells.spice"):
    shutil.copy(CASES / "op_run.sp", tmp_path / "run.sp")
    shutil.copy(CASES / cells, tmp_path / "cells.spice")
    if raw:
        shutil.copy(stored("tia_op", raw), tmp_path / "tia_op.raw")
    return tmp_path


SCHEMATIC_PINS = {"q1": ("x", "b1", "in"), "q2": ("n2", "in", "0"), "cas_q2c": ("b1", "cas_mid", "n2")}
EXTRACTED_PINS = {"q1": ("x", "b1", "in"), "8": ("n2", "in", "0"), "q2c": ("b1", "mid", "n2")}


def op_hand(nets, currents, supply, pins=SCHEMATIC_PINS):
    """Figures from the case's voltages: Vce = Vc - Ve and Vbc = Vb - Vc, on the case netlist's pins."""
    volts = dict(nets, **{"0": 0.0})
    hand = {f"v_{net}_v": value for net, value in nets.items()}
    for device, (collector, base, emitter) in pins.items():
        hand[f"ic_{device}_ua"] = currents[device] * 1e6
        hand[f"vce_{device}_v"] = volts[collector] - volts[emitter]
        hand[f"vbc_{device}_v"] = volts[base] - volts[collector]
    current, vcc = supply
    hand["supply_ma"] = -current * 1e3
    hand["power_mw"] = -current * vcc * 1e3
    return hand


ORDER_A = op_hand({"in": 0.85, "out": 1.72, "vcc": 2.5, "b1": 1.74, "n2": 0.95, "x": 1.70, "cas_mid": 1.80},
                  {"q1": 7e-4, "q2": 3e-4, "cas_q2c": 2.98e-4}, (-2.5e-3, 2.5))
ORDER_B = op_hand({"in": 0.80, "out": 1.72, "vcc": 2.375, "b1": 1.74, "n2": 0.70, "x": 1.90, "cas_mid": 1.80},
                  {"q1": 3e-4, "q2": 7e-4, "cas_q2c": 2.98e-4}, (-3.1e-3, 2.375))

# Order A's values on a flat netlist as Magic extracts it: Q2 renumbered X8,
# and a floating wire piece that only a capacitor and a tie reach
EXTRACTED = op_hand({"in": 0.85, "out": 1.72, "vcc": 2.5, "b1": 1.74, "n2": 0.95, "x": 1.70, "mid": 1.80},
                    {"q1": 7e-4, "8": 3e-4, "q2c": 2.98e-4}, (-2.5e-3, 2.5), EXTRACTED_PINS)


def test_op_hand_values():
    # q1 0.85 V and 700 uA against q2 0.95 V and 300 uA, then 1.10 V and 300 uA against 0.70 V and 700 uA
    assert ORDER_A["vce_q1_v"] == pytest.approx(0.85) and ORDER_A["vce_q2_v"] == pytest.approx(0.95)
    assert ORDER_B["vce_q1_v"] == pytest.approx(1.10) and ORDER_B["vce_q2_v"] == pytest.approx(0.70)
    assert ORDER_A["vbc_cas_q2c_v"] == pytest.approx(0.06)
    assert ORDER_B["power_mw"] == pytest.approx(7.3625)


@pytest.mark.parametrize("raw, hand", [("op_order_a.raw", ORDER_A), ("op_order_b.raw", ORDER_B)])
def test_op_figures(tmp_path, capsys, raw, hand):
    found = figures(tia_op, ["--folder", op_folder(tmp_path, raw)], capsys)
    assert sorted(found) == sorted(hand)
    for name, value in hand.items():
        assert found[name] == pytest.approx(value, abs=1e-9), name


@pytest.mark.parametrize("raw, q1_larger", [("op_order_a.raw", False), ("op_order_b.raw", True)])
def test_op_devices_kept_apart(tmp_path, capsys, raw, q1_larger):
    found = figures(tia_op, ["--folder", op_folder(tmp_path, raw)], capsys)
    assert (found["vce_q1_v"] > found["vce_q2_v"]) is q1_larger
    assert (found["ic_q1_ua"] > found["ic_q2_ua"]) is not q1_larger


def test_op_extracted(tmp_path, capsys):
    found = figures(tia_op, ["--folder", op_folder(tmp_path, "op_extracted.raw", "op_cells_extracted.spice")], capsys)
    assert sorted(found) == sorted(EXTRACTED)
    for name, value in EXTRACTED.items():
        assert found[name] == pytest.approx(value, abs=1e-9), name


def test_op_extracted_no_ic(tmp_path, capsys):
    folder = op_folder(tmp_path, "op_extracted_no_ic.raw", "op_cells_extracted.spice")
    fails(tia_op, ["--folder", folder], capsys, "i(@q.xdut.x8.qnpn13g2[ic])")


def test_op_order(tmp_path, capsys):
    _, out, _ = run(tia_op, ["--folder", op_folder(tmp_path)], capsys)
    names = [line.split()[0] for line in out.splitlines()]
    assert names[:7] == ["v_in_v", "v_out_v", "v_vcc_v", "v_b1_v", "v_n2_v", "v_x_v", "v_cas_mid_v"]
    assert names[-2:] == ["supply_ma", "power_mw"]


@pytest.mark.parametrize("raw, says", [
    (None,              "no raw file"),
    ("op_garbled.raw",  "is not a number"),
    ("op_no_ic.raw",    "i(@q.xdut.xcas.xq2c.qnpn13g2[ic])"),
    ("op_no_net.raw",   "v(xdut.n2)"),
])
def test_op_bad_raw(tmp_path, capsys, raw, says):
    fails(tia_op, ["--folder", op_folder(tmp_path, raw)], capsys, says)


def test_op_truncated_raw(tmp_path, capsys):
    folder = op_folder(tmp_path)
    text = (folder / "tia_op.raw").read_text().rstrip().splitlines()
    (folder / "tia_op.raw").write_text("\n".join(text[:-3]) + "\n")
    fails(tia_op, ["--folder", folder], capsys, "words of values")


def test_op_no_npn(tmp_path, capsys):
    fails(tia_op, ["--folder", op_folder(tmp_path, cells="op_cells_no_npn.spice")], capsys, "no npn13G2")


def test_op_no_deck(tmp_path, capsys):
    folder = op_folder(tmp_path)
    (folder / "run.sp").unlink()
    fails(tia_op, ["--folder", folder], capsys, "no run.sp")


def test_op_two_points(tmp_path, capsys):
    folder = op_folder(tmp_path)
    text = (folder / "tia_op.raw").read_text()
    values = text.split("Values:\n")[1]
    second = re.sub(r"^ 0\t", " 1\t", values.rstrip() + "\n")
    (folder / "tia_op.raw").write_text(text.replace("No. Points: 1", "No. Points: 2").rstrip() + "\n" + second)
    fails(tia_op, ["--folder", folder], capsys, "not one operating point")


# ----------------------------------------------------------------------------
# Rf current
# ----------------------------------------------------------------------------

def rppd_size(schematic, name):
    """Model, w, l, b and m of one rppd in a schematic."""
    text = (REPO / "xschem" / schematic).read_text()
    found = re.findall(rf"(?m)^C {{sg13g2_pr/rppd\.sym}} .*{{name={name} (.*)}}$", text)
    assert len(found) == 1, f"{schematic} holds {len(found)} rppd named {name}"
    words = dict(word.split("=", 1) for word in found[0].split())
    return {key: words[key] for key in ("model", "w", "l", "b", "m")}


def test_rf_replica_follows_rf():
    assert rppd_size("tia_op_tb.sch", "RF_REPLICA") == rppd_size("rgc_tia.sch", "RF")


def rf_deck(current, replica=True):
    """Rf under a device number as extraction leaves it, a source at X drawing CURRENT through it."""
    size = rppd_size("tia_op_tb.sch", "RF_REPLICA")
    rppd = f"rppd w={size['w']} l={size['l']} b={size['b']} m={size['m']}"
    lines = ["* rf current",
             f".lib {KIT / 'models' / 'cornerRES.lib'} res_typ",
             ".temp 27",
             ".subckt rgc_tia IN OUT VCC VSS",
             f"X33 X GN VSS {rppd}",
             "VGN GN VSS 1.6",
             f"IX X VSS {current}",
             ".ends rgc_tia",
             "XDUT IN OUT VCC 0 rgc_tia",
             "VCC VCC 0 2.5",
             "RIN IN 0 1k",
             "ROUT OUT 0 1k"]
    if replica:
        lines.append(f"XRF_REPLICA 0 0 0 {rppd}")
    return "\n".join(lines + [f'.include "{REPO / "benches" / "tia_op.ctl"}"', ".end", ""])


def rf_folder(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    model = KIT / "osdi" / "r3_cmc.osdi"
    assert model.is_file(), f"no compiled r3_cmc model at {model}"
    (tmp_path / ".spiceinit").write_text(f"osdi {model}\nset num_threads=1\n")
    return tmp_path


# Rf sits at 1.6 V over its body and the replica at 0 V. The kit's rppd
# changes by a few ppm over that, well inside the tolerance.
@pytest.mark.parametrize("current", [10e-6, -10e-6])
def test_rf_current(tmp_path, current):
    output = spice.run(rf_deck(current), rf_folder(tmp_path), "rf")
    assert spice.printed(output, "i_rf_ua") == pytest.approx(current * 1e6, rel=1e-4)


def test_rf_current_no_replica(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run(rf_deck(10e-6, replica=False), rf_folder(tmp_path), "rf")


# ----------------------------------------------------------------------------
# Step post
# ----------------------------------------------------------------------------

def step_folder(tmp_path, raw):
    if raw:
        shutil.copy(stored("tia_op", raw), tmp_path / "tia_step.raw")
    return tmp_path


# Hand values of the piecewise-linear cases, in ps and mV. Initial is the flat
# level before 100 ps and final the flat level from 900 to 1000 ps; the band is
# 2 % of the step round the final value.
STEPS = {
    # 10 mV up, peak 12.5 mV; 1 mV at 100 + 50 x 0.1, 9 mV at 100 + 50 x 0.9;
    # last outside the band at 250 ps (9.5 mV), into 9.8 mV halfway to 300 ps (10.1 mV)
    "step_rising.raw":      dict(step_mv=10, overshoot_pct=25, rise_ps=(100 + 50 * 0.9) - (100 + 50 * 0.1),
                                 settle_ps=250 + 50 * (9.8 - 9.5) / (10.1 - 9.5) - 100),
    # in the band from 150 ps, out at 450 ps (10.4 mV), back into 10.2 mV halfway to 500 ps
    "step_leaves_band.raw": dict(step_mv=10, overshoot_pct=4, rise_ps=40,
                                 settle_ps=450 + 50 * (10.4 - 10.2) / (10.4 - 10.0) - 100),
    # 20 mV down, 0.5 mV beyond below and 1.2 mV back above; the band of 0.4 mV
    # is left last at 160 ps (981.2 mV), entered at 980.4 mV on the way to 980.1 mV
    "step_falling.raw":     dict(step_mv=-20, overshoot_pct=0.5 / 20 * 100, rise_ps=20 * 0.9 - 20 * 0.1,
                                 settle_ps=160 + 20 * (981.2 - 980.4) / (981.2 - 980.1) - 100),
    # no overshoot; 1 mV on 0 to 8 mV over 100 ps, 9 mV on 8 to 9.99 mV
    "step_monotone.raw":    dict(step_mv=10, overshoot_pct=0,
                                 rise_ps=(200 + 100 * (9 - 8) / (9.99 - 8)) - (100 + 100 * 1 / 8),
                                 settle_ps=200 + 100 * (9.8 - 8) / (9.99 - 8) - 100),
    # 1.01 mV, just over the least step
    "step_least_rise.raw":  dict(step_mv=1.01, overshoot_pct=0, rise_ps=50 * 0.8,
                                 settle_ps=150 - 50 * 0.02 - 100),
}


@pytest.mark.parametrize("raw", STEPS)
def test_step_figures(tmp_path, capsys, raw):
    found = figures(tia_step, ["--folder", step_folder(tmp_path, raw)], capsys)
    assert sorted(found) == sorted(STEPS[raw])
    for name, value in STEPS[raw].items():
        assert found[name] == pytest.approx(value, rel=1e-5, abs=1e-6), name


def test_step_settles_last(tmp_path, capsys):
    # The first entry into the band is at 149 ps; the figure must be the last one.
    found = figures(tia_step, ["--folder", step_folder(tmp_path, "step_leaves_band.raw")], capsys)
    assert found["settle_ps"] > 300


@pytest.mark.parametrize("raw, says", [
    ("step_small_rise.raw", "smaller than 1 mV"),
    ("step_small_fall.raw", "smaller than 1 mV"),
    ("step_never.raw",      "never settles"),
    ("step_garbled.raw",    "words of values"),
    ("step_no_out.raw",     "no vector v(out)"),
    (None,                  "no raw file"),
])
def test_step_refused(tmp_path, capsys, raw, says):
    fails(tia_step, ["--folder", step_folder(tmp_path, raw)], capsys, says)


def test_step_single_pole(tmp_path, capsys):
    # A 20 uA step into 1 kOhm || 50 fF: 20 mV, no overshoot, rise 2.197 RC.
    # The 5 ps edge multiplies the exponential by (RC/T)(exp(T/RC) - 1) and
    # leaves the 10 % to 90 % time alone; settling is RC ln(50 x that).
    assert shutil.which("ngspice"), "ngspice is not installed"
    resistance, capacitance, edge = 1e3, 50e-15, 5e-12
    tau = resistance * capacitance
    deck = "\n".join([
        "* single-pole step",
        "IIN 0 OUT PWL(0 0 100p 0 105p 20u)",
        f"R1 OUT 0 {resistance}",
        f"C1 OUT 0 {capacitance}",
        f'.include "{REPO / "benches" / "tia_step.ctl"}"',
        ".end",
        "",
    ])
    spice.run(deck, tmp_path, "single_pole")
    found = figures(tia_step, ["--folder", tmp_path], capsys)
    assert found["step_mv"] == pytest.approx(20, rel=1e-3)
    assert found["rise_ps"] == pytest.approx(math.log(9) * tau * 1e12, rel=0.02)
    assert found["overshoot_pct"] == pytest.approx(0, abs=0.1)
    stretch = tau / edge * (math.exp(edge / tau) - 1)
    assert found["settle_ps"] == pytest.approx(tau * math.log(50 * stretch) * 1e12, rel=0.02)


# ----------------------------------------------------------------------------
# DC table
# ----------------------------------------------------------------------------

def table_folder(tmp_path):
    folder = tmp_path / "op"
    shutil.copytree(CASES / "table", folder)
    for stored in folder.glob("*/*.log.txt"):
        stored.rename(stored.with_suffix(""))
    return folder


def table_rows(text):
    return {tuple(re.split(r"\s{2,}", line.strip())[:-5]): [float(word) for word in line.split()[-5:]]
            for line in text.splitlines()
            if line.startswith("   ") and not line.strip().startswith("=") and line.split()[-1] != "fast_hot"}


def test_table(tmp_path, capsys):
    out = tmp_path / "tia_dc.rst"
    code, _, err = run(tia_table, ["--folder", table_folder(tmp_path), "--out", out], capsys)
    assert code == 0, err
    text = out.read_text()
    assert text.startswith(".. This file is generated by studies/tia_table.py")
    assert "signoff sim signoff/tia.toml op --schematic --samples 0" in text.splitlines()[1]
    assert text.count(".. table::") == 3

    # the cases step each figure by a fixed amount from tt to fast_hot, corners in that order
    rows = table_rows(text)
    assert rows[("in",)] == pytest.approx([0.85, 0.86, 0.87, 0.88, 0.89])
    assert rows[("q2", "Ic, uA")] == pytest.approx([300, 280, 260, 240, 220])
    assert rows[("q2", "Vbc, V")] == pytest.approx([-0.10, -0.07, -0.04, -0.01, 0.02])
    assert rows[("Power, mW",)] == pytest.approx([6.25, 6.50, 6.75, 7.00, 7.25])
    assert rows[("Rf current, uA",)] == pytest.approx([-6, -2, 2, 6, 10])
    assert len(rows) == 4 + 6 + 3


@pytest.mark.parametrize("corner", ["tt", "slow_cold", "fast_hot"])
def test_table_missing_corner(tmp_path, capsys, corner):
    folder = table_folder(tmp_path)
    shutil.rmtree(folder / corner)
    out = tmp_path / "tia_dc.rst"
    fails(tia_table, ["--folder", folder, "--out", out], capsys, f"corner {corner} has no run folder")
    assert not out.exists()


@pytest.mark.parametrize("corner, says", [("tt", "which tt lacks"), ("fast_cold", "corner fast_cold lacks")])
def test_table_missing_figure(tmp_path, capsys, corner, says):
    folder = table_folder(tmp_path)
    post = folder / corner / "post.log"
    post.write_text("".join(line for line in post.read_text().splitlines(True) if not line.startswith("vce_q2_v")))
    fails(tia_table, ["--folder", folder, "--out", tmp_path / "tia_dc.rst"], capsys, says)


@pytest.mark.parametrize("log, line, says", [
    ("post.log", "vce_q2_v = 0.9.3\n", "vce_q2_v"),
    ("post.log", "tia_op: the raw file has no vector v(out)\n", "is no figure"),
    ("run.log",  "i_rf_ua = nan\n", "not a finite number"),
])
def test_table_garbled(tmp_path, capsys, log, line, says):
    folder = table_folder(tmp_path)
    path = folder / "slow_hot" / log
    kept = [text for text in path.read_text().splitlines(True) if not text.startswith(line.split()[0])]
    path.write_text("".join(kept) + line)
    fails(tia_table, ["--folder", folder, "--out", tmp_path / "tia_dc.rst"], capsys, says)


def test_table_no_rf_current(tmp_path, capsys):
    folder = table_folder(tmp_path)
    path = folder / "fast_cold" / "run.log"
    path.write_text(path.read_text().replace("i_rf_ua", "i_rf"))
    fails(tia_table, ["--folder", folder, "--out", tmp_path / "tia_dc.rst"], capsys, "printed no i_rf_ua")
