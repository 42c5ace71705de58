# ============================================================================
# tia_margin.py -- TIA speed margin with the layout estimate and trim
# ============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "studies"))

import tia_ac                      # noqa: E402
from indgrid import revision, spice  # noqa: E402
from formats import FormatError, markdown, shown, toml_table, toml_value # noqa: E402

FOLDER  = Path("build/tia_margin")
NETLIST = Path("build/netlists/rgc_tia.spice")
CONFIG  = Path("signoff/tia.toml")
LIMITS  = Path("signoff/tia.limits.toml")
REPORTS = Path("build/signoff")
CELL    = "rgc_tia"
BENCH   = "ac"
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot")
COMMAND = "python3 studies/tia_margin.py"
KIT     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# ----------------------------------------------------------------------------
# Layout estimates
# ----------------------------------------------------------------------------

# Extracted wiring capacitance of the first core's layout, signed off for issue
# 5, doc/tia.rst 5.7, as (net of that layout, net of today's core, fF). That
# core had no output follower, so the net extracted as OUT was its gain node
# and goes on GN.
EXTRACTED_FF = (("IN",   "IN",    5.6),
                ("X",    "X",    14.1),
                ("B1",   "B1",    7.1),
                ("C2",   "C2",    5.0),
                ("B3",   "B3",   18.6),
                ("C3",   "C3",   13.0),
                ("OUT",  "GN",   10.6),
                ("VCAS", "VCAS", 17.4))
REDESIGN = 1.3

# The pin OUT has no extracted value, so it takes the plan's value of
# architecture section 4.4 as it stands, without the 30 %.
PIN_FF = ("OUT", "OUT", 15.0)

# The plan's table, architecture section 4.4, as (node, net, fF)
PLAN_FF = (("IN",        "IN",  15.0),
           ("X",         "X",   10.0),
           ("B1",        "B1",   5.0),
           ("B3",        "B3",   5.0),
           ("C3",        "C3",   5.0),
           ("gain node", "GN",  15.0),
           ("OUT",       "OUT", 15.0))

# Each capacitor as (node, net, fF, source)
EXTRACTION = "extraction"
PLAN       = "plan"
ESTIMATES = {
    "layout": [(net, net, round(value * REDESIGN, 6), EXTRACTION) for _, net, value in EXTRACTED_FF]
              + [(*PIN_FF, PLAN)],
    "plan":   [(*row, PLAN) for row in PLAN_FF],
}
CAPACITOR = "CEST_{node}"
GROUND    = "VSS"

# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

# Drawn feedback pair of the schematic, lengths in um
RF_WIDTH   = 2.0
RF_LENGTH  = 4.0
CF_SIDE    = 3.05
RF_LINE    = re.compile(r"(?i)^(XRF\s+\S+\s+\S+\s+\S+\s+rppd\s+w=)(\S+)(\s+l=)(\S+)(\s.*)?$")
CF_LINE    = re.compile(r"(?i)^(XCF\s+\S+\s+\S+\s+cap_cmim\s+w=)(\S+)(\s+l=)(\S+)(\s.*)?$")

# Four codes evenly in dB, the highest at the drawn Rf
CODES         = 4
SPAN_DB       = 2.1
SPAN_LEAST_DB = 2.0
SPAN_MOST_DB  = 2.2
PRODUCT_HOLD  = 5e-3
LENGTH_GRID   = 0.005
SIDE_GRID     = 0.01

# Lone devices at tt for the fit and the check of the codes
PROBE_LENGTH = 2.0
PROBE_SIDE   = 6.0
PROBE_VOLTS  = 0.01
PROBE_HZ     = 1e9

# ----------------------------------------------------------------------------
# Trim legs
# ----------------------------------------------------------------------------

# The codes bench runs the ac deck with the trim pins driven by the parameter
LEGS        = "legs"
LEGS_BENCH  = "codes"
PARAMETER   = "trim"
TRIM_CODES  = (0, 1, 2, 3)
OFF_CODE    = 3

# Switch of each leg and its gate net, by bit of the code
SWITCHES    = (("XMS0", "G0"), ("XMS1", "G1"))
DUT         = "xdut"
SUPPLY      = "vcc"
LEVEL_VOLTS = 1e-3

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

# Figure, row of the limits file, heading, decimals, the worst end
COLUMNS = (("zt_dbohm",   "zt",      "zt, dBOhm",      2, "least"),
           ("bw_ghz",     "bw",      "bw, GHz",        2, "least"),
           ("in_avg_pa",  "noise",   "noise, pA/rtHz", 2, "greatest"),
           ("peaking_db", "peaking", "peaking, dB",    3, "greatest"),
           ("gd_var_ps",  "gd",      "gd, ps",         2, "greatest"),
           ("power_mw",   "power",   "power, mW",      2, "greatest"),
           ("vce_max_v",  "vce",     "vce, V",         3, "greatest"))

# Rows of the limits file at every trim code; power and vce have none
CODE_ROWS = {"zt_dbohm":   "zt_codes",
             "bw_ghz":     "bw_codes",
             "in_avg_pa":  "noise_codes",
             "peaking_db": "peaking_codes",
             "gd_var_ps":  "gd_codes"}

# Figure of the trim bench, row, heading, decimals, the worst end
TRIM_COLUMNS = (("span_db",     "trim_span",     "span, dB",          3, "least"),
                ("step_min_db", "trim_step_min", "least step, dB",    3, "least"),
                ("step_max_db", "trim_step_max", "greatest step, dB", 3, "greatest"))

# Design aim of issue 15; zt at the lowest code, power at fast_hot
AIMS = {"zt_dbohm":   50.3,
        "bw_ghz":     16.5,
        "in_avg_pa":  22.0,
        "peaking_db": 1.2,
        "gd_var_ps":  8.0,
        "power_mw":   9.5}
AIM_CORNER = {"power_mw": "fast_hot"}
AIM_LOWEST = ("zt_dbohm",)


class StudyError(RuntimeError):
    pass


def case_names():
    return ["drawn"] + [f"code{code}" for code in range(CODES)]


