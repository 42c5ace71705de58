# ============================================================================
# tia_crossings.py -- TIA codes and trim benches at crossed corners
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
import tia_trim                  # noqa: E402
from indgrid import revision, spice  # noqa: E402
from formats import FormatError, markdown, toml_table, toml_value # noqa: E402
from formats import shown as shown_decimals      # noqa: E402

FOLDER    = Path("build/tia_crossings")
CONFIG    = Path("signoff/tia.toml")
LIMITS    = Path("signoff/tia.limits.toml")
SCRATCH   = FOLDER / "tia_crossings.toml"
RUNS      = FOLDER / "runs"
CODES     = (0, 1, 2, 3)
PARAMETER = "trim"
COMMAND   = "python3 studies/tia_crossings.py"
WORKERS   = 6

# Bench of the codes rows, swept over the codes, and the trim bench, run once
CODES_BENCH = "codes"
TRIM_BENCH  = "trim"

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

# MOS process, HBT, resistors and capacitors, supply end and temperature end.
# The HBT follows the MOS process, so that all transistors sit at one extreme.
CROSSINGS = (("ss", "wcs", "wcs", "high", "cold"),
             ("ss", "wcs", "wcs", "high", "hot"),
             ("ff", "bcs", "bcs", "low",  "cold"),
             ("ff", "bcs", "bcs", "low",  "hot"),
             ("ss", "wcs", "bcs", "low",  "cold"),
             ("ss", "wcs", "bcs", "low",  "hot"),
             ("ss", "wcs", "bcs", "high", "cold"),
             ("ss", "wcs", "bcs", "high", "hot"),
             ("ff", "bcs", "wcs", "low",  "cold"),
             ("ff", "bcs", "wcs", "low",  "hot"),
             ("ff", "bcs", "wcs", "high", "cold"),
             ("ff", "bcs", "wcs", "high", "hot"))

# Kit library of each field in the header that signoff writes into a run
LIBRARIES = (("process", "cornerMOSlv.lib",  "mos"),
             ("process", "cornerMOShv.lib",  "mos"),
             ("res",     "cornerRES.lib",    "res"),
             ("cap",     "cornerCAP.lib",    "cap"),
             ("hbt",     "cornerHBT.lib",    "hbt"))
TYPICAL   = "typ"
LIB_LINE  = re.compile(r"(?i)^\.lib\s+\S*?([^/\s]+)\s+(\S+)\s*$")
TEMP_LINE = re.compile(r"(?i)^\.temp\s+(\S+)\s*$")
VDD_LINE  = re.compile(r"(?i)^\.param\s+vdd\s*=\s*(\S+)\s*$")
CODE_LINE = re.compile(rf"(?i)^\.param\s+{PARAMETER}\s*=\s*(\S+)\s*$")

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# Row of the limits file, bench, figure of the bench's script, codes, decimals, the worst end
ROWS = (("zt_codes",      CODES_BENCH, "zt_dbohm",    CODES, 2, "least"),
        ("bw_codes",      CODES_BENCH, "bw_ghz",      CODES, 2, "least"),
        ("noise_codes",   CODES_BENCH, "in_avg_pa",   CODES, 2, "greatest"),
        ("peaking_codes", CODES_BENCH, "peaking_db",  CODES, 3, "greatest"),
        ("gd_codes",      CODES_BENCH, "gd_var_ps",   CODES, 2, "greatest"),
        ("power",         CODES_BENCH, "power_mw",    (3,),  2, "greatest"),
        ("vce",           CODES_BENCH, "vce_max_v",   (3,),  3, "greatest"),
        ("trim_span",     TRIM_BENCH,  "span_db",     None,  3, "least"),
        ("trim_step_min", TRIM_BENCH,  "step_min_db", None,  3, "least"),
        ("trim_step_max", TRIM_BENCH,  "step_max_db", None,  3, "greatest"))

# The power and vce rows are corner rows of the ac bench; the codes deck at
# code 3 is the ac deck with its trim pins driven at VCC by sources.
LIMIT_FIGURES = {"power": "ac.power_mw", "vce": "ac.vce_max_v"}


class StudyError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corners of the limits file
# ----------------------------------------------------------------------------

