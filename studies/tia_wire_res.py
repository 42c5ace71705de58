# ============================================================================
# tia_wire_res.py -- TIA rows with the npn13G2 wire resistance
# ============================================================================

import argparse
import math
import os
import re
import shutil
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

import tia_ac                               # noqa: E402
import tia_trim                             # noqa: E402
from indgrid import extract, revision, spice, wire_res  # noqa: E402
from formats import FormatError, markdown, shown, toml_table, toml_value  # noqa: E402

FOLDER    = Path("build/tia_wire_res")
GDS       = Path("build/gds/rgc_tia.gds")
EXTRACTED = Path("build/signoff/tia/netlists/rgc_tia.spice")
CONFIG    = Path("signoff/tia.toml")
LIMITS    = Path("signoff/tia.limits.toml")
CELL      = "rgc_tia"
COMMAND   = "python3 studies/tia_wire_res.py"
WORKERS   = 8
SHOWN     = 15

# Wire corner of each corner's cornerRES section, as in benches/pair.py
CORNERS = (("tt",        "nominal"),
           ("slow_hot",  "high"),
           ("slow_cold", "high"),
           ("fast_cold", "low"),
           ("fast_hot",  "low"))
VARIANTS = ("nominal", "high", "low")

# The sign-off netlist as extracted, and the same with the wire resistance
CASES = (("signoff", "sign-off netlist"),
         ("wires",   "with wire resistance"))

BENCHES   = ("ac", "codes", "trim")
PARAMETER = "trim"
CODES     = (0, 1, 2, 3)

# Row, bench, figure, decimals
ROWS = (("zt",            "ac",    "zt_dbohm",    2),
        ("bw",            "ac",    "bw_ghz",      2),
        ("noise",         "ac",    "in_avg_pa",   2),
        ("peaking",       "ac",    "peaking_db",  3),
        ("gd",            "ac",    "gd_var_ps",   2),
        ("power",         "ac",    "power_mw",    2),
        ("vce",           "ac",    "vce_max_v",   3),
        ("zt_codes",      "codes", "zt_dbohm",    2),
        ("bw_codes",      "codes", "bw_ghz",      2),
        ("noise_codes",   "codes", "in_avg_pa",   2),
        ("peaking_codes", "codes", "peaking_db",  3),
        ("gd_codes",      "codes", "gd_var_ps",   2),
        ("trim_span",     "trim",  "span_db",     3),
        ("trim_step_min", "trim",  "step_min_db", 3),
        ("trim_step_max", "trim",  "step_max_db", 3))


class StudyError(RuntimeError):
    pass


def config_path(case, variant):
    return FOLDER / f"tia_wire_res_{case}_{variant}.toml"


def netlist_folder(case, variant):
    return FOLDER / case / variant


def run_folder(case, corner, bench):
    return FOLDER / "runs" / f"{case}_{corner}_{bench}"


# ----------------------------------------------------------------------------
# Netlists and configurations
# ----------------------------------------------------------------------------

def netlists(text):
    """Each case's netlist at each rule variant, and the nets measured at each variant."""
    measured, found = {}, {}
    pins = wire_res.netlist_pins(text, CELL)
    for variant in VARIANTS:
        nets = wire_res.measure(ROOT / GDS, pins, CELL, variant)
        measured[variant] = nets
        found[("signoff", variant)] = text
        found[("wires", variant)] = wire_res.rewrite(text, nets, CELL)
    return found, measured


def configuration(source, case, variant):
    """A scratch configuration of one netlist: the product's limits and the three benches, one ngspice thread."""
    benches = {bench.get("name"): bench for bench in source.get("bench", [])}
    missing = [name for name in BENCHES if name not in benches]
    if missing or "include" not in source or "library" not in source:
        raise StudyError(f"{CONFIG} has no bench {', '.join(missing) or ''} or no include or library")
    library = dict(source["library"], schematic=f"{netlist_folder(case, variant)}/{{cell}}.spice")
    path = config_path(case, variant)
    lines = ["# " + "=" * 76, f"# {path.name} -- scratch configuration of studies/tia_wire_res.py", "# " + "=" * 76, ""]
    try:
        lines += [f"include = {toml_value(source['include'])}", ""]
        lines += toml_table("[library]", library)
        for name in BENCHES:
            lines += toml_table("[[bench]]", benches[name])
        lines += toml_table("[spice]", {"init": ["set num_threads=1"]})
    except FormatError as error:
        raise StudyError(str(error)) from None
    return "\n".join(lines)