def config_path(estimate, case):
    return FOLDER / f"tia_margin_{estimate}_{case}.toml"


def schematic_folder(estimate, case):
    return FOLDER / estimate / case


def run_folder(estimate, case, bench=BENCH):
    return REPORTS / f"{config_path(estimate, case).stem}.sim.{bench}" / "spec" / bench


# ----------------------------------------------------------------------------
# Study netlist
# ----------------------------------------------------------------------------

def micrometres(word, where):
    try:
        return spice.number(word) * 1e6
    except spice.SpiceError:
        raise StudyError(f"{where}: {word!r} is no length") from None


def study_netlist(text, capacitors, rf_length, cf_side):
    """The core netlist with Rf and Cf redrawn and the estimate's capacitors to VSS added."""
    lines = text.split("\n")
    if any(line.lstrip().startswith("+") for line in lines):
        raise StudyError(f"{NETLIST} continues a line, which the study does not read")

    # the core's subcircuit
    opening = [number for number, line in enumerate(lines)
               if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1:2] == [CELL]]
    if len(opening) != 1:
        raise StudyError(f"the netlist defines {CELL} {len(opening)} times, not once")
    first = opening[0]
    closing = next((number for number in range(first + 1, len(lines))
                    if lines[number].split()[:1] and lines[number].split()[0].lower() == ".ends"), None)
    if closing is None:
        raise StudyError(f"{CELL} has no .ends")
    body = [number for number in range(first + 1, closing)
            if lines[number].split() and not lines[number].lstrip().startswith("*")]

    # trim switches, drain, gate, source and n-well
    for name, gate in SWITCHES:
        found = [lines[number].split() for number in body if lines[number].split()[0].upper() == name]
        if len(found) != 1 or len(found[0]) < 6 or found[0][2].upper() != gate:
            raise StudyError(f"{CELL} has no trim switch {name} gated by {gate}")

    # Rf and Cf as drawn, then redrawn
    written = list(lines)
    for pattern, name, drawn, new in ((RF_LINE, "XRF", (RF_WIDTH, RF_LENGTH), (RF_WIDTH, rf_length)),
                                      (CF_LINE, "XCF", (CF_SIDE, CF_SIDE), (cf_side, cf_side))):
        found = [number for number in body if lines[number].split()[0].upper() == name]
        if len(found) != 1:
            raise StudyError(f"{CELL} holds {name} {len(found)} times, not once")
        match = pattern.match(lines[found[0]].strip())
        if not match:
            raise StudyError(f"{name} is not drawn as the study expects: {lines[found[0]].strip()!r}")
        size = (micrometres(match[2], name), micrometres(match[4], name))
        if any(abs(have - want) > 1e-9 for have, want in zip(size, drawn)):
            raise StudyError(f"{name} is drawn {size[0]:g} by {size[1]:g} um, not {drawn[0]:g} by {drawn[1]:g} um")
        written[found[0]] = (f"{match[1]}{new[0]:.6g}e-6{match[3]}{new[1]:.6g}e-6{match[5] or ''}")

    # estimate capacitors on nets of the core
    nets = {word.upper() for number in body for word in lines[number].split()[1:] if "=" not in word}
    names = {lines[number].split()[0].upper() for number in body}
    added = []
    for node, net, femtofarads, _ in capacitors:
        name = CAPACITOR.format(node=re.sub(r"\W", "", node.upper()))
        if net.upper() not in nets:
            raise StudyError(f"{CELL} has no net {net}")
        if name in names:
            raise StudyError(f"{CELL} already holds {name}")
        if not femtofarads > 0:
            raise StudyError(f"the estimate puts {femtofarads} fF on {net}")
        names.add(name)
        added.append(f"{name} {net} {GROUND} {femtofarads:.6g}f")
    return "\n".join(written[:closing] + added + written[closing:])


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def on_grid(value, grid):
    return round(round(value / grid) * grid, 6)


def device_deck(lengths, sides):
    """Lone rppd of Rf's width at each length and lone square cap_cmim at each side, at tt."""
    models = KIT / "models"
    lines = ["* lone rppd and cap_cmim at tt",
             f".lib {models / 'cornerRES.lib'} res_typ",
             f".lib {models / 'cornerCAP.lib'} cap_typ",
             ".temp 27"]
    for index, length in enumerate(lengths):
        lines += [f"vr_{index} r_{index} 0 dc {PROBE_VOLTS:g}",
                  f"xr_{index} r_{index} 0 0 rppd w={RF_WIDTH:g}e-6 l={length:.6g}e-6 m=1 b=0"]
    for index, side in enumerate(sides):
        lines += [f"vc_{index} c_{index} 0 dc 0 ac 1",
                  f"xc_{index} c_{index} 0 cap_cmim w={side:.6g}e-6 l={side:.6g}e-6 m=1"]
    lines += [".control", "set numdgt=10", "op"]
    for index in range(len(lengths)):
        lines += [f"let r_{index}_ohm = -{PROBE_VOLTS:g} / i(vr_{index})", f"print r_{index}_ohm"]
    lines += [f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}"]
    for index in range(len(sides)):
        lines += [f"let c_{index}_ff = -imag(i(vc_{index})) / (2 * pi * {PROBE_HZ:g}) * 1e15",
                  f"print c_{index}_ff"]
    return "\n".join(lines + [".endc", ".end", ""])


def measure_devices(lengths, sides, folder):
    """Resistance in Ohm at each length and capacitance in fF at each side, from one ngspice run at tt."""
    osdi = KIT / "osdi" / "r3_cmc.osdi"
    if not osdi.is_file():
        raise StudyError(f"no compiled r3_cmc model at {osdi}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {osdi}\nset num_threads=1\n")
    try:
        output = spice.run(device_deck(lengths, sides), folder, "devices")
        ohms = [spice.printed(output, f"r_{index}_ohm") for index in range(len(lengths))]
        femtofarads = [spice.printed(output, f"c_{index}_ff") for index in range(len(sides))]
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None
    if any(value <= 0 for value in ohms + femtofarads):
        raise StudyError(f"a lone device reads {ohms} Ohm, {femtofarads} fF")
    return ohms, femtofarads


