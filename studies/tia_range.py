# ============================================================================
# tia_range.py -- TIA photodiode capacitance, supply gain and power-up
# ============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "studies"))

import tia_ac                    # noqa: E402
import tia_op                    # noqa: E402
import tia_photo                 # noqa: E402
from indgrid import raw, revision, spice  # noqa: E402
from formats import FormatError, markdown, toml_table, toml_value # noqa: E402

FOLDER   = Path("build/tia_range")
CONFIG   = Path("signoff/tia.toml")
LIMITS   = Path("signoff/tia.limits.toml")
SCRATCH  = FOLDER / "tia_range.toml"
RUNS     = FOLDER / "runs"
CORNERS  = ("tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot")
COMMAND  = "python3 studies/tia_range.py"
WORKERS  = 6

# Benches of the scratch configuration
AC       = "ac"
SUPPLY   = "supply"
POWER_UP = "power_up"
OP       = "op"
DECKS    = {AC:       FOLDER / "tia_cpd_tb.spice",
            SUPPLY:   FOLDER / "tia_supply_tb.spice",
            POWER_UP: FOLDER / "tia_power_up_tb.spice"}

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

# Photodiode capacitance of each run, fF; the specification's is 150 fF
CPD            = "cpd"
CAPACITANCES   = (100, 150, 200)
SPECIFIED_FF   = 150
MATCH_F        = 1e-18

# Supply gain points, Hz, each matched within TOLERANCE
GAIN_POINTS = (("10meg", 10e6), ("1g", 1e9), ("10g", 10e9))
TOLERANCE   = 1e-3
SUPPLY_FILE = "tia_supply.raw"

# Supply ramps from 0 V to VCC, ns. The 1 ns ramp is the operating range's
# case; the 10 ns ramp tells a failure of the simulator from one of the core.
RAMP          = "ramp"
RAMPS_NS      = (1, 10)
STOP_NS       = 200
STEP_NS       = 0.1
POWER_UP_FILE = "tia_power_up.raw"

# Settling band about the op bench's operating point
OUT_BAND_V  = 2e-3
SUPPLY_BAND = 0.01

# Lines of the ac bench's deck that the copies change
CONTROL_LINE = re.compile(r"(?i)^\.include\s+\$ROOT/benches/tia_ac\.ctl\s*$")
CPD_LINE     = re.compile(r"(?i)^(CPD\s+IN\s+0\s+)(\S+)(\s.*)?$")
SOURCE_LINE  = re.compile(r"(?i)^(IIN\s+0\s+IN\s+dc\s+)(\S+)(\s+ac\s+1\s*)$")
VCC_LINE     = re.compile(r"(?i)^(VCC\s+VCC\s+0\s+)\{vdd\}\s*$")

SUPPLY_CONTROL = (".control",
                  "set filetype=ascii",
                  f"ac dec 1 {GAIN_POINTS[0][1]:g} {GAIN_POINTS[-1][1]:g}",
                  f"write {SUPPLY_FILE} v(out)",
                  ".endc")
POWER_UP_CONTROL = (".control",
                    "set filetype=ascii",
                    f"tran {STEP_NS:g}n {STOP_NS:g}n",
                    f"write {POWER_UP_FILE} v(out) i(vcc) v(vcc)",
                    ".endc")


class StudyError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def only_line(lines, name):
    """Index of the one line that starts with the element NAME."""
    found = [number for number, line in enumerate(lines) if line.split()[:1] and line.split()[0].upper() == name]
    if len(found) != 1:
        raise StudyError(f"the ac bench's deck holds {name} {len(found)} times, not once")
    return found[0]


def matched(pattern, line, name):
    match = pattern.match(line.strip())
    if not match:
        raise StudyError(f"{name} is not drawn as the study expects: {line.strip()!r}")
    return match


def number(word, where):
    try:
        return spice.number(word)
    except spice.SpiceError:
        raise StudyError(f"{where}: {word!r} is not a number") from None


def with_control(lines, control):
    found = [number for number, line in enumerate(lines) if CONTROL_LINE.match(line.strip())]
    if len(found) != 1:
        raise StudyError(f"the ac bench's deck includes benches/tia_ac.ctl {len(found)} times, not once")
    return lines[:found[0]] + list(control) + lines[found[0] + 1:]