def limits(table):
    """Min and max of each row of the study, from the limits file."""
    rows = {row.get("name"): row for row in table.get("spec", [])}
    found = {}
    for name, bench, figure, _ in ROWS:
        row = rows.get(name)
        if row is None:
            raise StudyError(f"{LIMITS} has no row {name}")
        if row.get("figure") != f"{bench}.{figure}":
            raise StudyError(f"{LIMITS} gives {name} the figure {row.get('figure')}, not {bench}.{figure}")
        if row.get("min") is None and row.get("max") is None:
            raise StudyError(f"{LIMITS} gives {name} no bound")
        if bench == "codes" and sorted(row.get("at", {}).get(PARAMETER, [])) != list(CODES):
            raise StudyError(f"{LIMITS} holds {name} at {PARAMETER} {row.get('at')}, not at every code")
        found[name] = (row.get("min"), row.get("max"), row.get("unit", ""))
    return found


# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------

def simulate(case, variant, corner, bench):
    """One bench of one case at one corner with signoff sim --schematic, one ngspice run at a time."""
    out = run_folder(case, corner, bench)
    command = ["signoff", "sim", str(config_path(case, variant)), bench, "--schematic", "--samples", "0",
               "--corner", corner, "-j", "1", "--out", str(out)]
    log = ROOT / FOLDER / f"{case}_{corner}_{bench}.log"
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise StudyError("signoff is not installed") from None
    log.write_text(done.stdout + done.stderr)

    # signoff sim exits with 1 on a missed row as on a failed run; the run folders tell which
    if done.returncode not in (0, 1):
        raise StudyError(f"'{' '.join(command)}' failed; see {FOLDER / log.name}")
    return ROOT / out / "spec" / bench


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def same_core(run, netlist, where):
    """The run's cells hold the study's core statement for statement."""
    cells = run / tia_ac.CELLS_FILE
    if not cells.is_file():
        raise StudyError(f"{where} has no {tia_ac.CELLS_FILE}")
    try:
        ran = spice.subcircuits(cells.read_text(errors="replace"))
        wanted = spice.subcircuits(netlist)
    except spice.SpiceError as error:
        raise StudyError(f"{where}: {error}") from None
    if CELL not in ran:
        raise StudyError(f"{where} holds no {CELL}")
    if sorted(words for _, words in ran[CELL][1]) != sorted(words for _, words in wanted[CELL][1]):
        raise StudyError(f"{where} did not run the study's {CELL}")


def finite(found, where):
    for name, value in found.items():
        if not math.isfinite(value):
            raise StudyError(f"{where}: {name} is {value}")
    return found


def code_runs(folder, corner):
    """The run folder of each code at one corner, named by signoff as the corner and the swept value."""
    pattern = re.compile(rf"{re.escape(corner)}_{PARAMETER}_(\d+)(\.0+)?")
    found = {}
    for path in sorted(Path(folder).iterdir()) if Path(folder).is_dir() else []:
        match = pattern.fullmatch(path.name)
        if match and path.is_dir():
            found.setdefault(int(match[1]), []).append(path)
    for code in CODES:
        if len(found.get(code, [])) != 1:
            raise StudyError(f"{corner} at code {code} has {len(found.get(code, []))} run folders in {folder}, not one")
    strays = sorted(set(found) - set(CODES))
    if strays:
        raise StudyError(f"{corner} has runs at {PARAMETER} {strays}, which is no code")
    return {code: found[code][0] for code in CODES}


def read_bench(folder, bench, corner, netlist):
    """Figures of one bench at one corner: {code or None: figures}."""
    where = f"{bench} at {corner}"
    try:
        if bench == "codes":
            found = {}
            for code, run in code_runs(folder, corner).items():
                same_core(run, netlist, f"{where}, code {code}")
                found[code] = finite(tia_ac.figures(run), f"{where}, code {code}")
            return found
        run = Path(folder) / corner
        if not run.is_dir():
            raise StudyError(f"{where} has no run folder {run}")
        same_core(run, netlist, where)
        reader = tia_ac.figures if bench == "ac" else tia_trim.figures
        return {None: finite(reader(run), where)}
    except (tia_ac.BenchError, tia_trim.BenchError, spice.SpiceError, OSError) as error:
        raise StudyError(f"{where}: {error}") from None


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def values_of(results, name):
    """Every value of one row of one case, by (corner, code)."""
    bench, figure = next((bench, figure) for row, bench, figure, _ in ROWS if row == name)
    return {(corner, code): found[figure]
            for corner, _ in CORNERS for code, found in results[(corner, bench)].items()}