def choose_codes(measure):
    """Rf length and Cf side of each code, with the values that a second run of the lone devices gave.

    The rppd heads make R affine in length, and the cap_cmim sides make C a
    quadratic without a constant, so two lone devices of each fix the sizes.
    """
    (r_drawn, r_probe), (c_drawn, c_probe) = measure([RF_LENGTH, PROBE_LENGTH], [CF_SIDE, PROBE_SIDE])
    per_um = (r_drawn - r_probe) / (RF_LENGTH - PROBE_LENGTH)
    heads = r_drawn - per_um * RF_LENGTH
    area = (c_drawn / CF_SIDE - c_probe / PROBE_SIDE) / (CF_SIDE - PROBE_SIDE)
    edge = c_drawn / CF_SIDE - area * CF_SIDE
    if per_um <= 0 or area <= 0:
        raise StudyError(f"the lone devices give {per_um:g} Ohm/um and {area:g} fF/um2")
    product = r_drawn * c_drawn

    # sizes on the drawing grid, each Cf from its rounded Rf
    sizes = []
    for code in range(CODES):
        target = r_drawn * 10 ** (-(CODES - 1 - code) * SPAN_DB / (CODES - 1) / 20)
        length = on_grid((target - heads) / per_um, LENGTH_GRID)
        capacitance = product / (heads + per_um * length)
        side = on_grid((-edge + math.sqrt(edge * edge + 4 * area * capacitance)) / (2 * area), SIDE_GRID)
        sizes.append((length, side))

    ohms, femtofarads = measure([length for length, _ in sizes], [side for _, side in sizes])
    codes = [dict(code=code, rf_length=length, cf_side=side, rf_ohm=ohm, cf_ff=farads)
             for code, ((length, side), ohm, farads) in enumerate(zip(sizes, ohms, femtofarads))]
    judge_codes(codes, product)
    return codes, dict(rf_ohm=r_drawn, cf_ff=c_drawn, heads_ohm=heads, per_um_ohm=per_um)


def judge_codes(codes, product):
    """Rf times Cf within PRODUCT_HOLD of the drawn pair, Rf rising, its span within 2.0 to 2.2 dB."""
    for code in codes:
        held = code["rf_ohm"] * code["cf_ff"] / product - 1
        if abs(held) > PRODUCT_HOLD:
            raise StudyError(f"code {code['code']} holds Rf times Cf to {held * 100:+.2f} %, "
                             f"not within {PRODUCT_HOLD * 100:g} %")
    ohms = [code["rf_ohm"] for code in codes]
    if any(low >= high for low, high in zip(ohms, ohms[1:])):
        raise StudyError("Rf does not rise from code to code")
    span = 20 * math.log10(ohms[-1] / ohms[0])
    if not SPAN_LEAST_DB <= span <= SPAN_MOST_DB:
        raise StudyError(f"Rf spans {span:.3f} dB, not {SPAN_LEAST_DB:g} to {SPAN_MOST_DB:g} dB")
    return span


# ----------------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------------

def configuration(source, estimate, case, bench=BENCH):
    """A scratch configuration of one case: the product's limits and one bench, one ngspice thread."""
    benches = {entry.get("name"): entry for entry in source.get("bench", [])}
    if bench not in benches or "include" not in source or "library" not in source:
        raise StudyError(f"{CONFIG} has no bench {bench}, include or library")
    library = dict(source["library"], schematic=f"{schematic_folder(estimate, case)}/{{cell}}.spice")
    path = config_path(estimate, case)
    lines = ["# " + "=" * 76, f"# {path.name} -- scratch configuration of studies/tia_margin.py", "# " + "=" * 76, "",
             f"include = {toml_value(source['include'])}", ""]
    lines += toml_table("[library]", library)
    lines += toml_table("[[bench]]", benches[bench])
    lines += toml_table("[spice]", {"init": ["set num_threads=1"]})
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def limits(table):
    """Min and max of each corner row of the limits file that the ac bench answers."""
    found = {}
    for row in table.get("spec", []):
        if row.get("samples") or row.get("at") or row.get("stretch"):
            continue
        figure = row.get("figure", "")
        if figure.startswith(f"{BENCH}."):
            found[figure.split(".", 1)[1]] = (row["name"], row.get("min"), row.get("max"))
    missing = [figure for figure, *_ in COLUMNS if figure not in found]
    if missing:
        raise StudyError(f"{LIMITS} has no corner row of {', '.join(missing)}")
    for figure, row, *_ in COLUMNS:
        if found[figure][0] != row:
            raise StudyError(f"{LIMITS} names {figure} {found[figure][0]}, not {row}")
    return found


def code_limits(table):
    """Min and max of each figure at every trim code; power and vce from their corner rows."""
    found = dict(limits(table))
    rows = {}
    for row in table.get("spec", []):
        if row.get("samples") or row.get("stretch"):
            continue
        figure = row.get("figure", "")
        if figure.startswith(f"{LEGS_BENCH}."):
            rows[figure.split(".", 1)[1]] = row
    for figure, name in CODE_ROWS.items():
        row = rows.get(figure)
        if row is None:
            raise StudyError(f"{LIMITS} has no row of {LEGS_BENCH}.{figure}")
        if row["name"] != name:
            raise StudyError(f"{LIMITS} names {LEGS_BENCH}.{figure} {row['name']}, not {name}")
        if sorted(row.get("at", {}).get(PARAMETER, [])) != list(TRIM_CODES):
            raise StudyError(f"{LIMITS} holds {name} at {PARAMETER} {row.get('at', {}).get(PARAMETER)}, "
                             f"not at every code {list(TRIM_CODES)}")
        found[figure] = (name, row.get("min"), row.get("max"))
    return found