def corner_fields(corner):
    """Process, res, cap, hbt, vdd and temp of a corner table; a library it omits is typical."""
    missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
    if missing:
        raise StudyError(f"a corner of {LIMITS} has no {', '.join(missing)}")
    return dict(process=corner["process"], res=corner.get("res", TYPICAL), cap=corner.get("cap", TYPICAL),
                hbt=corner.get("hbt", TYPICAL), vdd=float(corner["vdd"]), temp=float(corner["temp"]))


def locked_corners(table):
    corners = table.get("corner", [])
    if not corners:
        raise StudyError(f"{LIMITS} has no corners")
    return {corner["name"]: corner_fields(corner) for corner in corners}


def ranges(table):
    """Supply and temperature ends and kit libraries that the locked corners span."""
    corners = list(locked_corners(table).values())
    found = {key: sorted({corner[key] for corner in corners}) for key in ("process", "res", "cap", "hbt")}
    supply = [corner["vdd"] for corner in corners]
    temperature = [corner["temp"] for corner in corners]
    found["vdd"] = dict(low=min(supply), high=max(supply))
    found["temp"] = dict(cold=min(temperature), hot=max(temperature))
    if found["vdd"]["low"] == found["vdd"]["high"] or found["temp"]["cold"] == found["temp"]["hot"]:
        raise StudyError(f"the corners of {LIMITS} span no supply or temperature range")
    return found


def crossing_name(process, passives, supply, temperature):
    return f"{process}_{passives}_{supply}_{temperature}"


def crossings(table):
    """Each crossing as a corner table of the scratch configuration, in the order of CROSSINGS."""
    allowed = ranges(table)
    found = []
    for process, hbt, passives, supply, temperature in CROSSINGS:
        for key, value in (("process", process), ("hbt", hbt), ("res", passives), ("cap", passives)):
            if value not in allowed[key]:
                raise StudyError(f"no locked corner uses {key} {value}")
        found.append(dict(name=crossing_name(process, passives, supply, temperature), process=process,
                          res=passives, cap=passives, hbt=hbt, vdd=allowed["vdd"][supply],
                          temp=allowed["temp"][temperature]))
    names = [crossing["name"] for crossing in found]
    if len(set(names)) != len(names):
        raise StudyError("two crossings share a name")
    locked = locked_corners(table)
    for crossing in found:
        fields = corner_fields(crossing)
        same = [name for name, corner in locked.items() if corner == fields]
        if same:
            raise StudyError(f"crossing {crossing['name']} is the locked corner {same[0]}")
    return found


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def limits(table):
    """Figure, min, max and unit of each row of ROWS, from the limits file."""
    rows = {row.get("name"): row for row in table.get("spec", [])}
    found = {}
    for name, bench, figure, codes, *_ in ROWS:
        if name not in rows:
            raise StudyError(f"{LIMITS} has no row {name}")
        row = rows[name]
        expected = LIMIT_FIGURES.get(name, f"{bench}.{figure}")
        if row.get("figure") != expected:
            raise StudyError(f"{LIMITS} gives {name} the figure {row.get('figure')}, not {expected}")
        if row.get("samples") or row.get("stretch"):
            raise StudyError(f"{LIMITS} makes {name} a mismatch or stretch row")
        if name in LIMIT_FIGURES or codes is None:
            if row.get("at"):
                raise StudyError(f"{LIMITS} runs {name} at {row['at']}, not once a corner")
        elif list(row.get("at", {}).get(PARAMETER, [])) != list(codes):
            raise StudyError(f"{LIMITS} runs {name} at {row.get('at')}, not at {PARAMETER} "
                             f"{', '.join(map(str, codes))}")
        if row.get("min") is None and row.get("max") is None:
            raise StudyError(f"{LIMITS} gives {name} no bound")
        found[name] = (expected, row.get("min"), row.get("max"), row.get("unit", ""))
    return found


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def configuration(source, corners):
    """The product's library and its codes and trim benches, with the crossings as corners, one thread."""
    benches = {bench.get("name"): bench for bench in source.get("bench", [])}
    missing = [f"bench {name}" for name in (CODES_BENCH, TRIM_BENCH) if name not in benches]
    missing += [key for key in ("include", "library") if key not in source]
    if missing:
        raise StudyError(f"{CONFIG} has no {', '.join(missing)}")
    lines = ["# " + "=" * 76, f"# {SCRATCH.name} -- scratch configuration of studies/tia_crossings.py",
             "# " + "=" * 76, "", f"include = {toml_value(source['include'])}", ""]
    lines += toml_table("[library]", source["library"])
    for name in (CODES_BENCH, TRIM_BENCH):
        lines += toml_table("[[bench]]", benches[name])
    for corner in corners:
        lines += toml_table("[[corner]]", corner)
    lines += toml_table("[spice]", {"init": ["set num_threads=1"]})
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------

