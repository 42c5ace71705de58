# ============================================================================
# rarray.py -- DC resistance ratio of matched rppd arrays
# ============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from indgrid import spice  # noqa: E402
from indgrid.testcells import RARRAYS  # noqa: E402

# Every resistor carries the same current, so that its segments see the same
# field and the model's field dependence drops out of the ratio.
FORCED = 10e-6


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Cells and drawn ratios
# ----------------------------------------------------------------------------

def drawn_ratio(argument):
    """A cell and its drawn ratio, from 'NAME=1:2' or from the test-cell table."""
    name, _, text = argument.partition("=")
    if not text:
        if name not in RARRAYS:
            raise BenchError(f"{name} is not an rppd test cell and has no ratio given as {name}=1:2")
        return name, tuple(RARRAYS[name]["ratio"])
    parts = text.split(":")
    if len(parts) < 2 or not all(re.fullmatch(r"[1-9]\d*", part) for part in parts):
        raise BenchError(f"ratio {text!r} of {name} is not two or more positive whole numbers joined by ':'")
    return name, tuple(int(part) for part in parts)


def check_ports(cell, ports, ratio):
    wanted = [f"r{number}{end}" for number in range(1, len(ratio) + 1) for end in "ab"] + ["vss"]
    if sorted(ports) != sorted(wanted):
        raise BenchError(f"{cell} has ports {' '.join(ports) or 'none'}, not {' '.join(wanted)} "
                         f"for a ratio of {len(ratio)} resistors")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def node(index, port):
    return "0" if port == "vss" else f"c{index}_{port}"


def deck(header, netlist, cells):
    """Each cell once, every resistor fed the same current from end A with end B grounded."""
    lines = ["* rarray resistance", f'.include "{header}"', f'.include "{netlist}"']
    probes = []
    for index, (cell, ports, ratio) in enumerate(cells):
        lines.append(f"xc{index} {' '.join(node(index, port) for port in ports)} {cell}")
        for number in range(1, len(ratio) + 1):
            lines.append(f"vb{index}_{number} c{index}_r{number}b 0 dc 0")
            lines.append(f"ia{index}_{number} 0 c{index}_r{number}a dc {FORCED:g}")
            probes.append(f"v(c{index}_r{number}a)")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print {probe}" for probe in probes]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), probes


def voltages(output, probes):
    """The printed drop of each probe, or an error naming the first missing, garbled or not positive."""
    found = {}
    for probe in probes:
        volts = spice.printed(output, probe)
        if volts <= 0:
            raise BenchError(f"ngspice printed {probe} = {volts:g}, not a positive drop")
        found[probe] = volts
    return found


# ----------------------------------------------------------------------------
# Ratio error
# ----------------------------------------------------------------------------

def ratio_error(resistances, ratio):
    """Greatest magnitude of the error of R_i / R_1 against ratio_i / ratio_1, in percent, with its resistor."""
    errors = []
    for number in range(2, len(ratio) + 1):
        measured = resistances[number - 1] / resistances[0]
        drawn = ratio[number - 1] / ratio[0]
        errors.append((abs(measured / drawn - 1) * 100, number))
    return max(errors)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="rarray")
    parser.add_argument("cells", nargs="+", help="rppd array cells, each NAME or NAME=1:2")
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", type=Path, default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)

    try:
        if not arguments.netlist or not arguments.netlist.is_file():
            raise BenchError(f"no netlist at {arguments.netlist}")
        if not arguments.header or not arguments.header.is_file():
            raise BenchError(f"no model header at {arguments.header}")
        found = {name: ports for name, (ports, _) in
                 spice.subcircuits(arguments.netlist.read_text(errors="replace")).items()}
        cells = []
        for argument in arguments.cells:
            name, ratio = drawn_ratio(argument)
            if name.lower() not in found:
                raise BenchError(f"the netlist has no subcircuit {name}")
            ports = found[name.lower()]
            check_ports(name, ports, ratio)
            cells.append((name, ports, ratio))

        # One operating point for every cell
        text, probes = deck(arguments.header.resolve(), arguments.netlist.resolve(), cells)
        drops = voltages(spice.run(text, arguments.folder, "rarray"), probes)

        worst = (-1.0, None)
        for index, (name, _, ratio) in enumerate(cells):
            resistances = [drops[f"v(c{index}_r{number}a)"] / FORCED for number in range(1, len(ratio) + 1)]
            for number, ohms in enumerate(resistances, 1):
                print(f"* {name} R{number} {ohms:.6g} ohm")
            percent, number = ratio_error(resistances, ratio)
            print(f"* {name} R{number}/R1 {percent:.4f} % from {':'.join(map(str, ratio))}")
            if percent > worst[0]:
                worst = (percent, name)
        print(f"ratio_err_pct = {worst[0]:.6g}")
    except (BenchError, spice.SpiceError, OSError) as error:
        print(f"rarray: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