def trim_limits(table):
    """Min and max of the span and steps of the trim bench."""
    found = {}
    for row in table.get("spec", []):
        figure = row.get("figure", "")
        if figure.startswith("trim.") and not row.get("stretch"):
            found[figure.split(".", 1)[1]] = (row["name"], row.get("min"), row.get("max"))
    for figure, name, _, _, end in TRIM_COLUMNS:
        if figure not in found:
            raise StudyError(f"{LIMITS} has no row of trim.{figure}")
        if found[figure][0] != name:
            raise StudyError(f"{LIMITS} names trim.{figure} {found[figure][0]}, not {name}")
        if found[figure][1 if end == "least" else 2] is None:
            raise StudyError(f"{LIMITS} gives {name} no {'min' if end == 'least' else 'max'}")
    return {figure: found[figure] for figure, *_ in TRIM_COLUMNS}


def all_limits(table):
    return {BENCH: limits(table), LEGS_BENCH: code_limits(table), "trim": trim_limits(table)}


# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------

def simulate(estimate, case, bench=BENCH, sweep=None):
    """One bench of one case at the five corners with signoff sim, over a sweep if given; its run folder."""
    config = config_path(estimate, case)
    folder = ROOT / run_folder(estimate, case, bench)
    shutil.rmtree(ROOT / REPORTS / f"{config.stem}.sim.{bench}", ignore_errors=True)
    command = ["signoff", "sim", str(config), bench, "--schematic", "--samples", "0"]
    if sweep:
        command += ["--at", sweep]
    log = ROOT / FOLDER / f"{config.stem}.{bench}.log"
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise StudyError("signoff is not installed") from None
    log.write_text(done.stdout + done.stderr)

    # signoff sim exits with 1 on a missed row as on a failed run; the run folders tell which
    if done.returncode not in (0, 1):
        raise StudyError(f"'{' '.join(command)}' failed; see {FOLDER / log.name}")
    return folder


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def same_core(cells, netlist, where):
    """The run's cells hold the study's core statement for statement."""
    try:
        ran = spice.subcircuits(cells)
        wanted = spice.subcircuits(netlist)
    except spice.SpiceError as error:
        raise StudyError(f"{where}: {error}") from None
    if CELL not in ran:
        raise StudyError(f"{where} holds no {CELL}")
    ran_body = sorted(words for _, words in ran[CELL][1])
    wanted_body = sorted(words for _, words in wanted[CELL][1])
    if ran_body != wanted_body:
        lacking = [" ".join(words) for words in wanted_body if words not in ran_body]
        raise StudyError(f"{where} is not the study's {CELL}; it lacks {lacking[:3] or 'nothing but differs'}")


def check_gates(run, code, where):
    """Each switch's gate at the supply for a one in the code and at 0 V for a zero, at the run's operating point."""
    try:
        plot = tia_ac.read_plot(run, tia_ac.OP_FILE)
        supply = tia_ac.op_value(plot, f"v({SUPPLY})")
        levels = [tia_ac.op_value(plot, f"v({DUT}.{gate.lower()})") for _, gate in SWITCHES]
    except (tia_ac.BenchError, spice.SpiceError) as error:
        raise StudyError(f"{where}: {error}") from None
    for bit, ((_, gate), level) in enumerate(zip(SWITCHES, levels)):
        expected = supply if (code >> bit) & 1 else 0.0
        if abs(level - expected) > LEVEL_VOLTS:
            raise StudyError(f"{where}: {gate} is at {level:.6g} V, not at {expected:.6g} V of code {code}")


def code_run(folder, corner, code):
    """The run folder of one corner at one code, named by signoff as the corner and the swept value."""
    pattern = re.compile(rf"{re.escape(corner)}_{PARAMETER}_(\d+)(\.0+)?")
    found = {}
    for path in sorted(Path(folder).iterdir()) if Path(folder).is_dir() else []:
        match = pattern.fullmatch(path.name)
        if match and path.is_dir():
            found.setdefault(int(match[1]), []).append(path)
    if len(found.get(code, [])) != 1:
        raise StudyError(f"corner {corner} at code {code} has {len(found.get(code, []))} run folders in {folder}, "
                         "not one")
    strays = sorted(set(found) - set(TRIM_CODES))
    if strays:
        raise StudyError(f"corner {corner} has runs at {PARAMETER} {strays}, which is no code")
    return found[code][0]


def corner_figures(folder, corner, netlist, code=None):
    """The ac deck's figures of one corner's run folder, read by benches/tia_ac.py.

    Without a code the run is the ac bench's, whose trim pins are tied to VCC
    and so stand at the code with both legs off.
    """
    if code is None:
        run, where = Path(folder) / corner, f"corner {corner}"
        if not run.is_dir():
            raise StudyError(f"{where} has no run folder {run}")
    else:
        run, where = code_run(folder, corner, code), f"corner {corner} at code {code}"
    cells = run / tia_ac.CELLS_FILE
    if not cells.is_file():
        raise StudyError(f"{where} has no {cells}")
    same_core(cells.read_text(errors="replace"), netlist, cells)
    try:
        found = tia_ac.figures(run)
    except (tia_ac.BenchError, spice.SpiceError, OSError) as error:
        raise StudyError(f"{where}: {error}") from None
    for name, value in found.items():
        if not math.isfinite(value):
            raise StudyError(f"{where}: {name} is {value}")
    check_gates(run, OFF_CODE if code is None else code, where)
    return found


def case_table(folder, netlist, code=None):
    return {corner: corner_figures(folder, corner, netlist, code) for corner in CORNERS}


def legs_tables(folder, netlist):
    """The corner table of each trim code from one run of the codes bench over every code."""
    return {code: case_table(folder, netlist, code) for code in TRIM_CODES}


def worst(values, end):
    """The worst (corner, value) of a corner table, the least or the greatest; the first of equals."""
    if not values:
        raise StudyError("no value to judge")
    pick = min if end == "least" else max
    found = pick(values.values())
    return next((corner, value) for corner, value in values.items() if value == found)


def judged(value, end, bound):
    """Margin of the worst value to its bound, positive where it holds."""
    return value - bound if end == "least" else bound - value