def bench_folder(bench):
    return RUNS / bench / "spec" / bench


def simulate(bench, names):
    """One bench at every crossing with signoff sim, a pool of WORKERS single-thread runs."""
    command = ["signoff", "sim", str(SCRATCH), bench, "--samples", "0", "--corner", ",".join(names),
               "-j", str(WORKERS), "--out", str(RUNS / bench)]
    if bench == CODES_BENCH:
        command += ["--at", f"{PARAMETER}={','.join(map(str, CODES))}"]
    log = ROOT / FOLDER / f"{bench}.log"
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise StudyError("signoff is not installed") from None
    log.write_text(done.stdout + done.stderr)

    # signoff sim exits with 1 on a missed row as on a failed run; the run folders tell which
    if done.returncode not in (0, 1):
        raise StudyError(f"'{' '.join(command)}' failed; see {FOLDER / log.name}")
    return ROOT / bench_folder(bench)


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def number(word, where):
    try:
        return spice.number(word)
    except spice.SpiceError:
        raise StudyError(f"{where}: {word!r} is not a number") from None


def run_corner(deck, where):
    """Process, res, cap, hbt, vdd and temp of a run, from the kit libraries and values its deck loads."""
    lines = [line.strip() for line in deck.split("\n")]
    loaded = {}
    for match in filter(None, map(LIB_LINE.match, lines)):
        loaded.setdefault(match[1], []).append(match[2].lower())
    found = {}
    for key, library, prefix in LIBRARIES:
        sections = loaded.get(library, [])
        if len(sections) != 1 or not sections[0].startswith(f"{prefix}_"):
            raise StudyError(f"{where} loads {library} {', '.join(sections) or 'not at all'}, not once")
        value = sections[0].removeprefix(f"{prefix}_")
        if found.get(key, value) != value:
            raise StudyError(f"{where} loads {key} {found[key]} and {value}")
        found[key] = value
    for key, pattern in (("vdd", VDD_LINE), ("temp", TEMP_LINE)):
        values = {number(match[1], where) for match in filter(None, map(pattern.match, lines))}
        if len(values) != 1:
            raise StudyError(f"{where} sets {key} {len(values)} ways, not once")
        found[key] = values.pop()
    return found


def run_code(deck, where):
    """The trim code of a run: the last value that the deck gives the parameter, which ngspice keeps."""
    values = [match[1] for match in map(CODE_LINE.match, (line.strip() for line in deck.split("\n"))) if match]
    if not values:
        raise StudyError(f"{where} sets no {PARAMETER}")
    value = number(values[-1], where)
    if value not in CODES:
        raise StudyError(f"{where} runs {PARAMETER} = {value:g}, no code of {', '.join(map(str, CODES))}")
    return int(value)


def check_corner(deck, crossing, where):
    found = run_corner(deck, where)
    expected = corner_fields(crossing)
    differing = [f"{key} {found[key]:g}" if isinstance(found[key], float) else f"{key} {found[key]}"
                 for key in expected if found[key] != expected[key]]
    if differing:
        raise StudyError(f"{where} runs at {', '.join(differing)}, not at {crossing['name']}")


def runs_of(folder, crossing):
    """Run folders of one crossing, by the name that signoff gives them."""
    folder = Path(folder)
    if not folder.is_dir():
        raise StudyError(f"no run folder {folder}")
    name = crossing["name"]
    found = [path for path in sorted(folder.iterdir())
             if path.is_dir() and (path.name == name or path.name.startswith(f"{name}_{PARAMETER}_"))]
    if not found:
        raise StudyError(f"{folder} holds no run of {name}")
    return found