def unnamed(text, parameter):
    """Refuse a deck that already uses the parameter in an expression or a .param line.

    The element CPD shares the name cpd, and ngspice keeps elements and
    parameters apart, so only those two uses count.
    """
    if re.search(rf"(?i)(\{{[^}}]*\b{parameter}\b|^\s*\.param\s[^\n]*\b{parameter}\b)", text, re.MULTILINE):
        raise StudyError(f"the ac bench's deck already names {parameter}")


def cpd_deck(text):
    """The ac bench's deck with the photodiode capacitance set by the parameter."""
    unnamed(text, CPD)
    lines = text.split("\n")
    index = only_line(lines, "CPD")
    match = matched(CPD_LINE, lines[index], "CPD")
    if abs(number(match[2], "CPD") - SPECIFIED_FF * 1e-15) > MATCH_F:
        raise StudyError(f"CPD is {match[2]}, not the specification's {SPECIFIED_FF} fF")
    lines[index] = f"{match[1]}{{{CPD}}}{match[3] or ''}"
    return "\n".join(lines)


def supply_deck(text):
    """The ac bench's deck with the AC source on the supply and the photocurrent source AC-off."""
    lines = text.split("\n")
    index = only_line(lines, "IIN")
    match = matched(SOURCE_LINE, lines[index], "IIN")
    if number(match[2], "IIN") != 0:
        raise StudyError(f"IIN has the DC value {match[2]}, not 0")
    lines[index] = f"{match[1]}{match[2]}"
    index = only_line(lines, "VCC")
    lines[index] = f"{matched(VCC_LINE, lines[index], 'VCC')[1]}dc {{vdd}} ac 1"
    return "\n".join(with_control(lines, SUPPLY_CONTROL))


def power_up_deck(text):
    """The ac bench's deck with the supply ramped from 0 V to VCC in the parameter's time, and a transient."""
    unnamed(text, RAMP)
    lines = text.split("\n")
    index = only_line(lines, "VCC")
    lines[index] = f"{matched(VCC_LINE, lines[index], 'VCC')[1]}pwl(0 0 {{{RAMP}}} {{vdd}})"
    return "\n".join(with_control(lines, POWER_UP_CONTROL))


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def configuration(source):
    """The product's library and op bench, the ac bench on the capacitance deck, and the two new benches."""
    benches = {bench.get("name"): bench for bench in source.get("bench", [])}
    missing = [f"bench {name}" for name in (AC, OP) if name not in benches]
    missing += [key for key in ("include", "library") if key not in source]
    if missing:
        raise StudyError(f"{CONFIG} has no {', '.join(missing)}")
    lines = ["# " + "=" * 76, f"# {SCRATCH.name} -- scratch configuration of studies/tia_range.py", "# " + "=" * 76,
             "", f"include = {toml_value(source['include'])}", ""]
    lines += toml_table("[library]", source["library"])
    lines += toml_table("[[bench]]", dict(benches[AC], deck=str(DECKS[AC])))
    for name in (SUPPLY, POWER_UP):
        lines += toml_table("[[bench]]", dict(name=name, deck=str(DECKS[name]), post=f"{COMMAND} --read {name}"))
    lines += toml_table("[[bench]]", benches[OP])
    lines += toml_table("[spice]", {"init": ["set num_threads=1"]})
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------

# Job, its benches and the sweep given to --at
JOBS = (("capacitance", (AC,),         f"{CPD}={','.join(f'{value}f' for value in CAPACITANCES)}"),
        ("supply",      (SUPPLY, OP),  None),
        ("power_up",    (POWER_UP,),   f"{RAMP}={','.join(f'{value}n' for value in RAMPS_NS)}"))


def bench_folder(job, bench):
    return RUNS / job / "spec" / bench


def simulate(job, benches, sweep):
    """One job's benches at the five corners with signoff sim, a pool of WORKERS single-thread runs."""
    command = ["signoff", "sim", str(SCRATCH), *benches, "--samples", "0", "--corner", ",".join(CORNERS),
               "-j", str(WORKERS), "--out", str(RUNS / job)]
    if sweep:
        command += ["--at", sweep]
    log = ROOT / FOLDER / f"{job}.log"
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise StudyError("signoff is not installed") from None
    log.write_text(done.stdout + done.stderr)

    # signoff sim exits with 1 on a failed run, which a power-up that does not converge is
    if done.returncode not in (0, 1):
        raise StudyError(f"'{' '.join(command)}' failed; see {FOLDER / log.name}")


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def deck_text(run):
    deck = Path(run) / tia_ac.DECK_FILE
    if not deck.is_file():
        raise StudyError(f"{run} holds no {tia_ac.DECK_FILE}")
    return deck.read_text(errors="replace"), deck