# ----------------------------------------------------------------------------
# Span and steps
# ----------------------------------------------------------------------------

def trim_figures(levels):
    """zt of each code in code order, the steps from each code to the next, the span and the extreme steps.

    The steps follow the code numbers whatever the order of the table, so that
    a code out of order in zt gives a negative step.
    """
    if sorted(levels) != list(TRIM_CODES):
        raise StudyError(f"zt is given at codes {sorted(levels)}, not at {list(TRIM_CODES)}")
    ordered = [levels[code] for code in TRIM_CODES]
    if not all(math.isfinite(level) for level in ordered):
        raise StudyError(f"zt of the codes is {ordered}")
    steps = [high - low for low, high in zip(ordered, ordered[1:])]
    return dict(levels_db=ordered, steps_db=steps, span_db=ordered[-1] - ordered[0],
                step_min_db=min(steps), step_max_db=max(steps))


def trim_table(tables):
    """Span and steps at each corner from the zt of each code's corner table."""
    return {corner: trim_figures({code: table[corner]["zt_dbohm"] for code, table in tables.items()})
            for corner in CORNERS}


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def verdict(margin, decimals):
    return f"met by {shown(margin, decimals)}" if margin >= 0 else f"missed by {shown(-margin, decimals)}"


def bound_words(end, bound):
    return f"{'at least' if end == 'least' else 'at most'} {bound:g}"


def judgement(values, end, bounds, decimals):
    """The worst key and value of a table of values, its words against the row's bounds, and whether it holds.

    The far bound of a two-sided row must hold at every key too.
    """
    key, value = worst(values, end)
    _, least, most = bounds
    margin = judged(value, end, least if end == "least" else most)
    words, holds = verdict(margin, decimals), margin >= 0
    far, other = (most, "greatest") if end == "least" else (least, "least")
    for name, each in values.items():
        if far is not None and judged(each, other, far) < 0:
            words, holds = f"missed at {name}, {shown(each, decimals)}", False
    return key, value, words, holds


def estimate_table(estimate):
    """Heads and rows of an estimate's capacitors, each with the extracted net and value it comes from."""
    if estimate == "plan":
        return (["Node of the plan", "Net", "Added to VSS, fF"],
                [[node, net, f"{femtofarads:g}"] for node, net, femtofarads, _ in ESTIMATES[estimate]])
    extracted = {net: (name, value) for name, net, value in EXTRACTED_FF}
    rows = []
    for _, net, femtofarads, source in ESTIMATES[estimate]:
        if source == EXTRACTION:
            name, value = extracted[net]
            rows.append([net, name, f"{value:g}", f"{femtofarads:.2f}", "extraction plus 30 %"])
        else:
            rows.append([net, "none", "none", f"{femtofarads:.2f}", "plan, section 4.4"])
    return ["Net", "Extracted as", "Extracted, fF", "Added to VSS, fF", "Source"], rows


def case_rows(table, bounds):
    """Corner rows, then the worst with its corner and its margin to the limit and to the aim."""
    rows = [[corner] + [shown(table[corner][figure], decimals) for figure, _, _, decimals, _ in COLUMNS]
            for corner in CORNERS]
    worst_row, where, limit_row, against_limit, aim_row, against_aim = (["Worst"], ["Where"], ["Limit"],
                                                                        ["Against the limit"], ["Aim"],
                                                                        ["Against the aim"])
    for figure, _, _, decimals, end in COLUMNS:
        values = {name: table[name][figure] for name in CORNERS}
        corner, value, words, _ = judgement(values, end, bounds[figure], decimals)
        worst_row.append(shown(value, decimals))
        where.append(corner)
        limit_row.append(bound_words(end, bounds[figure][1 if end == "least" else 2]))
        against_limit.append(words)
        if figure in AIMS:
            aim_row.append(bound_words(end, AIMS[figure]))
            against_aim.append(verdict(judged(value, end, AIMS[figure]), decimals))
        else:
            aim_row.append("none")
            against_aim.append("none")
    return rows + [worst_row, where, limit_row, against_limit, aim_row, against_aim]


def worst_rows(tables, bounds, titles):
    """The worst corner's figure of each case, marked ** past its limit and * past only its aim."""
    rows = []
    for case, table in tables.items():
        row = [titles[case]]
        for figure, _, _, decimals, end in COLUMNS:
            corner, value = worst({name: table[name][figure] for name in CORNERS}, end)
            _, least, most = bounds[figure]
            marks = "**" if judged(value, end, least if end == "least" else most) < 0 else \
                "*" if figure in AIMS and judged(value, end, AIMS[figure]) < 0 else ""
            row.append(f"{shown(value, decimals)}{marks} ({corner})")
        rows.append(row)
    return rows


def trim_rows(trims, bounds):
    """zt of each code, the steps and the span at each corner; then the worst of each against its row."""
    corners = []
    for corner in CORNERS:
        found = trims[corner]
        corners.append([corner] + [f"{level:.3f}" for level in found["levels_db"]]
                       + [f"{step:.3f}" for step in found["steps_db"]] + [f"{found['span_db']:.3f}"])
    judged_rows = []
    for figure, row, heading, decimals, end in TRIM_COLUMNS:
        corner, value, words, _ = judgement({name: trims[name][figure] for name in CORNERS}, end, bounds[figure],
                                            decimals)
        judged_rows.append([heading, shown(value, decimals), corner, row,
                            bound_words(end, bounds[figure][1 if end == "least" else 2]), words])
    return corners, judged_rows