def deck_of(run):
    deck = run / tia_ac.DECK_FILE
    if not deck.is_file():
        raise StudyError(f"{run} holds no {tia_ac.DECK_FILE}")
    return deck.read_text(errors="replace"), deck


def finite(found, where):
    for name, value in found.items():
        if not math.isfinite(value):
            raise StudyError(f"{where}: {name} is {value}")
    return found


def read_codes(folder, crossing):
    """The ac figures of every code at one crossing, by code, read by benches/tia_ac.py."""
    codes = {}
    for run in runs_of(folder, crossing):
        text, deck = deck_of(run)
        check_corner(text, crossing, deck)
        code = run_code(text, deck)
        if code in codes:
            raise StudyError(f"{folder} holds two runs of {crossing['name']} at code {code}")
        try:
            codes[code] = finite(tia_ac.figures(run), f"{crossing['name']}, code {code}")
        except (tia_ac.BenchError, spice.SpiceError, OSError) as error:
            raise StudyError(f"{crossing['name']}, code {code}: {error}") from None
    missing = [str(code) for code in CODES if code not in codes]
    if missing:
        raise StudyError(f"{folder} has no run of {crossing['name']} at code {', '.join(missing)}")
    return codes


def read_trim(folder, crossing):
    """Span and steps of the trim bench at one crossing, read by benches/tia_trim.py."""
    found = runs_of(folder, crossing)
    if len(found) != 1:
        raise StudyError(f"{folder} holds {len(found)} runs of {crossing['name']}, not one")
    text, deck = deck_of(found[0])
    check_corner(text, crossing, deck)
    try:
        return finite(tia_trim.figures(found[0]), f"{crossing['name']}, trim bench")
    except (tia_trim.BenchError, spice.SpiceError, OSError) as error:
        raise StudyError(f"{crossing['name']}, trim bench: {error}") from None


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def values_of(result):
    """Every judged value of one crossing as (row, code or None, value), in the order of ROWS."""
    values = []
    for name, bench, figure, codes, *_ in ROWS:
        try:
            if bench == TRIM_BENCH:
                values.append((name, None, result[TRIM_BENCH][figure]))
            else:
                values += [(name, code, result[CODES_BENCH][code][figure]) for code in codes]
        except KeyError:
            raise StudyError(f"no {figure} of the {bench} bench to judge {name}") from None
    return values


def margin(value, bound, end=None):
    """Distance of a value inside its bounds, negative outside; with an end, from that end's bound alone."""
    _, least, most, _ = bound
    if not math.isfinite(value):
        raise StudyError(f"{value} is no figure")
    if end == "least":
        least, most = (least if least is not None else -math.inf), None
    elif end == "greatest":
        least, most = None, (most if most is not None else math.inf)
    return min(([value - least] if least is not None else []) + ([most - value] if most is not None else []))


def misses(result, bounds):
    """Each (row, code, value) of one crossing that misses its row."""
    return [(name, code, value) for name, code, value in values_of(result) if margin(value, bounds[name]) < 0]


def worst(results, bounds):
    """The value of each row at its worst end over every crossing and code, as (value, crossing, code).

    Of two equal values the first in the order given is kept.
    """
    if not results:
        raise StudyError("no crossing to judge")
    ends = {name: end for name, *_, end in ROWS}
    found = {}
    for crossing, result in results.items():
        for name, code, value in values_of(result):
            if name not in found or margin(value, bounds[name], ends[name]) < margin(found[name][0], bounds[name],
                                                                                       ends[name]):
                found[name] = (value, crossing, code)
    return found


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def decimals_of(name):
    return next(decimals for row, _, _, _, decimals, _ in ROWS if row == name)


def shown(value, name):
    return shown_decimals(value, decimals_of(name))


def bound_words(bound):
    _, least, most, unit = bound
    if least is not None and most is not None:
        return f"{least:g} to {most:g} {unit}"
    return f"at least {least:g} {unit}" if least is not None else f"at most {most:g} {unit}"


def place(crossing, code):
    return crossing if code is None else f"{crossing}, code {code}"


