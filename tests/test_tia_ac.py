# ============================================================================
# test_tia_ac.py -- TIA ac bench post against hand calculations
# ============================================================================

import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from indgrid import raw, spice
from scripts import load, stored

REPO    = Path(__file__).resolve().parents[1]
BENCH   = REPO / "benches" / "tia_ac.py"
CONTROL = REPO / "benches" / "tia_ac.ctl"
CASES   = Path(__file__).resolve().parent / "cases" / "tia_ac"
MODELS  = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

tia_ac = load("tia_ac")

FIGURES = ["zt_dbohm", "bw_ghz", "peaking_db", "gd_var_ps", "in_avg_pa", "power_mw", "vce_max_v"]

# One-pole network of one_pole.spice and npn_pair.spice
R_IN      = 80.0
C_IN      = 150e-15 + 50e-15
R_LOAD    = 2.5e3
VDD       = 2.5
BOLTZMANN = 1.380649e-23
KELVIN    = 300.15

# ngspice's grid of 'ac dec 100 10meg 100g', 401 points
GRID = [1e7 * 10 ** (step / 100) for step in range(401)]

# Agreement with the second calculation, as (relative, absolute)
TOLERANCES = {
    "zt_dbohm":  (0, 2e-4),
    "bw_ghz":    (5e-4, 0),
    "gd_var_ps": (5e-4, 0),
    "in_avg_pa": (1e-4, 0),
    "power_mw":  (1e-5, 0),
    "vce_max_v": (0, 1e-5),
}


def agrees(name, measured, expected):
    relative, absolute = TOLERANCES[name]
    return measured == pytest.approx(expected, rel=relative, abs=absolute)


# ----------------------------------------------------------------------------
# Raw case generator
# ----------------------------------------------------------------------------