def part_summary(tables, bounds, titles, lowest, trims=None, trim_bounds=None):
    """Rows of one part's summary, with the rows of the limits file and the aims it meets and misses."""
    flat = {(case, corner): table[corner] for case, table in tables.items() for corner in CORNERS}
    rows, limits_missed, aims_met, aims_missed = [], [], [], []
    for figure, name, heading, decimals, end in COLUMNS:
        values = {f"{titles[case]}, {corner}": found[figure] for (case, corner), found in flat.items()}
        where, value, words, holds = judgement(values, end, bounds[figure], decimals)
        if not holds:
            limits_missed.append(bounds[figure][0])
        row = [heading, shown(value, decimals), where, bounds[figure][0],
               bound_words(end, bounds[figure][1 if end == "least" else 2]), words]
        if figure in AIMS:
            basis = {f"{titles[case]}, {corner}": found[figure] for (case, corner), found in flat.items()
                     if (figure not in AIM_LOWEST or case == lowest)
                     and AIM_CORNER.get(figure, corner) == corner}
            where, value = worst(basis, end)
            margin = judged(value, end, AIMS[figure])
            (aims_met if margin >= 0 else aims_missed).append(name)
            row += [bound_words(end, AIMS[figure]), f"{shown(value, decimals)} ({where})", verdict(margin, decimals)]
        else:
            row += ["none", "none", "none"]
        rows.append(row)
    if trims is not None:
        for figure, name, heading, decimals, end in TRIM_COLUMNS:
            values = {corner: trims[corner][figure] for corner in CORNERS}
            where, value, words, holds = judgement(values, end, trim_bounds[figure], decimals)
            if not holds:
                limits_missed.append(name)
            rows.append([heading, shown(value, decimals), where, name,
                         bound_words(end, trim_bounds[figure][1 if end == "least" else 2]), words,
                         "none", "none", "none"])
    return rows, limits_missed, aims_met, aims_missed


def listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def summary_words(part, limits_missed, aims_met, aims_missed):
    """Plain sentences of the limits and aims that one part meets and misses."""
    if limits_missed:
        rows = "the row" if len(limits_missed) == 1 else "the rows"
        verb = "is" if len(limits_missed) == 1 else "are"
        words = [f"With {part}, {rows} {listed(limits_missed)} of {LIMITS} {verb} missed, and every other row is met."]
    else:
        words = [f"With {part}, every row of {LIMITS} in the table below is met."]
    if not aims_missed:
        words.append("Every aim of issue 15 is met.")
    elif not aims_met:
        words.append("Every aim of issue 15 is missed.")
    else:
        words.append(f"Of the aims of issue 15, {listed(aims_met)} {'is' if len(aims_met) == 1 else 'are'} met "
                     f"and {listed(aims_missed)} {'is' if len(aims_missed) == 1 else 'are'} missed.")
    return " ".join(words)


def legs_words(code):
    """Which legs a code turns on; a leg is on with its pin at 0 V."""
    on = [f"L{bit}" for bit in range(len(SWITCHES)) if not (code >> bit) & 1]
    if not on:
        return "both legs off"
    return "both legs on" if len(on) == len(SWITCHES) else f"the leg {on[0]} on"


