# ============================================================================
# pair.py -- pair capacitance, resistance balance and Vbe offset
# ============================================================================

import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from indgrid import extract, spice  # noqa: E402

SIGNALS = ("C", "B", "E")
HALVES  = ("A", "B")
BIAS_A  = 100e-6

# Wire corners of the kit's cornerRES.lib sections, as rule variants of the
# Magic extraction file. Mismatch and statistical sections keep the wire
# corner of their base section, since they vary the resistor devices only.
RES_CORNERS = {"typ": "nominal", "wcs": "high", "bcs": "low"}


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Netlist capacitance
# ----------------------------------------------------------------------------

def net_capacitance(body):
    """Total capacitance from each net to every other net, in farads."""
    total = defaultdict(float)
    for number, words in body:
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise BenchError(f"line {number}: capacitor {words[0]} has no value")
        farads = spice.number(words[3])
        if farads < 0:
            raise BenchError(f"line {number}: capacitor {words[0]} is negative")
        if words[1] == words[2]:
            raise BenchError(f"line {number}: capacitor {words[0]} has both ends on {words[1]}")
        total[words[1]] += farads
        total[words[2]] += farads
    return total


def imbalance(total):
    """Greatest relative difference between matched nets, in percent of their mean, with its signal."""
    worst = (-1.0, None)
    for signal in SIGNALS:
        a, b = total.get(f"{signal.lower()}_a", 0.0), total.get(f"{signal.lower()}_b", 0.0)
        if a <= 0 or b <= 0:
            raise BenchError(f"net {signal}_A or {signal}_B has no extracted capacitance")
        percent = 200 * abs(a - b) / (a + b)
        if percent > worst[0]:
            worst = (percent, signal)
    return worst


def pair_cells(text, names):
    cells = spice.subcircuits(text)
    missing = [name for name in names if name.lower() not in cells]
    if missing:
        raise BenchError(f"the netlist has no subcircuit {', '.join(missing)}")
    return {name: cells[name.lower()] for name in names}


# ----------------------------------------------------------------------------
# Vbe offset
# ----------------------------------------------------------------------------

def offset_deck(header, netlist, cell, ports):
    """Each half diode-connected and fed the same current; the base difference is the offset."""
    wanted = [f"{signal}_{half}".lower() for half in HALVES for signal in SIGNALS] + ["vss"]
    if sorted(ports) != sorted(wanted):
        raise BenchError(f"{cell} has ports {' '.join(ports)}, not {' '.join(wanted)}")
    nodes = {}
    for half in ("a", "b"):
        nodes[f"b_{half}"] = nodes[f"c_{half}"] = f"d_{half}"
        nodes[f"e_{half}"] = "0"
    nodes["vss"] = "0"
    return "\n".join([
        f"* {cell} offset",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"xdut {' '.join(nodes[port] for port in ports)} {cell}",
        f"ia 0 d_a dc {BIAS_A}",
        f"ib 0 d_b dc {BIAS_A}",
        ".control",
        "set num_threads=1",
        "op",
        "let offset_uv = (v(d_a) - v(d_b)) * 1e6",
        "print offset_uv",
        ".endc",
        ".end",
        "",
    ])


def run_offset(deck, folder):
    return spice.printed(spice.run(deck, folder, "pair_offset"), "offset_uv")


# ----------------------------------------------------------------------------
# Wire resistance
# ----------------------------------------------------------------------------

def res_variant(header):
    """The rule variant named by the header's cornerRES.lib selection."""
    selected = set()
    for line in header.split("\n"):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".lib":
            continue
        if Path(words[1].strip("'\"")).name.lower() != "cornerres.lib":
            continue
        if len(words) != 3:
            raise BenchError(f"the model header line {line.strip()!r} selects no single cornerRES.lib section")
        selected.add(words[2].lower())
    if not selected:
        raise BenchError("the model header selects no cornerRES.lib section")
    if len(selected) > 1:
        raise BenchError(f"the model header selects cornerRES.lib sections {', '.join(sorted(selected))}")
    section = selected.pop()
    match = re.fullmatch(r"res_(typ|wcs|bcs)(_mismatch|_stat)?", section)
    if not match:
        raise BenchError(f"cornerRES.lib section {section} is not res_typ, res_wcs or res_bcs")
    return RES_CORNERS[match[1]]


def res_imbalance(path, cell, variant):
    """Greatest relative difference of pin-to-units resistance between the halves, with its signal and values."""
    extraction = extract.Extraction(path, cell, variant)
    worst = (-1.0, None, None)
    for signal in SIGNALS:
        halves = []
        for half in HALVES:
            net = extraction.net(f"{signal}_{half}")
            foreign = sorted({terminal.signal for terminal in net.terminals} - {signal})
            if foreign:
                raise BenchError(f"{cell} net {net.net} reaches {' and '.join(foreign)} terminals")
            halves.append(net)
        counts = [len(net.terminals) for net in halves]
        if counts[0] != counts[1]:
            raise BenchError(f"{cell} nets {signal}_A and {signal}_B reach {counts[0]} and {counts[1]} units")
        a, b = halves[0].joined, halves[1].joined
        if a + b <= 0:
            raise BenchError(f"{cell} nets {signal}_A and {signal}_B have no wire resistance")
        percent = 200 * abs(a - b) / (a + b)
        if percent > worst[0]:
            worst = (percent, signal, (a, b))
    return worst


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="pair")
    parser.add_argument("cells", nargs="+", help="pair cells whose matched nets are compared")
    parser.add_argument("--offset", required=True, help="pair cell whose Vbe offset is simulated")
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", type=Path, default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder of the pair cells' GDS")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.netlist or not arguments.netlist.is_file():
            raise BenchError(f"no netlist at {arguments.netlist}")
        cells = pair_cells(arguments.netlist.read_text(), [*arguments.cells, arguments.offset])

        # Capacitance balance
        worst = (-1.0, None, None)
        for name in arguments.cells:
            percent, signal = imbalance(net_capacitance(cells[name][1]))
            print(f"* {name} {signal}_A/{signal}_B {percent:.4f} %")
            if percent > worst[0]:
                worst = (percent, name, signal)
        print(f"cap_imbalance_pct = {worst[0]:.6g}")

        # Vbe offset
        if not arguments.header or not arguments.header.is_file():
            raise BenchError(f"no model header at {arguments.header}")
        deck = offset_deck(arguments.header.resolve(), arguments.netlist.resolve(), arguments.offset, cells[arguments.offset][0])
        print(f"dvbe_uv = {run_offset(deck, arguments.folder):.6g}")

        # Resistance balance
        variant = res_variant(arguments.header.read_text(errors="replace"))
        worst = (-1.0, None, None)
        for name in arguments.cells:
            percent, signal, (a, b) = res_imbalance(arguments.gds / f"{name}.gds", name, variant)
            print(f"* {name} {signal}_A/{signal}_B {percent:.4f} % of {a:.4f} and {b:.4f} ohm, {variant} rules")
            if percent > worst[0]:
                worst = (percent, name, signal)
        print(f"res_imbalance_pct = {worst[0]:.6g}")
    except (BenchError, spice.SpiceError, extract.ExtractError, OSError) as error:
        print(f"pair: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
