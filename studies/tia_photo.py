# ============================================================================
# tia_photo.py -- TIA ac rows against DC photocurrent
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
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "studies"))

import tia_ac                    # noqa: E402
from indgrid import revision, spice  # noqa: E402
from formats import FormatError, markdown, toml_table, toml_value # noqa: E402
from formats import shown as shown_decimals      # noqa: E402

FOLDER    = Path("build/tia_photo")
CONFIG    = Path("signoff/tia.toml")
LIMITS    = Path("signoff/tia.limits.toml")
SCRATCH   = FOLDER / "tia_photo.toml"
DECK      = FOLDER / "tia_photo_tb.spice"
BENCH     = "ac"
PARAMETER = "iph"
CORNERS   = ("tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot")
COMMAND   = "python3 studies/tia_photo.py"
WORKERS   = 6

# Newton iteration limit of the operating point, ten times ngspice's default
OPTIONS   = "itl1=1000"

# Average DC photocurrent of each step, in uA, rising
CURRENTS_UA = (0, 10, 20, 50, 100, 150, 200, 300, 400, 500)

# Name, words of the document and sign of the bench's IIN value. IIN 0 IN dc X
# pushes X into IN, so the specification's photodiode, whose DC current
# leaves IN, is a negative X.
POLARITIES = (("out_of_in", "out of IN", -1),
              ("into_in",   "into IN",   +1))

# Matching of a current of the list to a run's value, in A
MATCH_A = 1e-12

# Source line of the ac bench, and the run's parameter
SOURCE_LINE = re.compile(r"(?i)^(IIN\s+0\s+IN\s+dc\s+)(\S+)(\s+ac\s+1\s*)$")
PARAM_LINE  = re.compile(rf"(?i)^\.param\s+{PARAMETER}\s*=\s*(\S+)\s*$")

# Figure, row of the limits file, decimals
ROWS = (("zt_dbohm",   "zt",      2),
        ("bw_ghz",     "bw",      2),
        ("in_avg_pa",  "noise",   2),
        ("peaking_db", "peaking", 3),
        ("gd_var_ps",  "gd",      2),
        ("power_mw",   "power",   2),
        ("vce_max_v",  "vce",     3))

# Figures of each step in the tables
SHOWN = ("bw_ghz", "gd_var_ps", "vce_max_v")


class StudyError(RuntimeError):
    pass


def job_name(polarity, corner):
    return f"{polarity}_{corner}"


def run_folder(polarity, corner):
    """The folder that signoff sim empties and fills for one polarity at one corner."""
    return FOLDER / "runs" / job_name(polarity, corner)


def polarity_of(polarity):
    """Words and sign of a polarity by its name."""
    found = {name: (words, sign) for name, words, sign in POLARITIES}
    if polarity not in found:
        raise StudyError(f"no polarity {polarity!r}")
    return found[polarity]


def sign_of(polarity):
    return polarity_of(polarity)[1]


def parameter_values(polarity):
    """The bench's IIN values of the list, as given to --at."""
    sign = sign_of(polarity)
    return [f"{sign * current:g}u" if current else "0" for current in CURRENTS_UA]


# ----------------------------------------------------------------------------
# Deck and configuration
# ----------------------------------------------------------------------------

def photo_deck(text):
    """The ac bench's deck with the DC value of IIN, zero there, set by the parameter."""
    if re.search(rf"(?i)\b{PARAMETER}\b", text):
        raise StudyError(f"the ac bench's deck already names {PARAMETER}")
    lines = text.split("\n")
    sources = [number for number, line in enumerate(lines) if line.split()[:1] and line.split()[0].upper() == "IIN"]
    if len(sources) != 1:
        raise StudyError(f"the ac bench's deck holds IIN {len(sources)} times, not once")
    match = SOURCE_LINE.match(lines[sources[0]].strip())
    if not match:
        raise StudyError(f"IIN is not drawn as the study expects: {lines[sources[0]].strip()!r}")
    try:
        value = spice.number(match[2])
    except spice.SpiceError:
        raise StudyError(f"IIN has the DC value {match[2]!r}, not a number") from None
    if value != 0:
        raise StudyError(f"IIN has the DC value {match[2]}, not 0")
    lines[sources[0]] = f"{match[1]}{{{PARAMETER}}}{match[3]}"
    return "\n".join(lines)