def parameter_value(text, parameter, where):
    """The value in effect of a parameter of a run's deck: the last that the deck gives it."""
    pattern = re.compile(rf"(?i)^\.param\s+{parameter}\s*=\s*(\S+)\s*$")
    words = [match[1] for match in map(pattern.match, (line.strip() for line in text.split("\n"))) if match]
    if not words:
        raise StudyError(f"{where} sets no {parameter}")
    return number(words[-1], where)


def runs_of(folder, corner):
    """Run folders of one corner: the corner's own, or one per value of a sweep."""
    folder = Path(folder)
    if not folder.is_dir():
        raise StudyError(f"no run folder {folder}")
    found = [path for path in sorted(folder.iterdir()) if path.is_dir()
             and (path.name == corner or path.name.startswith(f"{corner}_{CPD}_")
                  or path.name.startswith(f"{corner}_{RAMP}_"))]
    if not found:
        raise StudyError(f"{folder} holds no run at {corner}")
    return found


def one_run(folder, corner):
    found = runs_of(folder, corner)
    if len(found) != 1:
        raise StudyError(f"{folder} holds {len(found)} runs at {corner}, not one")
    return found[0]


def read_capacitances(folder, corner):
    """The ac figures at each capacitance of the list at one corner, by fF, read by benches/tia_ac.py."""
    found = {}
    for run in runs_of(folder, corner):
        text, deck = deck_text(run)
        if not any(line.strip().upper().startswith("CPD ") and f"{{{CPD}}}" in line for line in text.split("\n")):
            raise StudyError(f"{deck} does not set CPD by {{{CPD}}}")
        value = parameter_value(text, CPD, deck)
        listed = [each for each in CAPACITANCES if abs(each * 1e-15 - value) <= MATCH_F]
        if not listed:
            raise StudyError(f"{deck} runs {CPD} = {value:g} F, no capacitance of the list")
        if listed[0] in found:
            raise StudyError(f"{folder} holds two runs of {listed[0]} fF at {corner}")
        try:
            figures = tia_ac.figures(run)
        except (tia_ac.BenchError, spice.SpiceError, OSError) as error:
            raise StudyError(f"{corner}, {listed[0]} fF: {error}") from None
        for name, figure in figures.items():
            if not math.isfinite(figure):
                raise StudyError(f"{corner}, {listed[0]} fF: {name} is {figure}")
        found[listed[0]] = figures
    missing = [str(each) for each in CAPACITANCES if each not in found]
    if missing:
        raise StudyError(f"{folder} has no run of {', '.join(missing)} fF at {corner}")
    return found


def read_plot(path, name):
    try:
        plot = raw.read(path)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None
    if plot.name.lower() != name:
        raise StudyError(f"{path} holds the plot {plot.name!r}, not {name!r}")
    return plot


def vector(plot, name, path):
    try:
        return plot[name]
    except spice.SpiceError:
        raise StudyError(f"{path} has no vector {name}") from None


def read_supply(run):
    """Gain from VCC to OUT in dB of V/V at each point of GAIN_POINTS, by label."""
    path = Path(run) / SUPPLY_FILE
    plot = read_plot(path, "ac analysis")
    frequencies = [complex(value) for value in vector(plot, "frequency", path)]
    outputs = [complex(value) for value in vector(plot, "v(out)", path)]
    found = {}
    for label, hertz in GAIN_POINTS:
        points = [index for index, value in enumerate(frequencies)
                  if value.imag == 0 and abs(value.real / hertz - 1) <= TOLERANCE]
        if len(points) != 1:
            raise StudyError(f"{path} has {len(points)} points at {hertz:g} Hz, not one")
        if outputs[points[0]] == 0:
            raise StudyError(f"{path}: v(out) is zero at {hertz:g} Hz, so it has no gain in dB")
        found[label] = 20 * math.log10(abs(outputs[points[0]]))
    return found


def read_power_up(run):
    """Time in s, v(out) in V and supply current in A, drawn positive, of the power-up transient."""
    path = Path(run) / POWER_UP_FILE
    plot = read_plot(path, "transient analysis")
    times = list(vector(plot, "time", path))
    if times[0] != 0 or any(low >= high for low, high in zip(times, times[1:])):
        raise StudyError(f"{path}: the time does not rise from 0 point by point")
    outputs = list(vector(plot, "v(out)", path))
    currents = [-value for value in vector(plot, "i(vcc)", path)]
    supplies = list(vector(plot, "v(vcc)", path))
    if supplies[0] != 0:
        raise StudyError(f"{path}: the supply starts at {supplies[0]:g} V, not 0 V")
    return dict(time=times, out=outputs, current=currents, supply=supplies)


