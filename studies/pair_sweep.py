# ============================================================================
# pair_sweep.py -- hbt_pair at every accepted size, DRC, LVS, balance
# ============================================================================

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import klayout.db as db                       # noqa: E402
import pair                                   # noqa: E402
from indgrid import draw, kit                 # noqa: E402
from indgrid.cells import hbt_pair as pairs   # noqa: E402

FOLDER    = Path("build/sweep")
TEMPLATES = {2: "build/netlists/pair_n1_u2.spice", 4: "build/netlists/pair_n1_u4.spice"}


# ----------------------------------------------------------------------------
# Sizes and views
# ----------------------------------------------------------------------------

def sizes():
    """Every Nx and unit count, abutted, at the least spaced pitch and at half a width apart."""
    layout = kit.new_layout()
    least, greatest = pairs.nx_range(kit.pcell(layout, "npn13G2", Nx=1))
    spacing = draw.um(kit.rule("pSD_b"))
    found = []
    for units in pairs.UNITS:
        for nx in range(least, greatest + 1):
            width = kit.pcell(layout, "npn13G2", Nx=nx).bbox().width()
            for gap in (0, spacing, draw.snap(width / 2)):
                found.append((f"sweep_n{nx}_u{units}_g{gap}", nx, units, (width + gap) * kit.DBU))
    return found


def schematic(template, name, nx):
    """The committed test cell's netlist with this size's Nx and name."""
    text = template.read_text()
    text, renamed = re.subn(r"(?m)^\.subckt pair_n1_u\d ", f".subckt {name} ", text)
    text, resized = re.subn(r"(?i)\bNx=1\b", f"Nx={nx}", text)
    if renamed != 1 or not resized:
        raise RuntimeError(f"{template} is not a one-emitter pair netlist")
    return text


def write_views(cases):
    layout_folder, netlist_folder = FOLDER / "gds", FOLDER / "netlists"
    layout_folder.mkdir(parents=True, exist_ok=True)
    netlist_folder.mkdir(parents=True, exist_ok=True)
    for name, nx, units, pitch in cases:
        layout = kit.new_layout()
        cell = pairs.hbt_pair(layout, name, nx=nx, units=units, pitch=pitch)
        options = db.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        layout.write(str(layout_folder / f"{name}.gds"), options)
        (netlist_folder / f"{name}.spice").write_text(schematic(ROOT / TEMPLATES[units], name, nx))

    names = ", ".join(f'"{name}"' for name, *_ in cases)
    config = FOLDER / "sweep.toml"
    config.write_text("\n".join([
        'include = "signoff/prims.limits.toml"',
        "",
        "[library]",
        f"cells      = [{names}]",
        f'layout     = "{FOLDER}/gds/{{cell}}.gds"',
        f'schematic  = "{FOLDER}/netlists/{{cell}}.spice"',
        'parasitics = "c"',
        "",
    ]))
    return config


# ----------------------------------------------------------------------------
# Checks and figures
# ----------------------------------------------------------------------------

def drawn_status(report):
    """Pass or fail of DRC and LVS for each cell, from a signoff report.json."""
    if not report.is_file():
        raise RuntimeError(f"signoff wrote no report at {report}")
    try:
        checks = json.loads(report.read_text())["checks"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RuntimeError(f"cannot read {report}: {error}") from None
    found = {}
    for check in ("drc", "lvs"):
        if check not in checks:
            raise RuntimeError(f"signoff's report has no {check} check")
        for item in checks[check]["items"]:
            found[(check, item["name"])] = item["status"]
    return found


def drawn_checks(config):
    subprocess.run(["signoff", "run", str(config), "--only", "drc,lvs"], cwd=ROOT, capture_output=True, text=True)
    return drawn_status(ROOT / "build" / "signoff" / "sweep" / "report.json")


def balance(config, cases):
    names = [name for name, *_ in cases]
    done = subprocess.run(["signoff", "extract", str(config), *names], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"signoff extract failed:\n{done.stdout}{done.stderr}")
    rows = {}
    for name in names:
        text = (ROOT / "build" / "extracted" / f"{name}.spice").read_text()
        body = pair.pair_cells(text, [name])[name][1]
        cap, cap_signal = pair.imbalance(pair.net_capacitance(body))
        res, res_signal, _ = pair.res_imbalance(ROOT / FOLDER / "gds" / f"{name}.gds", name, "nominal")
        rows[name] = (cap, cap_signal, res, res_signal)
    return rows


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def named(percent, signal):
    """The worst signal, or none where every signal rounds to zero."""
    return signal if round(percent, 3) > 0 else "none"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pair_sweep")
    parser.add_argument("--out", type=Path, default=Path("doc/pair_sweep.md"))
    arguments = parser.parse_args(argv)

    cases = sizes()
    config = write_views(cases)
    checks = drawn_checks(config)
    rows = balance(config, cases)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()

    lines = [
        "# hbt_pair at every accepted size",
        "",
        f"Generated by studies/pair_sweep.py at commit {commit} with `make sweep`; do not edit.",
        "",
        "Each cell is drawn at the abutted pitch, at the least spaced pitch that hbt_pair accepts, and half a",
        "device width apart. It is checked with `signoff run --only drc,lvs` against the netlist of the committed",
        "test cell pair_n1_u2 or pair_n1_u4 with its Nx changed.",
        "Capacitance is from `signoff extract`, resistance from indgrid.extract with the nominal rules.",
        "",
        "| Cell | Nx | Units | Pitch (um) | DRC | LVS | pair_cap (%) | Signal | pair_res (%) | Signal |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    failed = 0
    for name, nx, units, pitch in cases:
        drc, lvs = checks.get(("drc", name), "missing"), checks.get(("lvs", name), "missing")
        cap, cap_signal, res, res_signal = rows[name]
        failed += drc != "pass" or lvs != "pass" or cap > 2 or res > 2
        lines.append(f"| {name} | {nx} | {units} | {pitch:.3f} | {drc} | {lvs} | {cap:.3f} | {named(cap, cap_signal)} "
                     f"| {res:.3f} | {named(res, res_signal)} |")
    arguments.out.write_text("\n".join(lines) + "\n")
    print(f"pair_sweep: {len(cases)} cells, {failed} failing, table in {arguments.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