def configuration(source):
    """The scratch configuration: the product's limits and ac bench on the photocurrent deck, one thread."""
    benches = {bench.get("name"): bench for bench in source.get("bench", [])}
    if BENCH not in benches or "include" not in source or "library" not in source:
        raise StudyError(f"{CONFIG} has no bench {BENCH}, include or library")
    lines = ["# " + "=" * 76, f"# {SCRATCH.name} -- scratch configuration of studies/tia_photo.py", "# " + "=" * 76, ""]
    lines += [f"include = {toml_value(source['include'])}", ""]
    lines += toml_table("[library]", source["library"])
    lines += toml_table("[[bench]]", dict(benches[BENCH], deck=str(DECK)))
    lines += toml_table("[spice]", {"options": OPTIONS, "init": ["set num_threads=1"]})
    return "\n".join(lines)


def limits(table):
    """Name, min, max and unit of each corner row of the limits file that the ac bench answers."""
    found = {}
    for row in table.get("spec", []):
        if row.get("samples") or row.get("at") or row.get("stretch"):
            continue
        figure = row.get("figure", "")
        if figure.startswith(f"{BENCH}."):
            found[figure.split(".", 1)[1]] = (row["name"], row.get("min"), row.get("max"), row.get("unit", ""))
    for figure, name, _ in ROWS:
        if figure not in found:
            raise StudyError(f"{LIMITS} has no corner row of {figure}")
        if found[figure][0] != name:
            raise StudyError(f"{LIMITS} names {figure} {found[figure][0]}, not {name}")
        if found[figure][1] is None and found[figure][2] is None:
            raise StudyError(f"{LIMITS} gives {name} no bound")
    return {figure: found[figure] for figure, _, _ in ROWS}


# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------

def simulate(polarity, corner):
    """Every current of the list at one corner and polarity with signoff sim, one ngspice run at a time."""
    out = run_folder(polarity, corner)
    command = ["signoff", "sim", str(SCRATCH), BENCH, "--samples", "0", "--corner", corner,
               "--at", f"{PARAMETER}={','.join(parameter_values(polarity))}", "-j", "1", "--out", str(out)]
    log = ROOT / FOLDER / f"{job_name(polarity, corner)}.log"
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise StudyError("signoff is not installed") from None
    log.write_text(done.stdout + done.stderr)

    # signoff sim exits with 1 on a missed row as on a failed run; the run folders tell which
    if done.returncode not in (0, 1):
        raise StudyError(f"'{' '.join(command)}' failed; see {FOLDER / log.name}")
    return ROOT / out / "spec" / BENCH


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def run_current(deck, where):
    """The IIN value of one run's deck in A, refused unless the deck drives IIN by the parameter."""
    lines = [line.strip() for line in deck.split("\n")]
    sources = [line for line in lines if SOURCE_LINE.match(line)]
    if len(sources) != 1 or SOURCE_LINE.match(sources[0])[2] != f"{{{PARAMETER}}}":
        raise StudyError(f"{where} does not drive IIN by {{{PARAMETER}}}")
    words = [match[1] for match in map(PARAM_LINE.match, lines) if match]
    if not words:
        raise StudyError(f"{where} sets no {PARAMETER}")
    try:
        values = {spice.number(word) for word in words}
    except spice.SpiceError as error:
        raise StudyError(f"{where}: {error}") from None
    if len(values) != 1:
        raise StudyError(f"{where} sets {PARAMETER} to {', '.join(words)}")
    return values.pop()


def step_of(value, polarity, where):
    """The current of the list, in uA, that a run's IIN value stands for."""
    sign = sign_of(polarity)
    found = [current for current in CURRENTS_UA if abs(sign * current * 1e-6 - value) <= MATCH_A]
    if not found:
        raise StudyError(f"{where} runs {PARAMETER} = {value:g} A, no current of the list {polarity_of(polarity)[0]}")
    return found[0]