def raw_text(plotname, names, points, complex_values):
    """An ngspice ASCII raw file of one plot; each point holds one value per name."""
    kinds = {"frequency": "frequency grid=3", "inoise_spectrum": "current-density"}
    lines = ["Title: * tia_ac case", f"Plotname: {plotname}", f"Flags: {'complex' if complex_values else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    for index, name in enumerate(names):
        kind = kinds.get(name, "current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Values:")
    for index, point in enumerate(points):
        for offset, value in enumerate(point):
            if complex_values:
                value = complex(value)
                word = f"{value.real:.15e},{value.imag:.15e}"
            else:
                word = f"{value:.15e}"
            lines.append(f" {index}\t{word}" if offset == 0 else f"\t{word}")
        lines.append("")
    return "\n".join(lines) + "\n"


def delay_phases(frequencies, delays=None):
    """Phase at each frequency, from 0 at the first and a delay in ps over each interval."""
    phases = [0.0]
    for index in range(len(frequencies) - 1):
        delay = delays[index] * 1e-12 if delays else 0.0
        phases.append(phases[-1] - 2 * math.pi * (frequencies[index + 1] - frequencies[index]) * delay)
    return phases


def ac_stored_case(frequencies, levels, delays=None):
    """v(out) at each frequency from its level in dB and, optionally, a delay in ps over each interval."""
    points = [[frequency, 10 ** (level / 20) * cmath.exp(1j * phase)]
              for frequency, level, phase in zip(frequencies, levels, delay_phases(frequencies, delays))]
    return raw_text("AC Analysis", ["frequency", "v(out)"], points, True)


def span_stored_case(frequencies, value):
    """The plot of the span file, with the one value of v(out) at each frequency."""
    return raw_text("AC Analysis", ["frequency", "v(out)"], [[frequency, value] for frequency in frequencies], True)


def noise_stored_case(frequencies, densities_pa):
    points = [[frequency, density * 1e-12] for frequency, density in zip(frequencies, densities_pa)]
    return raw_text("Noise Spectral Density Curves", ["frequency", "inoise_spectrum"], points, False)


def op_stored_case(voltages, supply_current=-2.4e-3):
    names = ["v(vcc)"] + [f"v({net})" for net in voltages]
    values = [VDD] + list(voltages.values())
    if supply_current is not None:
        names.append("i(vcc)")
        values.append(supply_current)
    return raw_text("Operating Point", names, [values], False)


GHZ     = 1e9
DROP    = [1e7, 1 * GHZ, 10 * GHZ, 20 * GHZ, 50 * GHZ, 100 * GHZ]
DELAY   = [1e7, 1 * GHZ, 5 * GHZ, 15 * GHZ, 50 * GHZ, 100 * GHZ]
PEAKS   = [1e7, 2 * GHZ, 5 * GHZ, 10 * GHZ, 20 * GHZ, 100 * GHZ, 200 * GHZ]
FLAT_DB = [60, 60, 60, 60, 50, 40]

# Span points at 60 dB. SPAN_VALUE gives 8 ps from the 5 GHz point of ac_delay_falling, whose own 15 GHz
# point gives 5 ps. COARSE_VALUE gives 30 ps from that of ac_coarse_phase, too coarse a step to unwrap.
SPAN_VALUE   = 1e3 * cmath.exp(1j * delay_phases(DELAY[:4], [20, 15, 8])[-1])
COARSE_VALUE = 1e3 * cmath.exp(1j * delay_phases(DELAY[:4], [10, 10, 30])[-1])

# Vce of xdut.xq1 and xdut.xs.xq: 1.3 V and 0.9 V, then 0.9 V and 1.3 V
HIGH_FIRST = {"xdut.c1": 1.3, "xdut.b1": 0.8, "xdut.c2": 1.5, "xdut.xs.b": 0.95, "xdut.e2": 0.6}
HIGH_LAST  = {"xdut.c1": 0.9, "xdut.b1": 0.8, "xdut.c2": 1.9, "xdut.xs.b": 0.95, "xdut.e2": 0.6}


def generated():
    """Every raw case file of tests/cases/tia_ac, by name."""
    cases = {
        "ac_drop_past.raw":        ac_stored_case(DROP, [60, 60, 59, 56.99, 58, 58]),
        "ac_drop_short.raw":       ac_stored_case(DROP, [60, 60, 59, 57.01, 58, 58]),
        "ac_fall_rise_fall.raw":   ac_stored_case([1e7, 1 * GHZ, 5 * GHZ, 10 * GHZ, 20 * GHZ, 50 * GHZ, 100 * GHZ],
                                           [60, 60, 56.5, 59, 56, 50, 40]),
        "ac_peaks_high_first.raw": ac_stored_case(PEAKS, [60, 61, 60, 60.5, 55, 45, 70]),
        "ac_peaks_high_last.raw":  ac_stored_case(PEAKS, [60, 60.5, 60, 61, 55, 45, 70]),
        "ac_delay_falling.raw":    ac_stored_case(DELAY, FLAT_DB, [20, 15, 5, 2, 2]),
        "ac_delay_rising.raw":     ac_stored_case(DELAY, FLAT_DB, [5, 15, 20, 2, 2]),
        "ac_coarse_phase.raw":     ac_stored_case(DELAY, FLAT_DB, [10, 10, 30, 2, 2]),
        "ac_start_late.raw":       ac_stored_case([1.002e7] + DELAY[1:], FLAT_DB),
        "ac_stop_short.raw":       ac_stored_case(DELAY[:5], FLAT_DB[:5]),
        "noise_flat.raw":          noise_stored_case([1e7, 1 * GHZ, 10 * GHZ, 15 * GHZ], [10, 10, 10, 10]),
        "noise_clipped.raw":       noise_stored_case([1e7, 10 * GHZ, 20 * GHZ], [10, 10, 30]),
        "noise_short.raw":         noise_stored_case([1e7, 1 * GHZ, 10 * GHZ, 14.79 * GHZ], [10, 10, 10, 10]),
        "noise_negative.raw":      noise_stored_case([1e7, 1 * GHZ, 10 * GHZ, 15 * GHZ], [10, -10, 10, 10]),
        "span_good.raw":           span_stored_case([15 * GHZ], SPAN_VALUE),
        "span_above.raw":          span_stored_case([15.016 * GHZ], SPAN_VALUE),
        "span_below.raw":          span_stored_case([14.984 * GHZ], SPAN_VALUE),
        "span_two_points.raw":     span_stored_case([14.79 * GHZ, 15 * GHZ], SPAN_VALUE),
        "span_zero.raw":           span_stored_case([15 * GHZ], 0),
        "span_coarse_phase.raw":   span_stored_case([15 * GHZ], COARSE_VALUE),
        "span_noise_plot.raw":     noise_stored_case([15 * GHZ], [10]),
        "op_high_first.raw":       op_stored_case(HIGH_FIRST),
        "op_high_last.raw":        op_stored_case(HIGH_LAST),
        "op_no_base.raw":          op_stored_case({net: volts for net, volts in HIGH_FIRST.items() if net != "xdut.xs.b"}),
        "op_no_supply.raw":        op_stored_case(HIGH_FIRST, supply_current=None),
    }

    # garbled copies: a letter O in the first value, one point fewer than the header says
    cases["ac_bad_number.raw"] = re.sub(r"(?m)^(\t\d\.)", r"\1O", cases["ac_delay_falling.raw"], count=1)
    cases["ac_wrong_count.raw"] = cases["ac_delay_falling.raw"].replace("No. Points: 6", "No. Points: 7")
    cases["noise_bad_number.raw"] = re.sub(r"(?m)^(\t\d\.)", r"\1O", cases["noise_flat.raw"], count=1)
    cases["span_bad_number.raw"] = re.sub(r"(?m)^(\t\d\.)", r"\1O", cases["span_good.raw"], count=1)
    return cases


def test_cases_match_generator():
    for name, text in generated().items():
        assert stored("tia_ac", name).read_text() == text, \
            f"{name} differs from its generator; run PYTHONPATH=. python3 tests/test_tia_ac.py"


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

def run_bench(folder, cells, models=False):
    """The testbench with CELLS and the bench's control script, run as signoff would leave its folder."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / cells, folder / "cells.spice")
    lines = ["* tia ac bench"]
    if models:
        lines.append(f".lib {MODELS / 'cornerHBT.lib'} hbt_typ")
    lines += (CASES / "bench.spice").read_text().splitlines()[1:]
    lines += [f".include {folder / 'cells.spice'}", f".include {CONTROL}", ".end", ""]
    deck = "\n".join(lines)
    (folder / "run.sp").write_text(deck)
    spice.run(deck, folder, "run")
    return folder


@pytest.fixture(scope="session")
def one_pole(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("one_pole"), "one_pole.spice")


@pytest.fixture(scope="session")
def npn_pair(tmp_path_factory):
    assert (MODELS / "cornerHBT.lib").is_file(), f"no HBT corner library at {MODELS}"
    return run_bench(tmp_path_factory.mktemp("npn_pair"), "npn_pair.spice", models=True)


@pytest.fixture(scope="session")
def npn_op(tmp_path_factory, npn_pair):
    """The pair's own operating point, printed by ngspice from a deck without the bench's control script."""
    folder = tmp_path_factory.mktemp("npn_op")
    deck = (npn_pair / "run.sp").read_text().replace(f".include {CONTROL}", "\n".join([
        ".control", "op",
        "let vce_xq1 = v(xdut.c1)",
        "let vce_xs = v(xdut.c2) - v(xdut.e2)",
        "let power_w = -i(vcc) * v(vcc)",
        "print vce_xq1 vce_xs power_w", ".endc"]))
    output = spice.run(deck, folder, "own_op")
    found = {name: spice.printed(output, name) for name in ("vce_xq1", "vce_xs", "power_w")}
    for name, value in found.items():
        print(f"own op {name} = {value:.7g}")
    return found


def ac_of(folder):
    return tia_ac.ac_sweep(tia_ac.read_plot(folder, tia_ac.AC_FILE))


def span_of(folder):
    point = tia_ac.span_point(tia_ac.read_plot(folder, tia_ac.SPAN_FILE))
    return tia_ac.delay_span(*ac_of(folder), point)


# ----------------------------------------------------------------------------
# Second calculations
# ----------------------------------------------------------------------------

def one_pole_zt():
    corner = 1 / (2 * math.pi * R_IN * C_IN)
    return 20 * math.log10(R_IN / math.sqrt(1 + (1e7 / corner) ** 2))


def one_pole_bw():
    """Exact frequency 3 dB below the 10 MHz value, in GHz."""
    corner = 1 / (2 * math.pi * R_IN * C_IN)
    return corner * math.sqrt(10 ** 0.3 * (1 + (1e7 / corner) ** 2) - 1) / 1e9


def one_pole_value(frequency):
    return R_IN / (1 + 2j * math.pi * frequency * R_IN * C_IN)


def one_pole_delay(frequency):
    tau = R_IN * C_IN
    return tau / (1 + (2 * math.pi * frequency * tau) ** 2)


def one_pole_gd_var(stop=15e9):
    """Analytic delay at the first and last midpoints of the grid closed by a point at STOP, in ps."""
    kept = [frequency for frequency in GRID if frequency < stop * (1 - 1e-3)] + [stop]
    return (one_pole_delay((kept[0] + kept[1]) / 2) - one_pole_delay((kept[-2] + kept[-1]) / 2)) * 1e12


def one_pole_noise():
    return math.sqrt(4 * BOLTZMANN * KELVIN / R_IN) * 1e12


def test_ngspice_grid(one_pole):
    found, _ = ac_of(one_pole)
    assert len(found) == len(GRID)
    assert all(measured == pytest.approx(expected, rel=1e-12) for measured, expected in zip(found, GRID))


def test_transimpedance(one_pole):
    _, values = ac_of(one_pole)
    assert agrees("zt_dbohm", tia_ac.zt_dbohm(values), one_pole_zt())


def test_bandwidth(one_pole):
    found, values = ac_of(one_pole)
    assert agrees("bw_ghz", tia_ac.bw_ghz(found, values), one_pole_bw())


def test_ngspice_span_point(one_pole):
    frequency, value = tia_ac.span_point(tia_ac.read_plot(one_pole, tia_ac.SPAN_FILE))
    assert frequency == 15e9
    assert value == pytest.approx(one_pole_value(15e9), rel=1e-6)


def test_group_delay(one_pole):
    # grid points to 14.79 GHz, then 15 GHz
    found, values = span_of(one_pole)
    delays = tia_ac.group_delays(found, values)
    assert len(delays) == sum(frequency <= 15e9 for frequency in GRID)
    assert delays[-1][0] == pytest.approx((GRID[317] + 15e9) / 2, rel=1e-12)
    for frequency, delay in delays:
        assert delay == pytest.approx(one_pole_delay(frequency), rel=1e-4)
    assert agrees("gd_var_ps", tia_ac.gd_var_ps(found, values), one_pole_gd_var())


def test_group_delay_without_span_point_fails(one_pole):
    found, values = ac_of(one_pole)
    with pytest.raises(tia_ac.BenchError, match="stops at 1.47911e\\+10 Hz, short of 1.5e\\+10 Hz"):
        tia_ac.group_delays(found, values)


def test_noise_of_lone_resistor(one_pole):
    found, density = tia_ac.noise_sweep(tia_ac.read_plot(one_pole, tia_ac.NOISE_FILE))
    assert agrees("in_avg_pa", tia_ac.in_avg_pa(found, density), one_pole_noise())


def test_noise_density_of_lone_resistor(one_pole):
    # The density needs no span, so it is checked apart from the average.
    density = raw.read(one_pole / tia_ac.NOISE_FILE)["inoise_spectrum"]
    assert all(agrees("in_avg_pa", value * 1e12, one_pole_noise()) for value in density)


def test_power(one_pole):
    op = tia_ac.read_plot(one_pole, tia_ac.OP_FILE)
    assert agrees("power_mw", tia_ac.power_mw(op), VDD ** 2 / R_LOAD * 1e3)


def test_vce_of_kit_npn(npn_pair, npn_op):
    op = tia_ac.read_plot(npn_pair, tia_ac.OP_FILE)
    deck, cells = (npn_pair / "run.sp").read_text(), (npn_pair / "cells.spice").read_text()
    found = dict(tia_ac.collector_emitter(op, deck, cells))
    assert sorted(found) == ["xdut.xq1", "xdut.xs.xq"]
    assert agrees("vce_max_v", found["xdut.xq1"], npn_op["vce_xq1"])
    assert agrees("vce_max_v", found["xdut.xs.xq"], npn_op["vce_xs"])
    assert npn_op["vce_xq1"] - npn_op["vce_xs"] > 0.1
    assert agrees("vce_max_v", tia_ac.vce_max_v(op, deck, cells), npn_op["vce_xq1"])


# ----------------------------------------------------------------------------
# Tolerances against mistakes
# ----------------------------------------------------------------------------

def crossing_neighbours():
    """Grid points on either side of the one-pole 3 dB crossing, in GHz."""
    bandwidth = one_pole_bw() * 1e9
    below = max(frequency for frequency in GRID if frequency < bandwidth)
    above = min(frequency for frequency in GRID if frequency > bandwidth)
    return below / 1e9, above / 1e9


MISTAKES = [
    ("zt_dbohm",  "10 log10 in place of 20 log10",  lambda: one_pole_zt() / 2),
    ("zt_dbohm",  "swapped sign",                   lambda: -one_pole_zt()),
    ("bw_ghz",    "doubled",                        lambda: 2 * one_pole_bw()),
    ("bw_ghz",    "halved",                         lambda: one_pole_bw() / 2),
    ("bw_ghz",    "grid point before the crossing", lambda: crossing_neighbours()[0]),
    ("bw_ghz",    "grid point after the crossing",  lambda: crossing_neighbours()[1]),
    ("bw_ghz",    "half power in place of 3 dB",    lambda: 1 / (2 * math.pi * R_IN * C_IN) / 1e9),
    ("gd_var_ps", "doubled",                        lambda: 2 * one_pole_gd_var()),
    ("gd_var_ps", "span to 14.79 GHz",              lambda: one_pole_gd_var(GRID[317])),
    ("gd_var_ps", "span to 100 GHz",                lambda: one_pole_gd_var(100e9)),
    ("gd_var_ps", "span to 10 GHz",                 lambda: one_pole_gd_var(10e9)),
    ("in_avg_pa", "2kT in place of 4kT",            lambda: one_pole_noise() / math.sqrt(2)),
    ("in_avg_pa", "0 C in place of 27 C",           lambda: one_pole_noise() * math.sqrt(273.15 / KELVIN)),
    ("power_mw",  "swapped sign",                   lambda: -VDD ** 2 / R_LOAD * 1e3),
    ("power_mw",  "doubled",                        lambda: 2 * VDD ** 2 / R_LOAD * 1e3),
]


@pytest.mark.parametrize("name, mistake, value", MISTAKES, ids=[f"{case[0]} {case[1]}" for case in MISTAKES])
def test_tolerance_refuses_mistake(name, mistake, value):
    expected = {"zt_dbohm": one_pole_zt, "bw_ghz": one_pole_bw, "gd_var_ps": one_pole_gd_var,
                "in_avg_pa": one_pole_noise, "power_mw": lambda: VDD ** 2 / R_LOAD * 1e3}[name]()
    assert not agrees(name, value(), expected), mistake


def test_group_delay_sign(one_pole):
    # A swapped sign leaves the variation alone, so the delays themselves are checked.
    found, values = span_of(one_pole)
    first = tia_ac.group_delays(found, values)[0][1]
    assert first == pytest.approx(R_IN * C_IN, rel=1e-3)


def test_vce_mistakes(npn_op):
    # collector less base, least in place of greatest, and the swapped sign
    assert not agrees("vce_max_v", HIGH_FIRST["xdut.c1"] - HIGH_FIRST["xdut.b1"], 1.3)
    assert not agrees("vce_max_v", npn_op["vce_xs"], npn_op["vce_xq1"])
    assert not agrees("vce_max_v", -npn_op["vce_xq1"], npn_op["vce_xq1"])


# ----------------------------------------------------------------------------
# Fixed cases
# ----------------------------------------------------------------------------

def case_ac(name):
    return tia_ac.ac_sweep(raw.read(stored("tia_ac", name)))


def test_bandwidth_just_past_3_db():
    found, values = case_ac("ac_drop_past.raw")
    expected = 10 ** (10 + 2 / 2.01 * math.log10(2))
    assert tia_ac.bw_ghz(found, values) == pytest.approx(expected / 1e9, rel=1e-9)


def test_bandwidth_just_short_of_3_db():
    found, values = case_ac("ac_drop_short.raw")
    with pytest.raises(tia_ac.BenchError, match="never falls 3 dB below"):
        tia_ac.bw_ghz(found, values)


def test_bandwidth_first_crossing():
    found, values = case_ac("ac_fall_rise_fall.raw")
    first = 10 ** (9 + 3 / 3.5 * math.log10(5))
    assert tia_ac.bw_ghz(found, values) == pytest.approx(first / 1e9, rel=1e-9)


@pytest.mark.parametrize("name", ["ac_peaks_high_first.raw", "ac_peaks_high_last.raw"])
def test_peaking_greatest_in_either_order(name):
    _, values = case_ac(name)
    assert tia_ac.peaking_db(values) == pytest.approx(1.0, abs=1e-9)


def test_peaking_zero_without_peak():
    _, values = case_ac("ac_drop_past.raw")
    assert tia_ac.peaking_db(values) == 0


@pytest.mark.parametrize("name", ["ac_delay_falling.raw", "ac_delay_rising.raw"])
def test_group_delay_span_in_either_order(name):
    found, values = case_ac(name)
    assert tia_ac.gd_var_ps(found, values) == pytest.approx(15.0, rel=1e-9)


def test_noise_flat():
    found, density = tia_ac.noise_sweep(raw.read(stored("tia_ac", "noise_flat.raw")))
    assert tia_ac.in_avg_pa(found, density) == pytest.approx(10.0, rel=1e-12)


def test_noise_cut_at_15_ghz():
    # Squared density 100 pA^2/Hz to 10 GHz, then linear to 900 at 20 GHz, so 500 at 15 GHz.
    found, density = tia_ac.noise_sweep(raw.read(stored("tia_ac", "noise_clipped.raw")))
    area = 100 * (10e9 - 1e7) + (100 + 500) / 2 * 5e9
    assert tia_ac.in_avg_pa(found, density) == pytest.approx(math.sqrt(area / (15e9 - 1e7)), rel=1e-12)


@pytest.mark.parametrize("name", ["op_high_first.raw", "op_high_last.raw"])
def test_vce_greatest_in_either_order(name):
    op = raw.read(stored("tia_ac", name))
    deck, cells = (CASES / "bench.spice").read_text(), (CASES / "npn_pair.spice").read_text()
    assert tia_ac.vce_max_v(op, deck, cells) == pytest.approx(1.3, abs=1e-12)


@pytest.mark.parametrize("start, passes", [(1.0009e7, True), (1.0011e7, False), (0.9989e7, False)])
def test_sweep_start_tolerance(start, passes):
    plot = raw.Plot("AC Analysis", {"frequency": [complex(start, 0), complex(1e9, 0)]})
    if passes:
        assert tia_ac.frequencies(plot, "case")[0] == start
    else:
        with pytest.raises(tia_ac.BenchError, match="not 1e\\+07 Hz"):
            tia_ac.frequencies(plot, "case")


@pytest.mark.parametrize("stop, passes", [(14.986e9, True), (14.984e9, False)])
def test_noise_stop_tolerance(stop, passes):
    plot = raw.Plot("Noise Spectral Density Curves", {"frequency": [1e7, stop], "inoise_spectrum": [1e-11, 1e-11]})
    if passes:
        assert tia_ac.noise_sweep(plot)[0][-1] == stop
    else:
        with pytest.raises(tia_ac.BenchError, match="short of 1.5e\\+10 Hz"):
            tia_ac.noise_sweep(plot)


def span_plot(frequency, value=1e3):
    return raw.Plot("AC Analysis", {"frequency": [frequency], "v(out)": [complex(value)]})


@pytest.mark.parametrize("frequency, passes", [(complex(15.014e9, 0), True), (complex(15.016e9, 0), False),
                                               (complex(14.986e9, 0), True), (complex(14.984e9, 0), False)])
def test_span_point_tolerance(frequency, passes):
    if passes:
        assert tia_ac.span_point(span_plot(frequency)) == (frequency.real, 1e3)
    else:
        with pytest.raises(tia_ac.BenchError, match=re.escape(f"lies at {frequency.real:.6g} Hz, not 1.5e+10 Hz")):
            tia_ac.span_point(span_plot(frequency))


def test_span_point_not_real_fails():
    with pytest.raises(tia_ac.BenchError, match="is not real"):
        tia_ac.span_point(span_plot(complex(15e9, 1.0)))


def test_delay_span_drops_points_at_15_ghz():
    found = [1e7, 1e9, 14.984e9, 14.986e9, 15e9, 20e9]
    values = [1, 2, 3, 4, 5, 6]
    assert tia_ac.delay_span(found, values, (15.001e9, 7)) == ([1e7, 1e9, 14.984e9, 15.001e9], [1, 2, 3, 7])


@pytest.mark.parametrize("stop, passes", [(14.986e9, True), (14.984e9, False)])
def test_group_delay_stop_tolerance(stop, passes):
    found = [1e7, 1e9, stop]
    values = [1, cmath.exp(-0.1j), cmath.exp(-0.2j)]
    if passes:
        assert len(tia_ac.group_delays(found, values)) == 2
    else:
        with pytest.raises(tia_ac.BenchError, match="short of 1.5e\\+10 Hz"):
            tia_ac.group_delays(found, values)


# ----------------------------------------------------------------------------
# Whole post on fixed files
# ----------------------------------------------------------------------------

GOOD = {
    "run.sp":        "bench.spice",
    "cells.spice":   "npn_pair.spice",
    "tia_op.raw":    "op_high_first.raw",
    "tia_ac.raw":    "ac_delay_falling.raw",
    "tia_span.raw":  "span_good.raw",
    "tia_noise.raw": "noise_flat.raw",
}

# Delays of 20, 15 and 8 ps, the last from the span point, where the AC sweep's own 15 GHz point gives 5 ps
GOOD_FIGURES = {
    "zt_dbohm":   60.0,
    "bw_ghz":     15 * (50 / 15) ** 0.3,
    "peaking_db": 0.0,
    "gd_var_ps":  12.0,
    "in_avg_pa":  10.0,
    "power_mw":   6.0,
    "vce_max_v":  1.3,
}


def folder_of(tmp_path, **replaced):
    """A run folder of the good files, with files replaced by cases or left out (None)."""
    for name, kept in GOOD.items():
        kept = replaced.get(name.replace(".", "_"), kept)
        if kept is not None:
            shutil.copy(stored("tia_ac", kept), tmp_path / name)
    return tmp_path


def run_post(folder, capsys):
    code = tia_ac.main([str(folder)])
    printed = capsys.readouterr()
    return code, printed.out, printed.err


def test_good_folder(tmp_path, capsys):
    code, out, err = run_post(folder_of(tmp_path), capsys)
    assert code == 0, err
    lines = re.findall(r"(?m)^(\w+) = (\S+)$", out)
    assert [name for name, _ in lines] == FIGURES and len(out.splitlines()) == len(FIGURES)
    for name, number in lines:
        assert float(number) == pytest.approx(GOOD_FIGURES[name], rel=1e-5, abs=1e-9), name


FAILURES = [
    ("no op file",        dict(tia_op_raw=None),                      "tia_op.raw: no raw file"),
    ("no ac file",        dict(tia_ac_raw=None),                      "tia_ac.raw: no raw file"),
    ("no noise file",     dict(tia_noise_raw=None),                   "tia_noise.raw: no raw file"),
    ("no deck",           dict(run_sp=None),                          "no run.sp"),
    ("no cells",          dict(cells_spice=None),                     "no cells.spice"),
    ("bad number",        dict(tia_ac_raw="ac_bad_number.raw"),       "is not a number"),
    ("wrong point count", dict(tia_ac_raw="ac_wrong_count.raw"),      "expected 21"),
    ("bad noise number",  dict(tia_noise_raw="noise_bad_number.raw"), "is not a number"),
    ("no span file",      dict(tia_span_raw=None),                    "tia_span.raw: no raw file"),
    ("span above",        dict(tia_span_raw="span_above.raw"),        "lies at 1.5016e+10 Hz, not 1.5e+10 Hz"),
    ("span below",        dict(tia_span_raw="span_below.raw"),        "lies at 1.4984e+10 Hz, not 1.5e+10 Hz"),
    ("span two points",   dict(tia_span_raw="span_two_points.raw"),   "2 frequency points, not one at 1.5e+10 Hz"),
    ("bad span number",   dict(tia_span_raw="span_bad_number.raw"),   "is not a number"),
    ("span zero",         dict(tia_span_raw="span_zero.raw"),         "tia_span.raw: v(out) is zero"),
    ("span as noise",     dict(tia_span_raw="span_noise_plot.raw"),   "tia_span.raw holds the plot 'Noise Spectral"),
    ("span as ac sweep",  dict(tia_span_raw="ac_delay_falling.raw"),  "6 frequency points, not one"),
    ("ac start late",     dict(tia_ac_raw="ac_start_late.raw"),       "starts at 1.002e+07 Hz, not 1e+07 Hz"),
    ("ac stop short",     dict(tia_ac_raw="ac_stop_short.raw"),       "stops at 5e+10 Hz, short of 1e+11 Hz"),
    ("noise stop short",  dict(tia_noise_raw="noise_short.raw"),      "stops at 1.479e+10 Hz, short of 1.5e+10 Hz"),
    ("noise negative",    dict(tia_noise_raw="noise_negative.raw"),   "not a density"),
    ("noise as ac",       dict(tia_ac_raw="noise_flat.raw"),          "not 'ac analysis'"),
    ("no 3 dB fall",      dict(tia_ac_raw="ac_drop_short.raw"),       "never falls 3 dB below"),
    ("coarse phase",      dict(tia_ac_raw="ac_coarse_phase.raw", tia_span_raw="span_coarse_phase.raw"),
     "between 5e+09 Hz and 1.5e+10 Hz, too coarse to unwrap"),
    ("no npn13G2",        dict(cells_spice="one_pole.spice"),         "holds no npn13G2"),
    ("base vector gone",  dict(tia_op_raw="op_no_base.raw"),          "no vector v(xdut.xs.b)"),
    ("supply gone",       dict(tia_op_raw="op_no_supply.raw"),        "no vector i(vcc)"),
]


@pytest.mark.parametrize("replaced, message", [case[1:] for case in FAILURES], ids=[case[0] for case in FAILURES])
def test_failing_input(tmp_path, capsys, replaced, message):
    code, out, err = run_post(folder_of(tmp_path, **replaced), capsys)
    assert code == 1, out + err
    assert err.startswith("tia_ac: ") and message in err, err
    assert out == ""


def test_no_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = tia_ac.main([])
    printed = capsys.readouterr()
    assert code == 1 and "no run folder" in printed.err and printed.out == ""


# ----------------------------------------------------------------------------
# Whole post on an ngspice run
# ----------------------------------------------------------------------------

def test_whole_post(npn_pair, npn_op):
    done = subprocess.run([sys.executable, str(BENCH)], cwd=REPO, capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, SIGNOFF_DIR=str(npn_pair)))
    assert done.returncode == 0, done.stderr
    lines = re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)
    assert [name for name, _ in lines] == FIGURES and len(done.stdout.splitlines()) == len(FIGURES)
    found = {name: float(number) for name, number in lines}
    assert agrees("zt_dbohm", found["zt_dbohm"], one_pole_zt())
    assert agrees("bw_ghz", found["bw_ghz"], one_pole_bw())
    assert found["peaking_db"] == pytest.approx(0, abs=1e-9)
    assert agrees("gd_var_ps", found["gd_var_ps"], one_pole_gd_var())
    assert agrees("in_avg_pa", found["in_avg_pa"], one_pole_noise())
    assert agrees("power_mw", found["power_mw"], npn_op["power_w"] * 1e3)
    assert agrees("vce_max_v", found["vce_max_v"], max(npn_op["vce_xq1"], npn_op["vce_xs"]))


if __name__ == "__main__":
    for name, text in generated().items():
        stored("tia_ac", name).write_text(text)
