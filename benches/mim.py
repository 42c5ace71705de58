# ============================================================================
# mim.py -- MIM bank value and section ratio at 1 GHz
# ============================================================================

import argparse
import json
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from indgrid import spice  # noqa: E402
from indgrid.testcells import MIMS  # noqa: E402

FREQUENCY = 1e9
VOLTS     = 1.0
BOTTOM    = "bot"


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Bank table
# ----------------------------------------------------------------------------

def length(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def read_table(path):
    """Banks from a JSON object of name -> {w, l, sections}; a missing or garbled file fails."""
    try:
        found = json.loads(path.read_text())
    except FileNotFoundError:
        raise BenchError(f"no bank table at {path}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BenchError(f"bank table {path} is not JSON: {error}") from None
    if not isinstance(found, dict) or not found:
        raise BenchError(f"bank table {path} is not an object of banks")
    table = {}
    for name, entry in found.items():
        if not isinstance(entry, dict) or sorted(entry) != ["l", "sections", "w"]:
            raise BenchError(f"bank {name} of {path} is not an object of w, l and sections")
        sections = entry["sections"]
        if not length(entry["w"]) or not length(entry["l"]):
            raise BenchError(f"bank {name} of {path} has w {entry['w']!r} and l {entry['l']!r}, not lengths in um")
        if (not isinstance(sections, list) or not sections
                or not all(isinstance(count, int) and not isinstance(count, bool) and count > 0 for count in sections)):
            raise BenchError(f"bank {name} of {path} has sections {sections!r}, not a list of unit counts")
        table[name] = dict(w=entry["w"], l=entry["l"], sections=tuple(sections))
    return table


# ----------------------------------------------------------------------------
# Netlist ports
# ----------------------------------------------------------------------------

def check_capacitors(cell, body):
    """ngspice reads a garbled capacitor value as some other number, so refuse it here."""
    for number, words in body:
        if not words[0].startswith("c"):
            continue
        shown = words[3] if len(words) > 3 else "nothing"
        try:
            spice.number(shown)
        except spice.SpiceError:
            raise BenchError(f"line {number}: capacitor {words[0]} of {cell} has value {shown!r}, not a number") from None


def section_nodes(cell, given, sections):
    """Check a bank's ports against its sections: T1 ... Tn and BOT, in any order."""
    wanted = sorted([f"t{index + 1}" for index in range(sections)] + [BOTTOM])
    if sorted(given) != wanted:
        raise BenchError(f"{cell} has ports {' '.join(given) or 'none'}, not {' '.join(wanted)}")
    return given


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def unit_name(w, l):
    return f"unit_{w:g}x{l:g}".replace(".", "p")


def deck(header, netlist, banks, units):
    """One copy of each bank a section, that section driven and the others and BOT at ground."""
    lines = ["* mim bank capacitance", f'.include "{header}"', f'.include "{netlist}"', ""]
    measures = []
    for cell, (given, counts) in banks.items():
        for index in range(len(counts)):
            name = f"{cell}_t{index + 1}"
            nodes = [f"n_{name}" if port == f"t{index + 1}" else "0" for port in given]
            lines += [f"x{name} {' '.join(nodes)} {cell}", f"v{name} n_{name} 0 dc 0 ac {VOLTS:g}"]
            measures.append(name)
    for w, l in units:
        name = unit_name(w, l)
        lines += [f"x{name} n_{name} 0 cap_cmim w={w:g}u l={l:g}u", f"v{name} n_{name} 0 dc 0 ac {VOLTS:g}"]
        measures.append(name)
    lines += ["", ".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for name in measures:
        lines.append(f"let c_{name} = -imag(i(v{name})) / (2 * pi * {FREQUENCY:g} * {VOLTS:g})")
        lines.append(f"print c_{name}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), measures


def read_capacitance(text, names):
    """The capacitance ngspice printed for each name, in farads; any name missing, garbled or not positive fails."""
    found = {}
    for name in names:
        farads = spice.printed(text, f"c_{name}")
        if farads <= 0:
            raise BenchError(f"ngspice printed {farads:g} F for {name}, not a positive capacitance")
        found[name] = farads
    return found


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def value_errors(counts, sections, unit):
    """Percent error of each section against its unit count times the lone unit."""
    return [abs(farads / (count * unit) - 1) * 100 for count, farads in zip(counts, sections)]


def ratio_errors(counts, sections):
    """Percent error of each later section's ratio to the first, against the count ratio."""
    first_count, first = counts[0], sections[0]
    return [abs((farads / first) / (count / first_count) - 1) * 100
            for count, farads in zip(counts[1:], sections[1:])]


def figures(table, cells, values):
    """Greatest value error over every section and greatest ratio error over every bank of two or more."""
    value_worst, ratio_worst = None, None
    for cell in cells:
        entry = table[cell]
        counts = tuple(entry["sections"])
        unit = values[unit_name(entry["w"], entry["l"])]
        sections = [values[f"{cell.lower()}_t{index + 1}"] for index in range(len(counts))]
        for index, (count, farads, error) in enumerate(zip(counts, sections, value_errors(counts, sections, unit))):
            print(f"* {cell} T{index + 1} {count} units {farads * 1e15:.4f} fF, {error:.4f} % from the unit")
            value_worst = error if value_worst is None else max(value_worst, error)
        for index, error in enumerate(ratio_errors(counts, sections), 2):
            print(f"* {cell} T{index}/T1 {error:.4f} % from {counts[index - 1]}/{counts[0]}")
            ratio_worst = error if ratio_worst is None else max(ratio_worst, error)
    if ratio_worst is None:
        raise BenchError(f"no cell of {' '.join(cells)} has two sections, so no ratio was measured")
    return value_worst, ratio_worst


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None, table=None):
    table = MIMS if table is None else table
    parser = argparse.ArgumentParser(prog="mim")
    parser.add_argument("cells", nargs="+", help="bank cells whose sections are measured")
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", type=Path, default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--table", type=Path, help="bank table as JSON, name -> {w, l, sections}")
    arguments = parser.parse_args(argv)

    try:
        if arguments.table is not None:
            table = read_table(arguments.table)
        unknown = [cell for cell in arguments.cells if cell not in table]
        if unknown:
            raise BenchError(f"no bank definition for {' '.join(unknown)}")
        if not arguments.netlist or not arguments.netlist.is_file():
            raise BenchError(f"no netlist at {arguments.netlist}")
        if not arguments.header or not arguments.header.is_file():
            raise BenchError(f"no model header at {arguments.header}")
        found = spice.subcircuits(arguments.netlist.read_text(errors="replace"))
        missing = [cell for cell in arguments.cells if cell.lower() not in found]
        if missing:
            raise BenchError(f"the netlist has no subcircuit {' '.join(missing)}")

        # Banks and their units
        banks, units = {}, []
        for cell in arguments.cells:
            counts = tuple(table[cell]["sections"])
            given, body = found[cell.lower()]
            check_capacitors(cell, body)
            banks[cell.lower()] = (section_nodes(cell, given, len(counts)), counts)
            unit = (table[cell]["w"], table[cell]["l"])
            if unit not in units:
                units.append(unit)

        text, names = deck(arguments.header.resolve(), arguments.netlist.resolve(), banks, units)
        values = read_capacitance(spice.run(text, arguments.folder, "mim"), names)
        for w, l in units:
            print(f"* unit {w:g} x {l:g} um {values[unit_name(w, l)] * 1e15:.4f} fF")
        value_worst, ratio_worst = figures(table, arguments.cells, values)
    except (BenchError, spice.SpiceError, OSError) as error:
        print(f"mim: {error}", file=sys.stderr)
        return 1

    print(f"cap_err_pct = {value_worst:.6g}")
    print(f"ratio_err_pct = {ratio_worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