def read_op(run):
    """OUT in V and supply current in A at the op bench's operating point, read by benches/tia_op.py."""
    run = Path(run)
    cells = run / tia_ac.CELLS_FILE
    text, deck = deck_text(run)
    if not cells.is_file():
        raise StudyError(f"{run} holds no {tia_ac.CELLS_FILE}")
    try:
        found, npns = tia_op.devices(text, cells.read_text(errors="replace"))
        figures = dict(tia_op.figures(raw.read(run / "tia_op.raw"), found, npns))
    except (tia_op.BenchError, spice.SpiceError, OSError) as error:
        raise StudyError(f"{run}: {error}") from None
    for name in ("v_out_v", "supply_ma"):
        if name not in figures:
            raise StudyError(f"{run}: the op bench gives no {name}")
    return figures["v_out_v"], figures["supply_ma"] * 1e-3


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def settling(trace, out_v, supply_a):
    """Whether the transient reached its stop, its final values, and the time from which it stays in the band.

    The settling time is that of the first point from which every later point
    holds OUT within OUT_BAND_V and the supply current within SUPPLY_BAND of
    the operating point. It is None when the last point is outside.
    """
    if not supply_a > 0:
        raise StudyError(f"the operating point draws {supply_a:g} A")
    times = trace["time"]
    if not (len(times) == len(trace["out"]) == len(trace["current"]) > 0):
        raise StudyError("the transient's vectors differ in length")
    inside = [abs(out - out_v) <= OUT_BAND_V and abs(current - supply_a) <= SUPPLY_BAND * supply_a
              for out, current in zip(trace["out"], trace["current"])]
    settled = None
    for index in range(len(inside) - 1, -1, -1):
        if not inside[index]:
            break
        settled = times[index]
    return dict(converged=times[-1] >= STOP_NS * 1e-9 * (1 - TOLERANCE), reached_ns=times[-1] * 1e9,
                out_v=trace["out"][-1], supply_ma=trace["current"][-1] * 1e3,
                settle_ns=None if settled is None else settled * 1e9)


def limits(table):
    try:
        return tia_photo.limits(table)
    except tia_photo.StudyError as error:
        raise StudyError(str(error)) from None


def failing_rows(found, bounds):
    try:
        return tia_photo.failing_rows(found, bounds)
    except tia_photo.StudyError as error:
        raise StudyError(str(error)) from None


# ----------------------------------------------------------------------------
# Post of the new benches
# ----------------------------------------------------------------------------

def post(bench, folder):
    """Figures of one run of the supply or power_up bench, printed for signoff."""
    if bench == SUPPLY:
        return {f"gain_{label}_db": value for label, value in read_supply(folder).items()}
    trace = read_power_up(folder)
    return dict(reached_ns=trace["time"][-1] * 1e9, out_final_v=trace["out"][-1],
                supply_final_ma=trace["current"][-1] * 1e3)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def missed_words(found, rows, bounds):
    return tia_photo.missed_words(found, rows, bounds) if rows else "none"


