# ============================================================================
# tia_table.py -- five-corner DC table of the TIA core
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from indgrid import spice  # noqa: E402
from formats import shown                        # noqa: E402

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot")
FOLDER  = Path("build/signoff/tia.sim.op/spec/op")
SIM     = "signoff sim signoff/tia.toml op --schematic --samples 0"
FIGURE  = re.compile(r"(\w+) = (\S+)")

DEVICE_ROWS = (("ic",  "ua", "Ic, uA",  1),
               ("vce", "v",  "Vce, V",  3),
               ("vbc", "v",  "Vbc, V",  3))
SUPPLY_ROWS = (("supply_ma", "Supply current, mA", 3),
               ("power_mw",  "Power, mW",          2),
               ("i_rf_ua",   "Rf current, uA",     1))


class TableError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def post_figures(path):
    """Every 'name = number' line of a post log, in order; any other line fails."""
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match:
            raise TableError(f"{path} line {number}: {line.strip()!r} is no figure")
        name = match[1]
        if name in figures:
            raise TableError(f"{path} line {number}: {name} is printed twice")
        try:
            figures[name] = spice.printed(line, name)
        except spice.SpiceError as error:
            raise TableError(f"{path} line {number}: {error}") from None
    if not figures:
        raise TableError(f"{path} holds no figures")
    return figures


def corner_figures(folder, corner):
    run = folder / corner
    if not run.is_dir():
        raise TableError(f"corner {corner} has no run folder {run}")
    for name in ("post.log", "run.log"):
        if not (run / name).is_file():
            raise TableError(f"corner {corner} has no {name} in {run}")
    figures = post_figures(run / "post.log")
    if "i_rf_ua" in figures:
        raise TableError(f"{run / 'post.log'} prints i_rf_ua, which belongs to run.log")
    try:
        figures["i_rf_ua"] = spice.printed((run / "run.log").read_text(errors="replace"), "i_rf_ua")
    except spice.SpiceError as error:
        raise TableError(f"{run / 'run.log'}: {error}") from None
    return figures


def read(folder):
    """Figures of every corner, each corner holding the same names."""
    found = {corner: corner_figures(folder, corner) for corner in CORNERS}
    names = list(found[CORNERS[0]])
    for corner in CORNERS:
        for name in names + [name for name in found[corner] if name not in names]:
            if name not in found[corner]:
                raise TableError(f"corner {corner} lacks {name}")
            if name not in names:
                raise TableError(f"corner {corner} has {name}, which {CORNERS[0]} lacks")
    return names, found


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def rows(names, found):
    """The three tables' rows as (labels, values per corner, decimals)."""
    nets, devices, used = [], [], set()
    for name in names:
        net = re.fullmatch(r"v_(\w+)_v", name)
        device = re.fullmatch(r"ic_(\w+)_ua", name)
        if net:
            nets.append(net[1])
            used.add(name)
        elif device:
            devices.append(device[1])

    # node voltages
    node_rows = [((net,), [found[corner][f"v_{net}_v"] for corner in CORNERS], 3) for net in nets]

    # npn13G2 bias
    device_rows = []
    for device in devices:
        for prefix, unit, label, decimals in DEVICE_ROWS:
            name = f"{prefix}_{device}_{unit}"
            if name not in names:
                raise TableError(f"{device} has no {name}")
            used.add(name)
            device_rows.append(((device, label), [found[corner][name] for corner in CORNERS], decimals))

    # supply
    supply_rows = []
    for name, label, decimals in SUPPLY_ROWS:
        if name not in names:
            raise TableError(f"no corner has {name}")
        used.add(name)
        supply_rows.append(((label,), [found[corner][name] for corner in CORNERS], decimals))

    left = [name for name in names if name not in used]
    if left:
        raise TableError(f"figures that no table holds: {', '.join(left)}")
    if not node_rows or not device_rows:
        raise TableError("the runs print no node voltage or no npn13G2")
    return node_rows, device_rows, supply_rows


# ----------------------------------------------------------------------------
# RST
# ----------------------------------------------------------------------------

def table(title, heads, body):
    """A simple RST table under a table directive, values right-aligned."""
    cells = [list(heads)] + [list(labels) + [shown(value, decimals) for value in values]
                             for labels, values, decimals in body]
    widths = [max(len(row[column]) for row in cells) for column in range(len(heads))]
    labels = len(heads) - len(CORNERS)

    def line(row):
        text = [cell.ljust(width) if column < labels else cell.rjust(width)
                for column, (cell, width) in enumerate(zip(row, widths))]
        return "   " + "  ".join(text).rstrip()

    rule = "   " + "  ".join("=" * width for width in widths)
    return [f".. table:: {title}", "", rule, line(cells[0]), rule] + [line(row) for row in cells[1:]] + [rule, ""]


def document(node_rows, device_rows, supply_rows, folder, command):
    corners = ", ".join(CORNERS)
    source = f"that '{SIM}' leaves in {folder}" if folder == FOLDER else f"in {folder}"
    return "\n".join([
        f".. This file is generated by studies/tia_table.py from the run folders {source}.",
        f".. It is remade by '{SIM}' and then '{command}'.",
        "",
        "DC operating point",
        "==================",
        "",
        f"The tables give the DC operating point of rgc_tia from its schematic at the corners {corners}, "
        "with TRIM0 and TRIM1 at VCC as the op bench ties them, the trim code with both legs off.",
        "",
        "Table 1 gives the voltage of every net of the core.",
        "",
        *table("Table 1. Node voltages, V", ("Net", *CORNERS), node_rows),
        "Table 2 gives the collector current, collector-emitter voltage and base-collector voltage "
        "of every npn13G2.",
        "",
        *table("Table 2. npn13G2 bias", ("Device", "Figure", *CORNERS), device_rows),
        "Table 3 gives the supply current and power, and the DC current in Rf from the gain node GN to X.",
        "",
        *table("Table 3. Supply and Rf", ("Figure", *CORNERS), supply_rows),
    ])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="tia_table")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="folder of the op bench's corner runs")
    parser.add_argument("--out", type=Path, required=True, help="RST file to write")
    arguments = parser.parse_args(argv)

    try:
        names, found = read(arguments.folder)
        text = document(*rows(names, found), arguments.folder, " ".join(["python3 studies/tia_table.py", *argv]))
        arguments.out.write_text(text)
    except (TableError, OSError) as error:
        print(f"tia_table: {error}", file=sys.stderr)
        return 1
    print(f"table    {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