def document(estimate, codes, drawn, tables, legs, bounds, command):
    heads = ["Corner"] + [heading for _, _, heading, _, _ in COLUMNS]
    titles = {case: "as drawn" if case == "drawn" else f"code {case[-1]}" for case in tables}
    leg_titles = {code: f"code {code}" for code in legs}
    trims = trim_table(legs)
    lines = [f"Generated by studies/tia_margin.py with `{command}` at commit {revision.commit(ROOT)}. "
             "Do not edit this file.", "",
             "# RGC TIA core: speed margin with the layout estimate, switch-free codes and trim legs", ""]

    def paragraph(text):
        lines.extend(textwrap.wrap(text, 100) + [""])

    # conditions
    lines += ["## 1. Conditions", ""]
    paragraph(f"The study runs two parts on a copy of the schematic netlist {NETLIST} of {CELL}, with `signoff sim "
              f"--schematic --samples 0` at the five corners, one ngspice thread a run. The copy adds the layout "
              f"estimate as capacitors from the named nets to VSS. The estimate is a study condition and is never "
              f"in the product.")
    paragraph(f"The first part holds both trim legs off and draws Rf and Cf at four switch-free codes (sections 3 to "
              f"6). It runs the {BENCH} bench of {CONFIG}, which ties TRIM0 and TRIM1 to VCC, code {OFF_CODE}. The "
              f"second part runs the legs as drawn at each of the four codes through the {LEGS_BENCH} bench of "
              f"{CONFIG} (sections 7 to 9). The operating point of every run must show the gates "
              f"{' and '.join(gate for _, gate in SWITCHES)} of the switches at the levels of its code within "
              f"{LEVEL_VOLTS * 1000:g} mV, or the study fails.")
    if estimate == "layout":
        paragraph("The estimate is the extracted wiring capacitance of each signal net of the first core's "
                  "layout, signed off for issue 5 (doc/tia.rst, section 5.7), to the supplies and to other nets "
                  "together, with 30 % added for what a redesign adds. As issue 15 asks, it replaces the plan's "
                  "table of architecture section 4.4. That core had no output follower, and the net extracted "
                  "there as OUT was its gain node, where Rf, Cf, RC3, Q3C and Q4 met. Its value therefore goes on "
                  "the gain node GN of today's core.")
        paragraph("The pin OUT, now the emitter of the follower Q5, has no extracted value from that layout. It "
                  f"takes the plan's {PIN_FF[2]:g} fF of architecture section 4.4 as it stands, without the 30 %.")
    else:
        paragraph("The estimate is the plan's table of architecture section 4.4, which the extracted "
                  "capacitance replaces for issue 15. It is run here for comparison. The gain node's 15 fF goes "
                  "on GN, where Rf, Cf, RC3, Q3C, Q4 and the base of Q5 meet, and the pin's 15 fF on OUT, the "
                  "emitter of Q5.")
    paragraph("The estimate puts no capacitor on the nets that the trim adds, L0 and L1 of the legs with the "
              "taps of their rppd chains, the gates G0 and G1 with theirs, and the n-well W. It stays the table "
              "below, which holds the gain node GN, where the legs join Rf and Cf, and the pin OUT. The table "
              "lists the capacitors and the source of each.")
    lines += markdown(*estimate_table(estimate)) + [""]

    # limits and aims
    lines += ["## 2. Limits and aims met", ""]
    paragraph("Each table below gives the worst figure of one part over its cases and corners against the row of "
              f"{LIMITS} and against the aim of issue 15. The zt aim is judged at code 0, the lowest code, and "
              "the power aim at fast_hot. vce and the span and steps have no aim.")
    summary_heads = ["Figure", "Worst", "Where", "Row", "Limit", "Against the limit", "Aim", "Judged on",
                     "Against the aim"]
    rows, limits_missed, aims_met, aims_missed = part_summary(tables, bounds[BENCH], titles, "code0")
    lines += ["### 2.1 Switch-free codes", ""]
    paragraph(summary_words("the switch-free codes and the case as drawn", limits_missed, aims_met, aims_missed))
    lines += markdown(summary_heads, rows) + [""]
    rows, limits_missed, aims_met, aims_missed = part_summary(legs, bounds[LEGS_BENCH], leg_titles, TRIM_CODES[0],
                                                              trims, bounds["trim"])
    lines += ["### 2.2 Trim legs", ""]
    paragraph(summary_words("the trim legs", limits_missed, aims_met, aims_missed))
    lines += markdown(summary_heads, rows) + [""]

    # switch-free codes
    product = drawn["rf_ohm"] * drawn["cf_ff"]
    span = 20 * math.log10(codes[-1]["rf_ohm"] / codes[0]["rf_ohm"])
    lines += ["## 3. Switch-free codes", ""]
    paragraph(f"The drawn core has Rf of one rppd {RF_WIDTH:g} by {RF_LENGTH:g} um ({drawn['rf_ohm']:.1f} Ohm) "
              f"and Cf of one cap_cmim {CF_SIDE:g} by {CF_SIDE:g} um ({drawn['cf_ff']:.2f} fF). With both legs "
              f"off, the four codes stand for a switch-free trim: Rf is drawn at each code's value, {SPAN_DB:g} dB "
              f"apart from the lowest to the highest in equal steps in dB, the highest at today's Rf. Each Cf is a "
              f"square cap_cmim whose side holds Rf times Cf at {product / 1000:.2f} ps. The legs stay in the copy "
              f"as drawn.")
    paragraph(f"The rppd heads make the resistance affine in length, not proportional to it. The resistance and "
              f"capacitance are measured at tt and 27 C by a short ngspice op of a lone rppd at "
              f"{PROBE_VOLTS * 1000:g} mV and an ac of a lone cap_cmim at {PROBE_HZ / 1e9:g} GHz. Two lengths "
              f"give {drawn['per_um_ohm']:.2f} Ohm per um and {drawn['heads_ohm']:.1f} Ohm of heads. Lengths "
              f"are rounded to {LENGTH_GRID * 1000:g} nm and sides to {SIDE_GRID * 1000:g} nm, and every code is "
              f"measured again. The table below lists the codes. Rf spans {span:.3f} dB.")
    rows = [[str(code["code"]), f"{code['rf_length']:g}", f"{code['rf_ohm']:.1f}", f"{code['cf_side']:g}",
             f"{code['cf_ff']:.2f}", f"{code['rf_ohm'] * code['cf_ff'] / 1000:.3f}",
             f"{(code['rf_ohm'] * code['cf_ff'] / product - 1) * 100:+.2f}"] for code in codes]
    lines += markdown(["Code", "Rf l, um", "Rf, Ohm", "Cf side, um", "Cf, fF", "Rf Cf, ps", "Against drawn, %"],
                      rows) + [""]

    # switch-free cases
    lines += ["## 4. Figures with the switch-free codes", ""]
    paragraph(f"Each table below gives the {BENCH} bench's figures of one case at the five corners, read from its "
              f"run folders by benches/tia_ac.py, then the worst corner against the limit of {LIMITS} and against "
              f"the aim of issue 15. The tables judge the worst corner of every case against every aim.")
    for number, (case, table) in enumerate(tables.items(), 1):
        if case == "drawn":
            size = f"Rf {RF_LENGTH:g} um, Cf {CF_SIDE:g} um"
        else:
            code = codes[int(case[-1])]
            size = f"Rf {code['rf_length']:g} um, Cf {code['cf_side']:g} um"
        lines += [f"### 4.{number} Case {titles[case]}", "",
                  f"The table below gives the case {titles[case]} ({size}).", ""]
        lines += markdown(heads, case_rows(table, bounds[BENCH])) + [""]

    lines += ["## 5. Worst figures with the switch-free codes", ""]
    paragraph("The table below gives the worst corner's figure of each case. A figure that misses its limit is "
              "marked with two asterisks and one that misses only the aim with one. Code 3 is the drawn core, "
              "so its run repeats the case as drawn.")
    lines += markdown(["Case"] + heads[1:], worst_rows(tables, bounds[BENCH], titles)) + [""]

    coded = [tables[f"code{code}"] for code in range(CODES) if f"code{code}" in tables]
    if len(coded) == CODES:
        lines += ["## 6. Span with the switch-free codes", ""]
        spans = {corner: coded[-1][corner]["zt_dbohm"] - coded[0][corner]["zt_dbohm"] for corner in CORNERS}
        paragraph(f"The table below gives the transimpedance of the highest code less the lowest at each corner. "
                  f"It runs from {min(spans.values()):.3f} to {max(spans.values()):.3f} dB.")
        rows = [[corner, f"{spans[corner]:.3f}"] for corner in CORNERS]
        lines += markdown(["Corner", "zt span, dB"], rows) + [""]

    # trim legs
    lines += ["## 7. Figures with the trim legs", ""]
    paragraph(f"The {LEGS_BENCH} bench runs the deck of the {BENCH} bench with TRIM0 and TRIM1 driven by the "
              f"parameter {PARAMETER}. Code N drives TRIM0 with bit 0 of N and TRIM1 with bit 1, at VCC for a one, "
              f"and a leg is on while its pin is at 0 V. One `signoff sim --schematic --samples 0 --at "
              f"{PARAMETER}={','.join(str(code) for code in TRIM_CODES)}` runs every code at the five corners on "
              f"the copy of the case as drawn, with Rf, Cf and the legs as drawn.")
    names = [CODE_ROWS[figure] for figure, *_ in COLUMNS if figure in CODE_ROWS]
    others = [bounds[LEGS_BENCH][figure][0] for figure, *_ in COLUMNS if figure not in CODE_ROWS]
    paragraph(f"Each table below gives one code's figures at the five corners, then the worst corner against the "
              f"rows {listed(names)}, which hold at every code. {listed(others).capitalize()} have no row at every "
              f"code and are judged against the corner rows.")
    for number, code in enumerate(TRIM_CODES, 1):
        lines += [f"### 7.{number} Code {code}", "",
                  f"The table below gives code {code}, with {legs_words(code)}.", ""]
        lines += markdown(heads, case_rows(legs[code], bounds[LEGS_BENCH])) + [""]

    lines += ["## 8. Worst figures with the trim legs", ""]
    paragraph("The table below gives the worst corner's figure of each code, marked as in section 5.")
    lines += markdown(["Code"] + heads[1:], worst_rows(legs, bounds[LEGS_BENCH], leg_titles)) + [""]

    lines += ["## 9. Span and steps with the trim legs", ""]
    corner_rows, judged_rows = trim_rows(trims, bounds["trim"])
    spans = [trims[corner]["span_db"] for corner in CORNERS]
    steps = [step for corner in CORNERS for step in trims[corner]["steps_db"]]
    paragraph(f"The table below gives zt of each code at each corner, the step from each code to the next in code "
              f"order and the span, zt of code {TRIM_CODES[-1]} less that of code {TRIM_CODES[0]}. A code out of "
              f"order gives a negative step. The span runs from {min(spans):.3f} to {max(spans):.3f} dB and the "
              f"steps from {min(steps):.3f} to {max(steps):.3f} dB.")
    heads = (["Corner"] + [f"zt code {code}, dBOhm" for code in TRIM_CODES]
             + [f"step {low} to {high}, dB" for low, high in zip(TRIM_CODES, TRIM_CODES[1:])] + ["span, dB"])
    lines += markdown(heads, corner_rows) + [""]
    paragraph(f"The table below gives the worst corner of the span and steps against the rows of {LIMITS}. "
              f"Sign-off judges these rows on the trim bench, which steps the codes in one run on the extracted "
              f"layout. The figures here come from the {LEGS_BENCH} bench with the estimate.")
    lines += markdown(["Figure", "Worst", "Where", "Row", "Limit", "Against the limit"], judged_rows) + [""]
    return "\n".join(lines).rstrip("\n") + "\n"


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