def read_runs(folder, polarity, corner):
    """The ac bench's figures of every current of the list from one job's runs, by current in uA."""
    folder = Path(folder)
    if not folder.is_dir():
        raise StudyError(f"{corner} {polarity_of(polarity)[0]} has no run folder {folder}")
    steps = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        if not run.name.startswith(f"{corner}_"):
            raise StudyError(f"{run} is not a run at {corner}")
        deck = run / tia_ac.DECK_FILE
        if not deck.is_file():
            raise StudyError(f"{run} holds no {tia_ac.DECK_FILE}")
        current = step_of(run_current(deck.read_text(errors="replace"), deck), polarity, deck)
        if current in steps:
            raise StudyError(f"{folder} holds two runs of {current} uA")
        where = f"{corner}, {current:g} uA {polarity_of(polarity)[0]}"
        try:
            found = tia_ac.figures(run)
        except (tia_ac.BenchError, spice.SpiceError, OSError) as error:
            raise StudyError(f"{where}: {error}") from None
        for name, value in found.items():
            if not math.isfinite(value):
                raise StudyError(f"{where}: {name} is {value}")
        steps[current] = found
    missing = [current for current in CURRENTS_UA if current not in steps]
    if missing:
        raise StudyError(f"{folder} has no run of {', '.join(f'{current:g}' for current in missing)} uA")
    return steps


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def failing_rows(found, bounds):
    """Names of the rows that one step's figures miss, in the order of the limits table."""
    missed = []
    for figure, name, _ in ROWS:
        if figure not in found or figure not in bounds:
            raise StudyError(f"no {figure} to judge")
        value, (_, least, most, _) = found[figure], bounds[figure]
        if not math.isfinite(value):
            raise StudyError(f"{figure} is {value}")
        if (least is not None and value < least) or (most is not None and value > most):
            missed.append(name)
    return missed


def held_current(steps, bounds):
    """The greatest current up to which every step holds, the first failing current and the rows it misses.

    The steps are judged in rising current whatever their order. With a miss at
    the least current the held current is 0; with none the first failing
    current is None.
    """
    if not steps:
        raise StudyError("no step to judge")
    held = 0
    for current in sorted(steps):
        missed = failing_rows(steps[current], bounds)
        if missed:
            return dict(held=held, first=current, rows=missed)
        held = current
    return dict(held=held, first=None, rows=[])


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def decimals_of(figure):
    return next(decimals for each, _, decimals in ROWS if each == figure)


def shown(value, figure):
    return shown_decimals(value, decimals_of(figure))


def bound_words(least, most, unit):
    if least is not None and most is not None:
        return f"{least:g} to {most:g} {unit}"
    return f"at least {least:g} {unit}" if least is not None else f"at most {most:g} {unit}"


def missed_words(found, rows, bounds):
    """Each missed row with its value and limit."""
    words = []
    for figure, name, _ in ROWS:
        if name in rows:
            _, least, most, unit = bounds[figure]
            words.append(f"{name} {shown(found[figure], figure)} {unit} against {bound_words(least, most, unit)}")
    return ", ".join(words)


