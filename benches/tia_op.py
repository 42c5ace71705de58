# ============================================================================
# tia_op.py -- node voltages and npn13G2 bias from the op run
# ============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from indgrid import raw, spice  # noqa: E402

DUT    = "xdut"
MODEL  = "npn13G2"
SUPPLY = "vcc"


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def devices(deck, cells):
    """Every kit device under the DUT, as (path, net vector names), and the paths of the npn13G2."""
    defined = {**spice.subcircuits(cells), **spice.subcircuits(deck)}
    models = set()
    for _, body in defined.values():
        for _, words in body:
            if not words[0].startswith("x"):
                continue
            plain = [word for word in words[1:] if "=" not in word]
            if plain and plain[-1] not in defined:
                models.add(plain[-1])

    found, npns = [], []
    for model in sorted(models):
        for path, nets in spice.instances(deck, cells, model):
            if not path.startswith(f"{DUT}."):
                continue
            found.append((path, nets))
            if model == MODEL.lower():
                npns.append((path, nets))
    if not npns:
        raise BenchError(f"no {MODEL} under {DUT}")
    return found, npns


def figure_text(parts):
    return re.sub(r"\W", "_", "_".join(parts))


def net_name(net):
    """A net as figures name it: the DUT prefix and the x of each instance on its path dropped."""
    parts = net.split(".")
    if parts[0] != DUT:
        return figure_text(parts)
    return figure_text([part[1:] for part in parts[1:-1]] + [parts[-1]])


def device_name(path):
    return figure_text([part[1:] for part in path.split(".")[1:]])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def scalar(plot, vector):
    if vector not in plot:
        raise BenchError(f"the raw file has no vector {vector}")
    values = plot[vector]
    if len(values) != 1:
        raise BenchError(f"vector {vector} holds {len(values)} points, not one operating point")
    return values[0]


def voltage(plot, net):
    return 0.0 if net == "0" else scalar(plot, f"v({net})")


def dut_nets(found):
    """Nets on the DUT's devices, ports first.

    An extracted netlist also holds floating wire pieces that only capacitors
    and signoff's 1e15 Ohm ties reach. They touch no device and are left out,
    as their 0 V is the tie's and their names are Magic's coordinates.
    """
    nets = {net for _, device_nets in found for net in device_nets if net != "0"}
    return sorted(nets, key=lambda net: (net.startswith(f"{DUT}."), net))


def figures(plot, found, npns):
    """Every figure as (name, value), in print order."""
    result, names = [], {}

    def add(name, value, source):
        if name in names:
            raise BenchError(f"{source} and {names[name]} both print as {name}")
        names[name] = source
        result.append((name, value))

    # node voltages
    for net in dut_nets(found):
        add(f"v_{net_name(net)}_v", voltage(plot, net), net)

    # npn13G2 bias
    for path, nets in npns:
        if len(nets) != 4:
            raise BenchError(f"{path} has {len(nets)} nets, not collector, base, emitter and substrate")
        collector, base, emitter = (voltage(plot, net) for net in nets[:3])
        current = scalar(plot, f"i(@q.{path}.q{MODEL.lower()}[ic])")
        scalar(plot, f"i(@q.{path}.q{MODEL.lower()}[ib])")
        name = device_name(path)
        add(f"ic_{name}_ua", current * 1e6, path)
        add(f"vce_{name}_v", collector - emitter, path)
        add(f"vbc_{name}_v", base - collector, path)

    # supply
    supply = -scalar(plot, f"i({SUPPLY})")
    add("supply_ma", supply * 1e3, SUPPLY)
    add("power_mw", supply * voltage(plot, SUPPLY) * 1e3, SUPPLY)
    return result


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="tia_op")
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding run.sp, cells.spice and tia_op.raw")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.folder or not arguments.folder.is_dir():
            raise BenchError(f"no run folder at {arguments.folder}")
        texts = {}
        for name in ("run.sp", "cells.spice"):
            path = arguments.folder / name
            if not path.is_file():
                raise BenchError(f"no {name} in {arguments.folder}")
            texts[name] = path.read_text(errors="replace")
        found, npns = devices(texts["run.sp"], texts["cells.spice"])
        plot = raw.read(arguments.folder / "tia_op.raw")
        result = figures(plot, found, npns)
    except (BenchError, spice.SpiceError, OSError) as error:
        print(f"tia_op: {error}", file=sys.stderr)
        return 1

    for name, value in result:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