def document(capacitances, gains, powers, operating, bounds, command):
    lines = [f"Generated by studies/tia_range.py with `{command}` at commit {revision.commit(ROOT)}. "
             "Do not edit this file.", "", "# RGC TIA core: operating range", ""]

    def paragraph(text):
        lines.extend(textwrap.wrap(text, 100) + [""])

    # conditions
    lines += ["## 1. Conditions", ""]
    paragraph(f"Every run uses the netlist that signoff extracts from the layout of rgc_tia, at the five corners "
              f"of {LIMITS}, at the default code 3, with `signoff sim --samples 0` on the study's scratch "
              f"configuration, one ngspice thread a run and {WORKERS} runs at a time. Three benches are copies of "
              f"the deck of the ac bench of {CONFIG}, each with the changes that its section names, and the op "
              f"bench is the product's own. No bench adds a simulator option, so each runs with the kit's models "
              f"and the settings that signoff gives every bench.")
    paragraph("The average DC photocurrent up to which every row holds is the subject of doc/tia_photo.md "
              "(make photo-study).")

    # capacitance
    lines += ["## 2. Photodiode capacitance", ""]
    listed = ", ".join(f"{value}" for value in CAPACITANCES[:-1]) + f" and {CAPACITANCES[-1]}"
    paragraph(f"The capacitance deck sets CPD by the parameter {CPD}, which runs at {listed} fF, with "
              f"benches/tia_ac.ctl as the control script. The run at {SPECIFIED_FF} fF is the specification's "
              f"test condition. benches/tia_ac.py reads the figures. The table below gives them with the corner "
              f"rows of the limits file that each misses.")
    heads = ["Corner", "CPD, fF"] + [f"{name}, {bounds[figure][3]}" for figure, name, _ in tia_photo.ROWS]
    rows = []
    for corner in CORNERS:
        for value in CAPACITANCES:
            found = capacitances[corner][value]
            missed = failing_rows(found, bounds)
            rows.append([corner, f"{value}"] + [tia_photo.shown(found[figure], figure) for figure, _, _ in tia_photo.ROWS]
                        + [missed_words(found, missed, bounds)])
    lines += markdown(heads + ["Rows missed"], rows) + [""]
    for value in CAPACITANCES:
        if value == SPECIFIED_FF:
            continue
        failing = [(corner, failing_rows(capacitances[corner][value], bounds)) for corner in CORNERS]
        failing = [f"{' and '.join(rows)} at {corner}" for corner, rows in failing if rows]
        paragraph(f"At {value} fF every row holds at every corner." if not failing else
                  f"At {value} fF the core misses {', '.join(failing)}.")

    # supply gain
    lines += ["## 3. Gain from the supply", ""]
    paragraph("The supply deck puts an AC source of 1 V on VCC beside its DC value, turns the AC part of the "
              "photocurrent source off, and runs an AC sweep of one point a decade. The gain from VCC to OUT is "
              "the magnitude of v(out) in dB of V/V. The study reads it from the raw file. The table below gives "
              "it at each corner.")
    heads = ["Corner"] + [f"{hertz / 1e9:g} GHz, dB" if hertz >= 1e9 else f"{hertz / 1e6:g} MHz, dB"
                          for _, hertz in GAIN_POINTS]
    rows = [[corner] + [f"{gains[corner][label]:.1f}" for label, _ in GAIN_POINTS] for corner in CORNERS]
    lines += markdown(heads, rows) + [""]
    for label, hertz in GAIN_POINTS:
        most = max(CORNERS, key=lambda corner: gains[corner][label])
        words = f"{hertz / 1e9:g} GHz" if hertz >= 1e9 else f"{hertz / 1e6:g} MHz"
        paragraph(f"At {words} the greatest gain is {gains[most][label]:.1f} dB, at {most}.")

    # power-up
    lines += ["## 4. Supply step", ""]
    ramps = " and ".join(f"{value:g} ns" for value in RAMPS_NS)
    paragraph(f"The power-up deck ramps VCC from 0 V to its value of the corner in {ramps}, set by the parameter "
              f"{RAMP}, and runs a transient of {STOP_NS:g} ns with a step of {STEP_NS:g} ns from the operating "
              f"point with the supply at 0 V. The 1 ns ramp is the case of the operating range. The slower ramp "
              f"tells a failure of the simulator from a core that does not start.")
    paragraph(f"A run converged when its transient reached {STOP_NS:g} ns. It settled when OUT is within "
              f"{OUT_BAND_V * 1e3:g} mV and the supply current within {SUPPLY_BAND * 100:g} % of the op bench's "
              f"operating point at the same corner, read by benches/tia_op.py, from the settling time to the end. "
              f"The table below gives, for each corner and ramp, the time that the transient reached, its last "
              f"values, the operating point and the settling time.")
    heads = ["Corner", "Ramp, ns", "Converged", "Reached, ns", "OUT, V", "OUT at op, V", "Supply, mA",
             "Supply at op, mA", "Settled at, ns"]
    rows = []
    for corner in CORNERS:
        out_v, supply_a = operating[corner]
        for ramp in RAMPS_NS:
            found = powers[corner][ramp]
            rows.append([corner, f"{ramp:g}", "yes" if found["converged"] else "no", f"{found['reached_ns']:.2f}",
                         f"{found['out_v']:.4f}", f"{out_v:.4f}", f"{found['supply_ma']:.3f}",
                         f"{supply_a * 1e3:.3f}",
                         "not settled" if found["settle_ns"] is None or not found["converged"]
                         else f"{found['settle_ns']:.1f}"])
    lines += markdown(heads, rows) + [""]
    for ramp in RAMPS_NS:
        failed = [corner for corner in CORNERS if not powers[corner][ramp]["converged"]]
        unsettled = [corner for corner in CORNERS if powers[corner][ramp]["converged"]
                     and powers[corner][ramp]["settle_ns"] is None]
        words = (f"With the {ramp:g} ns ramp the transient converges at every corner." if not failed else
                 f"With the {ramp:g} ns ramp the transient stops short at {' and '.join(failed)}.")
        words += (" Every run that converged settles at the operating point." if not unsettled else
                  f" It ends outside the band at {' and '.join(unsettled)}.")
        paragraph(words)
    return "\n".join(lines).rstrip("\n") + "\n"


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