def document(tables, bounds, command):
    lines = [f"Generated by studies/tia_photo.py with `{command}` at commit {revision.commit(ROOT)}. "
             "Do not edit this file.", "", "# RGC TIA core: ac rows against DC photocurrent", ""]

    def paragraph(text):
        lines.extend(textwrap.wrap(text, 100) + [""])

    # conditions
    listed = ", ".join(f"{current:g}" for current in CURRENTS_UA)
    lines += ["## 1. Conditions", ""]
    paragraph(f"Each step runs the deck of the ac bench of {CONFIG}, with its control script benches/tia_ac.ctl, "
              f"on the netlist that signoff extracts from the layout of rgc_tia, with `signoff sim --corner C "
              f"--samples 0 --at "
              f"{PARAMETER}=...` and one ngspice thread a run. The study's copy of the deck differs only in the "
              f"DC value of IIN, which the parameter {PARAMETER} sets beside the unchanged AC test current. The "
              f"operating point, and with it the figures of power and vce, is therefore that at the "
              f"photocurrent. benches/tia_ac.py reads the figures from each run folder.")
    paragraph(f"The runs set the ngspice option {OPTIONS}, ten times the default limit of Newton iterations "
              f"for the operating point. At slow_hot with 200 uA into IN the default limit stops the operating "
              f"point with a time step too small, while a DC sweep of IIN from 0 reaches the same solution. The "
              f"limit changes no solution that converges.")
    paragraph("The extracted netlist is the one on which the rows are signed off (doc/tia.rst, section 1). "
              "It holds the wiring capacitance and no wiring resistance.")
    paragraph("The specification's photodiode is drawn from IN to ground, so its DC current leaves IN. This "
              "polarity is called out of IN, and the opposite one into IN. Each polarity steps through "
              f"{listed} uA at each of the five corners.")
    paragraph("A step holds when every row below holds at it. The held current of a corner and polarity is the "
              "greatest current of the list at which the step holds and every step below it holds too. The "
              f"table below gives the corner rows of {LIMITS} that the ac bench answers.")
    rows = [[name, figure, bound_words(bounds[figure][1], bounds[figure][2], bounds[figure][3])]
            for figure, name, _ in ROWS]
    lines += markdown(["Row", "Figure", "Limit"], rows) + [""]

    # steps
    lines += ["## 2. Figures by current", ""]
    paragraph("Each table below gives, for one polarity, bw in GHz, gd in ps and vce in V at each corner and "
              "current, in that order. A step that misses any row is marked with an asterisk.")
    heads = ["Corner"] + [f"{current:g} uA" for current in CURRENTS_UA]
    for number, (polarity, words, _) in enumerate(POLARITIES, 1):
        lines += [f"### 2.{number} Current {words}", "",
                  f"The table below gives the figures with the current {words}.", ""]
        rows = []
        for corner in CORNERS:
            steps = tables[polarity][corner]
            row = [corner]
            for current in CURRENTS_UA:
                cell = ", ".join(shown(steps[current][figure], figure) for figure in SHOWN)
                row.append(cell + (" *" if failing_rows(steps[current], bounds) else ""))
            rows.append(row)
        lines += markdown(heads, rows) + [""]

    # held currents
    lines += ["## 3. Held current", ""]
    paragraph("The table below gives the held current of each corner and polarity, the first current of the "
              "list that misses a row, and the rows it misses there with their values. A held current of 0 "
              "with a first failing current of 0 uA means that the core misses the row with no photocurrent. "
              f"Where no step misses, the held current is the last of the list and the core holds beyond it.")
    rows = []
    for polarity, words, _ in POLARITIES:
        for corner in CORNERS:
            steps = tables[polarity][corner]
            found = held_current(steps, bounds)
            if found["first"] is None:
                rows.append([corner, words, f"{found['held']:g}", "none", "none"])
            else:
                rows.append([corner, words, f"{found['held']:g}", f"{found['first']:g}",
                             missed_words(steps[found["first"]], found["rows"], bounds)])
    lines += markdown(["Corner", "Current", "Held, uA", "First failing, uA", "Rows missed there"], rows) + [""]

    # least of each polarity
    for polarity, words, _ in POLARITIES:
        held = {corner: held_current(tables[polarity][corner], bounds)["held"] for corner in CORNERS}
        least = min(held.values())
        where = [corner for corner in CORNERS if held[corner] == least]
        paragraph(f"With the current {words}, the least held current over the corners is {least:g} uA, "
                  f"at {' and '.join(where)}.")
    return "\n".join(lines).rstrip("\n") + "\n"


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

def study(out, command):
    source = tomllib.loads((ROOT / CONFIG).read_text())
    benches = {bench.get("name"): bench for bench in source.get("bench", [])}
    if BENCH not in benches or "deck" not in benches[BENCH]:
        raise StudyError(f"{CONFIG} has no bench {BENCH} with a deck")
    bench_deck = ROOT / benches[BENCH]["deck"]
    if not bench_deck.is_file():
        raise StudyError(f"no {benches[BENCH]['deck']}; make netlists writes it")
    bounds = limits(tomllib.loads((ROOT / LIMITS).read_text()))

    # one deck and configuration, one run folder per job
    (ROOT / FOLDER).mkdir(parents=True, exist_ok=True)
    (ROOT / DECK).write_text(photo_deck(bench_deck.read_text()))
    (ROOT / SCRATCH).write_text(configuration(source))
    jobs = [(polarity, corner) for polarity, _, _ in POLARITIES for corner in CORNERS]
    started = time.monotonic()

    def job(polarity, corner):
        steps = read_runs(simulate(polarity, corner), polarity, corner)
        found = held_current(steps, bounds)
        first = "none" if found["first"] is None else f"{found['first']:g} uA ({', '.join(found['rows'])})"
        print(f"{polarity_of(polarity)[0]:10s} {corner:10s} held {found['held']:g} uA, first failing {first}",
              flush=True)
        return steps

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {key: pool.submit(job, *key) for key in jobs}
        results = {key: future.result() for key, future in futures.items()}
    tables = {polarity: {corner: results[(polarity, corner)] for corner in CORNERS} for polarity, _, _ in POLARITIES}

    out.write_text(document(tables, bounds, command))
    print(f"table      {out}, {time.monotonic() - started:.0f} s of simulation")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="tia_photo")
    parser.add_argument("--out", type=Path, default=Path("doc/tia_photo.md"), help="Markdown file to write")
    arguments = parser.parse_args(argv)
    try:
        study(arguments.out, " ".join([COMMAND, *argv]))
    except (StudyError, FormatError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"tia_photo: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