def worst(values, bounds):
    """The worst (key, value) against the row's binding end, the first of equals, and whether every value holds."""
    least, most, _ = bounds
    if not values:
        raise StudyError("no value to judge")
    pick = max if most is not None else min
    found = pick(values.values())
    key = next(key for key, value in values.items() if value == found)
    holds = all((least is None or value >= least) and (most is None or value <= most) for value in values.values())
    return key, found, holds


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def place(key):
    corner, code = key
    return corner if code is None else f"{corner}, code {code}"


def bound_words(bounds):
    least, most, unit = bounds
    if least is not None and most is not None:
        return f"{least:g} to {most:g} {unit}"
    return f"{least:g} {unit} or more" if least is not None else f"{most:g} {unit} or less"


def largest(measured, names):
    """Every port's drive resistance at the nominal rules with its high and low values, greatest first."""
    found = []
    for index, wires in enumerate(measured["nominal"]):
        for position, port in enumerate(wires.ports):
            values = {}
            for variant in VARIANTS:
                other = measured[variant][index]
                if other.net != wires.net or other.ports[position] != port:
                    raise StudyError(f"the {variant} rules measured net {other.net} apart from the nominal ones")
                values[variant] = (other.drive[position], other.parallel[position])
            found.append((wires, port, names[(wires.net, position)], values))
    return sorted(found, key=lambda entry: -entry[3]["nominal"][0])


def document(results, measured, names, bounds, extracted, command, seconds):
    lines = [f"Generated by studies/tia_wire_res.py with `{command}` at commit {revision.commit(ROOT)}. "
             "Do not edit this file.", "", "# RGC TIA core: rows with the npn13G2 wire resistance", ""]

    def paragraph(text):
        lines.extend(textwrap.wrap(text, 100) + [""])

    # conditions
    lines += ["## 1. Conditions", ""]
    paragraph(f"Magic extracts no wire resistance in a net that ends on an npn13G2. The study measures it with "
              f"indgrid.wire_res on {GDS} and runs the ac, codes and trim benches of {CONFIG} on two netlists of "
              f"{CELL}, each at the five corners with `signoff sim --schematic --samples 0 --corner C -j 1`, one "
              f"ngspice thread a run. The codes bench runs at trim codes 0 to 3. benches/tia_ac.py and "
              f"benches/tia_trim.py read the figures from each run folder.")
    paragraph(f"The sign-off netlist is {extracted} as `signoff run {CONFIG} --only pex` leaves it, with the "
              f"wiring capacitance and no wiring resistance. The netlist with wire resistance is a copy of it in "
              f"{FOLDER}/wires/, in which each npn13G2 terminal stands on a node of its own, joined to its net by "
              f"resistors.")
    paragraph("For each net that reaches an npn13G2 terminal, the net's other connections form its node: the pin "
              "of a port of the core, and the contacts of its other devices, MOS source, drain and gate "
              "contacts, rppd heads and cmim plates. Body ties and dummies, whose every terminal lies on the "
              "net, are left out, since they carry no current. A net with no other connection takes its label as "
              "the node, which carries no current. The metal and vias of the net are reduced to resistors "
              "between the node and the terminals, so that the network between them is that of the layout. The "
              "units that Magic merges into one device line are joined into one terminal, as the line sees them.")
    paragraph(f"The sheet and via resistances come from the kit's Magic extraction rules, nominal at tt, high at "
              f"the slow corners and low at the fast corners, after the cornerRES section of each corner. The "
              f"study took {seconds:.0f} s of simulation.")

    # rows
    lines += ["## 2. Rows", ""]
    paragraph("The table below gives the worst value of each row over the five corners, and over the four codes "
              "for the codes rows, on both netlists. A row marked missed fails at one corner or code at least.")
    rows = []
    for name, _, _, decimals in ROWS:
        cells = [name, bound_words(bounds[name])]
        for case, _ in CASES:
            key, value, holds = worst(values_of(results[case], name), bounds[name])
            cells.append(f"{shown(value, decimals)} ({place(key)}){'' if holds else ', missed'}")
        before = worst(values_of(results["signoff"], name), bounds[name])[1]
        after = worst(values_of(results["wires"], name), bounds[name])[1]
        cells.append(shown(after - before, decimals))
        rows.append(cells)
    lines += markdown(["Row", "Limit", "Sign-off netlist", "With wire resistance", "Change"], rows) + [""]
    broken = [name for name, *_ in ROWS
              if worst(values_of(results["signoff"], name), bounds[name])[2]
              and not worst(values_of(results["wires"], name), bounds[name])[2]]
    paragraph("The wire resistance breaks no row." if not broken else
              f"The wire resistance breaks {', '.join(broken)}.")

    # corners
    lines += ["## 3. Figures by corner", ""]
    paragraph("The table below gives the ac bench's figures at each corner on both netlists, the sign-off "
              "netlist first.")
    heads = ["Corner"] + [name for name, bench, _, _ in ROWS if bench == "ac"]
    rows = []
    for corner, _ in CORNERS:
        cells = [corner]
        for name, bench, figure, decimals in ROWS:
            if bench == "ac":
                pair = [results[case][(corner, "ac")][None][figure] for case, _ in CASES]
                cells.append(f"{shown(pair[0], decimals)}, {shown(pair[1], decimals)}")
        rows.append(cells)
    lines += markdown(heads, rows) + [""]

    # resistance
    lines += ["## 4. Added resistance", ""]
    ranked = largest(measured, names)
    paragraph(f"The table below gives the {min(SHOWN, len(ranked))} greatest of the {len(ranked)} terminal "
              "resistances, each from the terminal to the node and every other terminal of its net joined, at "
              "the nominal, high and low rules. For a device of merged units the last column gives the "
              "units' own resistances in parallel, each unit taken with the device's other units open. That "
              "figure leaves out the wire that the units share, so the study uses the joined one.")
    rows = []
    for wires, port, instance, values in ranked[:SHOWN]:
        parallel = values["nominal"][1]
        rows.append([wires.net, f"{port.signal} of {instance}", str(port.device.nx), str(len(port.device.units)),
                     *(f"{values[variant][0]:.1f}" for variant in VARIANTS),
                     "" if parallel is None else f"{parallel:.1f}"])
    lines += markdown(["Net", "Terminal", "Nx", "Units", "Nominal, Ohm", "High, Ohm", "Low, Ohm",
                       "Units in parallel, Ohm"], rows) + [""]
    paragraph("The table below gives the node of each measured net, at the nominal rules.")
    rows = [[wires.net, wires.source, str(len(wires.ports))] for wires in measured["nominal"]]
    lines += markdown(["Net", "Node", "Terminals"], rows) + [""]
    return "\n".join(lines).rstrip("\n") + "\n"


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