def worst_line(name, table):
    return f"{name:8s} " + "  ".join(f"{figure} {worst({c: table[c][figure] for c in CORNERS}, end)[1]:.3f}"
                                     for figure, _, _, _, end in COLUMNS)


def study(out, estimate, command):
    if not (ROOT / NETLIST).is_file():
        raise StudyError(f"no {NETLIST}; make netlists writes it")
    text = (ROOT / NETLIST).read_text()
    try:
        source = tomllib.loads((ROOT / CONFIG).read_text())
        bounds = all_limits(tomllib.loads((ROOT / LIMITS).read_text()))
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{error}") from None

    # codes from lone devices
    (ROOT / FOLDER).mkdir(parents=True, exist_ok=True)
    codes, drawn = choose_codes(lambda lengths, sides: measure_devices(lengths, sides, ROOT / FOLDER / "devices"))
    for code in codes:
        print(f"code {code['code']}   Rf {code['rf_length']:.3f} um {code['rf_ohm']:8.2f} Ohm   "
              f"Cf {code['cf_side']:.2f} um {code['cf_ff']:7.3f} fF")

    # switch-free cases, one configuration and one run folder each
    sizes = {"drawn": (RF_LENGTH, CF_SIDE)}
    sizes.update({f"code{code['code']}": (code["rf_length"], code["cf_side"]) for code in codes})
    tables = {}
    for case in case_names():
        netlist = study_netlist(text, ESTIMATES[estimate], *sizes[case])
        (ROOT / schematic_folder(estimate, case)).mkdir(parents=True, exist_ok=True)
        (ROOT / schematic_folder(estimate, case) / f"{CELL}.spice").write_text(netlist)
        (ROOT / config_path(estimate, case)).write_text(configuration(source, estimate, case))
        tables[case] = case_table(simulate(estimate, case), netlist)
        print(worst_line(case, tables[case]))

    # trim legs at every code in one run of the codes bench
    netlist = study_netlist(text, ESTIMATES[estimate], RF_LENGTH, CF_SIDE)
    (ROOT / schematic_folder(estimate, LEGS)).mkdir(parents=True, exist_ok=True)
    (ROOT / schematic_folder(estimate, LEGS) / f"{CELL}.spice").write_text(netlist)
    (ROOT / config_path(estimate, LEGS)).write_text(configuration(source, estimate, LEGS, LEGS_BENCH))
    sweep = f"{PARAMETER}={','.join(str(code) for code in TRIM_CODES)}"
    legs = legs_tables(simulate(estimate, LEGS, LEGS_BENCH, sweep), netlist)
    for code in TRIM_CODES:
        print(worst_line(f"legs {code}", legs[code]))
    for corner, found in trim_table(legs).items():
        print(f"trim     {corner:10s} span {found['span_db']:.3f} dB  steps "
              + " ".join(f"{step:.3f}" for step in found["steps_db"]))

    out.write_text(document(estimate, codes, drawn, tables, legs, bounds, command))
    print(f"table    {out}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="tia_margin")
    parser.add_argument("--out", type=Path, default=Path("doc/tia_margin.md"), help="Markdown file to write")
    parser.add_argument("--estimate", choices=sorted(ESTIMATES), default="layout",
                        help="layout: extracted capacitance plus 30 %%, the pin from the plan (default); "
                             "plan: architecture section 4.4")
    arguments = parser.parse_args(argv)
    try:
        study(arguments.out, arguments.estimate, " ".join([COMMAND, *argv]))
    except (StudyError, FormatError, OSError) as error:
        print(f"tia_margin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