def study(out, command):
    source = tomllib.loads((ROOT / CONFIG).read_text())
    benches = {bench.get("name"): bench for bench in source.get("bench", [])}
    for name in (AC, OP):
        deck = benches.get(name, {}).get("deck")
        if not deck or not (ROOT / deck).is_file():
            raise StudyError(f"no deck of the {name} bench; make netlists writes it")
    layout = ROOT / "build" / "gds" / "rgc_tia.gds"
    if not layout.is_file():
        raise StudyError(f"no {layout.relative_to(ROOT)}; make blocks-gds writes it")
    bounds = limits(tomllib.loads((ROOT / LIMITS).read_text()))

    # decks and configuration
    (ROOT / FOLDER).mkdir(parents=True, exist_ok=True)
    bench_deck = (ROOT / benches[AC]["deck"]).read_text()
    for name, write in ((AC, cpd_deck), (SUPPLY, supply_deck), (POWER_UP, power_up_deck)):
        (ROOT / DECKS[name]).write_text(write(bench_deck))
    (ROOT / SCRATCH).write_text(configuration(source))

    # one signoff run per job, one after the other
    started = time.monotonic()
    for job, names, sweep in JOBS:
        simulate(job, names, sweep)
        print(f"{job:12s} {time.monotonic() - started:.0f} s", flush=True)

    capacitances, gains, powers, operating = {}, {}, {}, {}
    for corner in CORNERS:
        capacitances[corner] = read_capacitances(ROOT / bench_folder("capacitance", AC), corner)
        gains[corner] = read_supply(one_run(ROOT / bench_folder("supply", SUPPLY), corner))
        operating[corner] = read_op(one_run(ROOT / bench_folder("supply", OP), corner))
        powers[corner] = {}
        for run in runs_of(ROOT / bench_folder("power_up", POWER_UP), corner):
            text, deck = deck_text(run)
            ramp = parameter_value(text, RAMP, deck) * 1e9
            listed = [value for value in RAMPS_NS if abs(value - ramp) <= TOLERANCE * value]
            if not listed or listed[0] in powers[corner]:
                raise StudyError(f"{deck} runs {RAMP} = {ramp:g} ns, not a ramp of the list once")
            powers[corner][listed[0]] = settling(read_power_up(run), *operating[corner])
        missing = [f"{value:g} ns" for value in RAMPS_NS if value not in powers[corner]]
        if missing:
            raise StudyError(f"no power-up run at {corner} with the ramp of {', '.join(missing)}")
        words = ", ".join(f"{ramp:g} ns {'converged' if found['converged'] else 'stopped'} at "
                          f"{found['reached_ns']:.2f} ns" for ramp, found in powers[corner].items())
        print(f"{corner:12s} {words}", flush=True)

    out.write_text(document(capacitances, gains, powers, operating, bounds, command))
    print(f"table        {out}, {time.monotonic() - started:.0f} s of simulation")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="tia_range")
    parser.add_argument("--out", type=Path, default=Path("doc/tia_range.md"), help="Markdown file to write")
    parser.add_argument("--read", choices=(SUPPLY, POWER_UP),
                        help="print the figures of one run of this bench from $SIGNOFF_DIR, as its post")
    arguments = parser.parse_args(argv)
    try:
        if arguments.read:
            if not os.environ.get("SIGNOFF_DIR"):
                raise StudyError("no run folder: SIGNOFF_DIR is not set")
            for name, value in post(arguments.read, Path(os.environ["SIGNOFF_DIR"])).items():
                print(f"{name} = {value:.6g}")
            return 0
        study(arguments.out, " ".join([COMMAND, *argv]))
    except (StudyError, FormatError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"tia_range: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