def listed(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def missed_words(missed, bounds):
    """The values that miss, a clause per row, each with its codes and limit."""
    clauses = []
    for name, *_ in ROWS:
        found = [(code, value) for row, code, value in missed if row == name]
        if not found:
            continue
        values = listed([shown(value, name) for _, value in found])
        codes = [str(code) for code, _ in found if code is not None]
        where = f" at code{'s' if len(codes) > 1 else ''} {listed(codes)}" if codes else ""
        clauses.append(f"{name} {values} {bounds[name][3]}{where}, against {bound_words(bounds[name])}")
    return "; ".join(clauses)


def document(corners, results, bounds, command):
    lines = [f"Generated by studies/tia_crossings.py with `{command}` at commit {revision.commit(ROOT)}. "
             "Do not edit this file.", "", "# RGC TIA core: crossed corners", ""]

    def paragraph(text):
        lines.extend(textwrap.wrap(text, 100) + [""])

    # conditions
    lines += ["## 1. Conditions", ""]
    paragraph(f"Each crossing runs the codes bench of {CONFIG} at the trim codes "
              f"{', '.join(map(str, CODES))} and its trim bench once, with their own decks and control scripts, on "
              f"the netlist that signoff extracts from the layout of rgc_tia, with `signoff sim --samples 0 "
              f"--corner ...`, one ngspice thread a run and {WORKERS} runs at a time. The study's scratch "
              f"configuration adds the crossings as corners to the limits file, and signoff loads the kit's corner "
              f"libraries that each names. benches/tia_ac.py and benches/tia_trim.py read the figures from each run "
              f"folder, and the study checks the libraries, supply and temperature that each run's deck loads.")
    paragraph("The crossings put the transistors, HBT and MOS together, at one extreme of the kit and the "
              "resistors and capacitors at the same or the other, at the ends of the supply and temperature range "
              "that the locked corners span. The first four cross the locked slow and fast corners with the "
              "other supply end. The table below gives them.")
    rows = [[corner["name"], corner["process"], corner["hbt"], corner["res"], corner["cap"], f"{corner['vdd']:g}",
             f"{corner['temp']:g}"] for corner in corners]
    lines += markdown(["Crossing", "MOS", "HBT", "Resistors", "Capacitors", "Supply, V", "Temperature, C"], rows)
    lines += [""]
    paragraph(f"The table below gives the rows of {LIMITS} that the two benches answer. The codes rows are judged "
              f"at every code, power and vce at code 3, where the codes deck drives both trim pins at VCC as the "
              f"ac deck does, and the trim rows once a crossing.")
    rows = [[name, bench, bounds[name][0], "every code" if codes == CODES else
             ("code 3" if codes else "once"), bound_words(bounds[name])] for name, bench, _, codes, *_ in ROWS]
    lines += markdown(["Row", "Bench", "Figure", "Judged at", "Limit"], rows) + [""]

    # figures by row
    lines += ["## 2. Figures by crossing", ""]
    paragraph("Each table below gives one row's figures at each crossing and code. A figure that misses its row "
              "is marked with an asterisk.")
    number = 0
    for name, bench, figure, codes, *_ in ROWS:
        if codes != CODES:
            continue
        number += 1
        unit = bounds[name][3]
        lines += [f"### 2.{number} {name}", "", f"The table below gives {name} in {unit} at each code.", ""]
        rows = []
        for corner in corners:
            result = results[corner["name"]]
            cells = []
            for code in CODES:
                value = result[CODES_BENCH][code][figure]
                cells.append(shown(value, name) + (" *" if margin(value, bounds[name]) < 0 else ""))
            rows.append([corner["name"]] + cells)
        lines += markdown(["Crossing"] + [f"Code {code}" for code in CODES], rows) + [""]
    number += 1
    rest = [(name, bench, figure) for name, bench, figure, codes, *_ in ROWS if codes != CODES]
    lines += [f"### 2.{number} Code 3 and trim rows", "",
              "The table below gives power and vce at code 3 and the span and steps of the trim bench.", ""]
    rows = []
    for corner in corners:
        result = results[corner["name"]]
        cells = []
        for name, bench, figure in rest:
            value = result[TRIM_BENCH][figure] if bench == TRIM_BENCH else result[CODES_BENCH][3][figure]
            cells.append(shown(value, name) + (" *" if margin(value, bounds[name]) < 0 else ""))
        rows.append([corner["name"]] + cells)
    lines += markdown(["Crossing"] + [f"{name}, {bounds[name][3]}" for name, _, _ in rest], rows) + [""]

    # worst
    lines += ["## 3. Worst over the crossings", ""]
    paragraph("The table below gives the value of each row at its worst end over every crossing and code, where "
              "it occurs, and its margin to the limit at that end. A negative margin is a miss. The status counts "
              "the values of the row that miss at either end.")
    found = worst(results, bounds)
    ends = {name: end for name, *_, end in ROWS}
    judged = [each for result in results.values() for each in values_of(result)]
    missed = [each for result in results.values() for each in misses(result, bounds)]
    rows = []
    for name, *_ in ROWS:
        value, crossing, code = found[name]
        left = margin(value, bounds[name], ends[name])
        count = sum(row == name for row, _, _ in missed)
        total = sum(row == name for row, _, _ in judged)
        rows.append([name, bound_words(bounds[name]), f"{shown(value, name)} {bounds[name][3]}",
                     place(crossing, code), f"{shown(left, name)} {bounds[name][3]}",
                     f"{count} of {total} missed" if count else "met"])
    lines += markdown(["Row", "Limit", "Worst", "Where", "Margin", "Status"], rows) + [""]

    # misses
    lines += ["## 4. Crossings that miss", ""]
    missing = [(corner["name"], misses(results[corner["name"]], bounds)) for corner in corners]
    missing = [(name, missed) for name, missed in missing if missed]
    if not missing:
        paragraph("Every crossing meets every row at every code.")
    else:
        paragraph(f"{len(missing)} of the {len(corners)} crossings miss a row. The table below gives each with "
                  f"every value that misses.")
        lines += markdown(["Crossing", "Values that miss"],
                          [[name, missed_words(missed, bounds)] for name, missed in missing]) + [""]
    return "\n".join(lines).rstrip("\n") + "\n"


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

def study(out, command):
    source = tomllib.loads((ROOT / CONFIG).read_text())
    table = tomllib.loads((ROOT / LIMITS).read_text())
    bounds = limits(table)
    corners = crossings(table)
    benches = {bench.get("name"): bench for bench in source.get("bench", [])}
    for name in (CODES_BENCH, TRIM_BENCH):
        deck = benches.get(name, {}).get("deck")
        if not deck or not (ROOT / deck).is_file():
            raise StudyError(f"no deck of the {name} bench; make netlists writes it")
    layout = ROOT / "build" / "gds" / "rgc_tia.gds"
    if not layout.is_file():
        raise StudyError(f"no {layout.relative_to(ROOT)}; make blocks-gds writes it")

    # one configuration, one signoff run per bench
    (ROOT / FOLDER).mkdir(parents=True, exist_ok=True)
    (ROOT / SCRATCH).write_text(configuration(source, corners))
    names = [corner["name"] for corner in corners]
    started = time.monotonic()
    folders = {}
    for bench in (CODES_BENCH, TRIM_BENCH):
        folders[bench] = simulate(bench, names)
        print(f"{bench:10s} {len(names)} crossings, {time.monotonic() - started:.0f} s", flush=True)

    results = {}
    for corner in corners:
        results[corner["name"]] = {CODES_BENCH: read_codes(folders[CODES_BENCH], corner),
                                   TRIM_BENCH:  read_trim(folders[TRIM_BENCH], corner)}
        missed = misses(results[corner["name"]], bounds)
        print(f"{corner['name']:18s} {'misses ' + missed_words(missed, bounds) if missed else 'meets every row'}",
              flush=True)

    out.write_text(document(corners, results, bounds, command))
    print(f"table      {out}, {time.monotonic() - started:.0f} s of simulation")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="tia_crossings")
    parser.add_argument("--out", type=Path, default=Path("doc/tia_crossings.md"), help="Markdown file to write")
    arguments = parser.parse_args(argv)
    try:
        study(arguments.out, " ".join([COMMAND, *argv]))
    except (StudyError, FormatError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"tia_crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
