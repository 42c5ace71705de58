# ============================================================================
# tia_margin.py -- TIA speed margin with the layout estimate and codes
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

import tia_ac                      # noqa: E402
import tia_feed                    # noqa: E402
from indgrid import revision, spice  # noqa: E402

FOLDER  = Path("build/tia_margin")
NETLIST = Path("build/netlists/rgc_tia.spice")
CONFIG  = Path("signoff/tia.toml")
LIMITS  = Path("signoff/tia.limits.toml")
REPORTS = Path("build/signoff")
CELL    = "rgc_tia"
BENCH   = "ac"
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot")
COMMAND = "python3 benches/tia_margin.py"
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
CF_SIDE    = 3.6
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

# Design aim of issue 15; zt at the lowest code, power at fast_hot
AIMS = {"zt_dbohm":   50.3,
        "bw_ghz":     16.5,
        "in_avg_pa":  22.0,
        "peaking_db": 1.2,
        "gd_var_ps":  8.0,
        "power_mw":   9.5}


class StudyError(RuntimeError):
    pass


def case_names():
    return ["drawn"] + [f"code{code}" for code in range(CODES)]


def config_path(estimate, case):
    return FOLDER / f"tia_margin_{estimate}_{case}.toml"


def schematic_folder(estimate, case):
    return FOLDER / estimate / case


def run_folder(estimate, case):
    return REPORTS / f"{config_path(estimate, case).stem}.sim.{BENCH}" / "spec" / BENCH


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

def toml_value(value):
    try:
        return tia_feed.toml_value(value)
    except tia_feed.StudyError as error:
        raise StudyError(str(error)) from None


def toml_table(header, table):
    try:
        return tia_feed.toml_table(header, table)
    except tia_feed.StudyError as error:
        raise StudyError(str(error)) from None


def configuration(source, estimate, case):
    """A scratch configuration of one case: the product's limits and ac bench, one ngspice thread."""
    benches = {bench.get("name"): bench for bench in source.get("bench", [])}
    if BENCH not in benches or "include" not in source or "library" not in source:
        raise StudyError(f"{CONFIG} has no bench {BENCH}, include or library")
    library = dict(source["library"], schematic=f"{schematic_folder(estimate, case)}/{{cell}}.spice")
    path = config_path(estimate, case)
    lines = ["# " + "=" * 76, f"# {path.name} -- scratch configuration of benches/tia_margin.py", "# " + "=" * 76, "",
             f"include = {toml_value(source['include'])}", ""]
    lines += toml_table("[library]", library)
    lines += toml_table("[[bench]]", benches[BENCH])
    lines += toml_table("[spice]", {"init": ["set num_threads=1"]})
    return "\n".join(lines)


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


# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------

def simulate(estimate, case):
    """The ac bench of one case at the five corners with signoff sim; its run folder."""
    config = config_path(estimate, case)
    folder = ROOT / run_folder(estimate, case)
    shutil.rmtree(ROOT / REPORTS / f"{config.stem}.sim.{BENCH}", ignore_errors=True)
    command = ["signoff", "sim", str(config), BENCH, "--schematic", "--samples", "0"]
    log = ROOT / FOLDER / f"{config.stem}.{BENCH}.log"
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


def corner_figures(folder, corner, netlist):
    """The ac bench's figures of one corner's run folder, read by benches/tia_ac.py."""
    run = Path(folder) / corner
    if not run.is_dir():
        raise StudyError(f"corner {corner} has no run folder {run}")
    cells = run / tia_ac.CELLS_FILE
    if not cells.is_file():
        raise StudyError(f"corner {corner} has no {cells}")
    same_core(cells.read_text(errors="replace"), netlist, cells)
    try:
        found = tia_ac.figures(run)
    except (tia_ac.BenchError, spice.SpiceError, OSError) as error:
        raise StudyError(f"corner {corner}: {error}") from None
    for name, value in found.items():
        if not math.isfinite(value):
            raise StudyError(f"corner {corner}: {name} is {value}")
    return found


def case_table(folder, netlist):
    return {corner: corner_figures(folder, corner, netlist) for corner in CORNERS}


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
# Report
# ----------------------------------------------------------------------------

def shown(value, decimals):
    text = f"{value:.{decimals}f}"
    return text[1:] if re.fullmatch(r"-[0.]+", text) else text


def verdict(margin, decimals):
    return f"met by {shown(margin, decimals)}" if margin >= 0 else f"missed by {shown(-margin, decimals)}"