def study(out, extracted, command):
    if not (ROOT / extracted).is_file():
        raise StudyError(f"no {extracted}; signoff run {CONFIG} --only pex writes it")
    text = (ROOT / extracted).read_text()
    try:
        source = tomllib.loads((ROOT / CONFIG).read_text())
        bounds = limits(tomllib.loads((ROOT / LIMITS).read_text()))
    except tomllib.TOMLDecodeError as error:
        raise StudyError(str(error)) from None

    # netlists and configurations
    for case, _ in CASES + (("runs", ""),):
        shutil.rmtree(ROOT / FOLDER / case, ignore_errors=True)
    for stale in list((ROOT / FOLDER).glob("*.log")) + list((ROOT / FOLDER).glob("*.toml")):
        stale.unlink()
    (ROOT / FOLDER).mkdir(parents=True, exist_ok=True)
    found, measured = netlists(text)
    for (case, variant), netlist in found.items():
        (ROOT / netlist_folder(case, variant)).mkdir(parents=True, exist_ok=True)
        (ROOT / netlist_folder(case, variant) / f"{CELL}.spice").write_text(netlist)
        (ROOT / config_path(case, variant)).write_text(configuration(source, case, variant))
    (ROOT / FOLDER / f"{CELL}.spice").write_text(found[("wires", "nominal")])
    names = wire_res.instances(text, measured["nominal"], CELL)

    # one run folder per job
    jobs = [(case, variant, corner, bench) for case, _ in CASES for corner, variant in CORNERS for bench in BENCHES]
    started = time.monotonic()

    def job(case, variant, corner, bench):
        figures = read_bench(simulate(case, variant, corner, bench), bench, corner, found[(case, variant)])
        print(f"{case:8s} {corner:10s} {bench:6s} done", flush=True)
        return figures

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {key: pool.submit(job, *key) for key in jobs}
        done = {key: future.result() for key, future in futures.items()}
    seconds = time.monotonic() - started
    results = {case: {(corner, bench): done[(case, variant, corner, bench)]
                      for corner, variant in CORNERS for bench in BENCHES} for case, _ in CASES}

    out.write_text(document(results, measured, names, bounds, extracted, command, seconds))
    print(f"table    {out}, {seconds:.0f} s of simulation")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="tia_wire_res")
    parser.add_argument("--out", type=Path, default=Path("doc/tia_wire_res.md"), help="Markdown file to write")
    parser.add_argument("--netlist", type=Path, default=EXTRACTED, help="netlist that signoff extracted")
    arguments = parser.parse_args(argv)
    try:
        study(arguments.out, arguments.netlist, " ".join([COMMAND, *argv]))
    except (StudyError, extract.ExtractError, OSError) as error:
        print(f"tia_wire_res: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