def markdown(heads, rows):
    return ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)] + ["| " + " | ".join(row) + " |" for row in rows]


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
        corner, value = worst({name: table[name][figure] for name in CORNERS}, end)
        _, least, most = bounds[figure]
        bound = least if end == "least" else most
        worst_row.append(shown(value, decimals))
        where.append(corner)
        limit_row.append(f"{'at least' if end == 'least' else 'at most'} {bound:g}")
        against_limit.append(verdict(judged(value, end, bound), decimals))
        if figure in AIMS:
            aim_row.append(f"{'at least' if end == 'least' else 'at most'} {AIMS[figure]:g}")
            against_aim.append(verdict(judged(value, end, AIMS[figure]), decimals))
        else:
            aim_row.append("none")
            against_aim.append("none")

        # the far bound of a two-sided row holds at every corner too
        far = most if end == "least" else least
        for name in CORNERS:
            if far is not None and judged(table[name][figure], "greatest" if end == "least" else "least", far) < 0:
                against_limit[-1] = f"missed at {name}, {shown(table[name][figure], decimals)}"
    return rows + [worst_row, where, limit_row, against_limit, aim_row, against_aim]


def document(estimate, codes, drawn, tables, bounds, command):
    heads = ["Corner"] + [heading for _, _, heading, _, _ in COLUMNS]
    lines = [f"Generated by benches/tia_margin.py with `{command}` at commit {revision.commit(ROOT)}. "
             "Do not edit this file.", "", "# RGC TIA core: speed margin with the layout estimate and four codes", ""]

    def paragraph(text):
        lines.extend(textwrap.wrap(text, 100) + [""])

    # conditions
    lines += ["## 1. Conditions", ""]
    paragraph(f"Each case runs the ac bench of {CONFIG} on a copy of the schematic netlist {NETLIST} of {CELL}, "
              f"with `signoff sim --schematic --samples 0` at the five corners, one ngspice thread a run. The copy "
              f"adds the layout estimate as capacitors from the named nets to VSS. The estimate is a study "
              f"condition and is never in the product.")
    if estimate == "layout":
        paragraph("The estimate is the extracted wiring capacitance of each signal net of the first core's "
                  "layout, signed off for issue 5 (doc/tia.rst, section 5.7), to the supplies and to other nets "
                  "together, with 30 % added for what a redesign adds. As issue 15 asks, it replaces the plan's "
                  "table of architecture section 4.4. That core had no output follower, and the net extracted "
                  "there as OUT was its gain node, where Rf, Cf, RC3, Q3C and Q4 met. Its value therefore goes on "
                  "the gain node GN of today's core.")
        paragraph("The pin OUT, now the emitter of the follower Q5, has no extracted value from that layout. It "
                  f"takes the plan's {PIN_FF[2]:g} fF of architecture section 4.4 as it stands, without the 30 %. "
                  "The table below lists the capacitors and the source of each.")
    else:
        paragraph("The estimate is the plan's table of architecture section 4.4, which the extracted "
                  "capacitance replaces for issue 15. It is run here for comparison. The gain node's 15 fF goes "
                  "on GN, where Rf, Cf, RC3, Q3C, Q4 and the base of Q5 meet, and the pin's 15 fF on OUT, the "
                  "emitter of Q5. The table below lists the capacitors.")
    lines += markdown(*estimate_table(estimate)) + [""]

    # codes
    product = drawn["rf_ohm"] * drawn["cf_ff"]
    span = 20 * math.log10(codes[-1]["rf_ohm"] / codes[0]["rf_ohm"])
    lines += ["## 2. Codes", ""]
    paragraph(f"The drawn core has Rf of one rppd {RF_WIDTH:g} by {RF_LENGTH:g} um ({drawn['rf_ohm']:.1f} Ohm) "
              f"and Cf of one cap_cmim {CF_SIDE:g} by {CF_SIDE:g} um ({drawn['cf_ff']:.2f} fF). The four codes "
              f"stand for a switch-free trim: Rf is drawn at each code's value, {SPAN_DB:g} dB apart from the "
              f"lowest to the highest in equal steps in dB, the highest at today's Rf. Each Cf is a square "
              f"cap_cmim whose side holds Rf times Cf at {product / 1000:.2f} ps.")
    paragraph(f"The rppd heads make the resistance affine in length, not proportional to it. The resistance and "
              f"capacitance are measured at tt and 27 C by a short ngspice op of a lone rppd at "
              f"{PROBE_VOLTS * 1000:g} mV and an ac of a lone cap_cmim at {PROBE_HZ / 1e9:g} GHz. Two lengths "
              f"give {drawn['per_um_ohm']:.2f} Ohm per um and {drawn['heads_ohm']:.1f} Ohm of heads; lengths "
              f"are rounded to {LENGTH_GRID * 1000:g} nm and sides to {SIDE_GRID * 1000:g} nm, and every code is "
              f"measured again. The table below lists the codes; Rf spans {span:.3f} dB.")
    rows = [[str(code["code"]), f"{code['rf_length']:g}", f"{code['rf_ohm']:.1f}", f"{code['cf_side']:g}",
             f"{code['cf_ff']:.2f}", f"{code['rf_ohm'] * code['cf_ff'] / 1000:.3f}",
             f"{(code['rf_ohm'] * code['cf_ff'] / product - 1) * 100:+.2f}"] for code in codes]
    lines += markdown(["Code", "Rf l, um", "Rf, Ohm", "Cf side, um", "Cf, fF", "Rf Cf, ps", "Against drawn, %"],
                      rows) + [""]

    # cases
    lines += ["## 3. Figures", ""]
    paragraph("Each table below gives the ac bench's figures of one case at the five corners, read from its run "
              "folders by benches/tia_ac.py, then the worst corner against the limit of signoff/tia.limits.toml "
              "and against the aim of issue 15. The zt aim is set for the lowest code, and the power aim at "
              "fast_hot; the tables judge the worst corner of every case. vce has no aim.")
    titles = {"drawn": "as drawn"}
    for number, (case, table) in enumerate(tables.items(), 1):
        title = titles.get(case, f"code {case[-1]}")
        if case == "drawn":
            size = f"Rf {RF_LENGTH:g} um, Cf {CF_SIDE:g} um"
        else:
            code = codes[int(case[-1])]
            size = f"Rf {code['rf_length']:g} um, Cf {code['cf_side']:g} um"
        lines += [f"### 3.{number} Case {title}", "", f"The table below gives the case {title} ({size}).", ""]
        lines += markdown(heads, case_rows(table, bounds)) + [""]

    # worst of every case
    lines += ["## 4. Worst figures", ""]
    paragraph("The table below gives the worst corner's figure of each case; a figure that misses its limit is "
              "marked with two asterisks and one that misses only the aim with one. Code 3 is the drawn core, "
              "so its run repeats the case as drawn.")
    rows = []
    for case, table in tables.items():
        row = [titles.get(case, f"code {case[-1]}")]
        for figure, _, _, decimals, end in COLUMNS:
            corner, value = worst({name: table[name][figure] for name in CORNERS}, end)
            _, least, most = bounds[figure]
            marks = "**" if judged(value, end, least if end == "least" else most) < 0 else \
                "*" if figure in AIMS and judged(value, end, AIMS[figure]) < 0 else ""
            row.append(f"{shown(value, decimals)}{marks} ({corner})")
        rows.append(row)
    lines += markdown(["Case"] + heads[1:], rows) + [""]

    # spans
    coded = [tables[f"code{code}"] for code in range(CODES) if f"code{code}" in tables]
    if len(coded) == CODES:
        lines += ["## 5. Span of transimpedance", ""]
        spans = {corner: coded[-1][corner]["zt_dbohm"] - coded[0][corner]["zt_dbohm"] for corner in CORNERS}
        paragraph(f"The table below gives the transimpedance of the highest code less the lowest at each corner. "
                  f"It runs from {min(spans.values()):.3f} to {max(spans.values()):.3f} dB.")
        rows = [[corner, f"{spans[corner]:.3f}"] for corner in CORNERS]
        lines += markdown(["Corner", "zt span, dB"], rows) + [""]
    return "\n".join(lines).rstrip("\n") + "\n"


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

def study(out, estimate, command):
    if not (ROOT / NETLIST).is_file():
        raise StudyError(f"no {NETLIST}; make netlists writes it")
    text = (ROOT / NETLIST).read_text()
    try:
        source = tomllib.loads((ROOT / CONFIG).read_text())
        bounds = limits(tomllib.loads((ROOT / LIMITS).read_text()))
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{error}") from None

    # codes from lone devices
    (ROOT / FOLDER).mkdir(parents=True, exist_ok=True)
    codes, drawn = choose_codes(lambda lengths, sides: measure_devices(lengths, sides, ROOT / FOLDER / "devices"))
    for code in codes:
        print(f"code {code['code']}   Rf {code['rf_length']:.3f} um {code['rf_ohm']:8.2f} Ohm   "
              f"Cf {code['cf_side']:.2f} um {code['cf_ff']:7.3f} fF")

    # one configuration and one run folder per case
    sizes = {"drawn": (RF_LENGTH, CF_SIDE)}
    sizes.update({f"code{code['code']}": (code["rf_length"], code["cf_side"]) for code in codes})
    tables = {}
    for case in case_names():
        netlist = study_netlist(text, ESTIMATES[estimate], *sizes[case])
        (ROOT / schematic_folder(estimate, case)).mkdir(parents=True, exist_ok=True)
        (ROOT / schematic_folder(estimate, case) / f"{CELL}.spice").write_text(netlist)
        (ROOT / config_path(estimate, case)).write_text(configuration(source, estimate, case))
        tables[case] = case_table(simulate(estimate, case), netlist)
        print(f"{case:8s} " + "  ".join(f"{figure} {worst({c: tables[case][c][figure] for c in CORNERS}, end)[1]:.3f}"
                                       for figure, _, _, _, end in COLUMNS))
    out.write_text(document(estimate, codes, drawn, tables, bounds, command))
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
    except (StudyError, OSError) as error:
        print(f"tia_margin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
