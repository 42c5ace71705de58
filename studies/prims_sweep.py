# ============================================================================
# prims_sweep.py -- rppd_array, mim_bank and fuse_link at their edges
# ============================================================================

import argparse
import json
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "studies"))

import klayout.db as db                                # noqa: E402
from pair_sweep import drawn_status                    # noqa: E402
from indgrid import kit, revision                      # noqa: E402
from indgrid.cells import fuse_link as fuses           # noqa: E402
from indgrid.cells import mim_bank as banks            # noqa: E402
from indgrid.cells import rppd_array as arrays         # noqa: E402
from indgrid.testcells import FUSES, MIMS    # noqa: E402

FOLDER = Path("build/prims_sweep")
CONFIG = FOLDER / "prims_sweep.toml"
TABLE  = FOLDER / "mim_table.json"
LIMITS = Path("signoff/prims.limits.toml")
REPORT = Path("build/signoff") / CONFIG.stem

# rppd arrays as w, l, segments, ratio, dummies
RARRAYS = [
    (0.5, 0.5,  2, (1, 1),       1),
    (0.5, 0.5,  1, (2, 3),       2),
    (0.5, 4.0,  2, (1, 1, 1, 1), 1),
    (0.5, 40.0, 2, (1, 2),       2),
    (1.0, 10.0, 2, (1, 2),       1),
    (1.0, 10.0, 2, (1, 3),       2),
    (2.0, 20.0, 2, (1, 1, 1, 1), 1),
    (5.0, 0.5,  2, (1, 1, 1, 1), 2),
    (5.0, 40.0, 1, (2, 3),       2),
]

# Banks as edge, w, l, sections, dummies, beside the test cells. The kit's DRC
# sums the MIM of every cell in one run against MIM.gR, so the whole list must
# stay under its 174800 um2.
BANKS = [
    ("least side, ring of 2",        16.0,  16.0,  (6, 6),   2),
    ("side under the least",         15.99, 15.99, (6, 6),   2),
    ("ring of 3",                    16.0,  16.0,  (6, 6),   3),
    ("difference of 4 in 2 rows",    16.0,  16.0,  (2, 6),   1),
    ("difference of 6 from 2",       16.0,  16.0,  (2, 8),   1),
    ("difference of 6 from 4",       16.0,  16.0,  (4, 10),  1),
    ("long, in 2 rows",              16.0,  16.0,  (16, 18), 1),
    ("unequal in 4 rows",            16.0,  16.0,  (4, 8),   1),
    ("least w that draw_bank draws", 6.18,  6.18,  (2, 6),   1),
    ("least l that draw_bank draws", 16.0,  2.4,   (2, 6),   1),
]

# Fuse link edges, w in um and currents in mA
LEAST_CURRENT    = 0.01
GREATEST_W       = 10.0
GREATEST_CURRENT = 40.0


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

@dataclass
class Case:
    family:   str
    name:     str
    edge:     str
    size:     dict
    refusal:  str  = ""
    figures:  dict = field(default_factory=dict)

    @property
    def accepted(self):
        return not self.refusal


def um(value):
    return f"{value:g}".replace(".", "p")


def refusal(check, **size):
    try:
        check(**size)
    except ValueError as error:
        return str(error)
    return ""


def public_bank(**size):
    banks.mim_bank(kit.new_layout(), "bank", **size)


def fuse_cases():
    """The test cell and the least and greatest w, l and current that fuse_link accepts."""
    least_w, _, least_l, greatest_l = fuses.kit_bounds()
    test = FUSES["fuse_link"]
    sizes = [
        ("test cell",              test["w"],  test["l"],  test["current_ma"]),
        ("least w, l, current",    least_w,    least_l,    LEAST_CURRENT),
        ("greatest w",             GREATEST_W, least_l,    LEAST_CURRENT),
        ("greatest l",             least_w,    greatest_l, LEAST_CURRENT),
        ("greatest current",       least_w,    least_l,    GREATEST_CURRENT),
        ("greatest w, l, current", GREATEST_W, greatest_l, GREATEST_CURRENT),
    ]

    # One step past each greatest value is refused
    for w, l, current in ((GREATEST_W + 0.01, least_l, LEAST_CURRENT),
                          (least_w, greatest_l + 0.005, LEAST_CURRENT),
                          (least_w, least_l, GREATEST_CURRENT + 0.01)):
        if not refusal(fuses.check_size, w=w, l=l, current_ma=current):
            raise RuntimeError(f"fuse_link accepts w {w:g} um, l {l:g} um at {current:g} mA, past the greatest size")

    cases = []
    for edge, w, l, current in sizes:
        name = "fuse_link" if edge == "test cell" else f"sweep_fuse_w{um(w)}_l{um(l)}_i{um(current)}"
        size = dict(w=w, l=l, current_ma=current)
        cases.append(Case("fuse", name, edge, size, refusal(fuses.check_size, **size)))
    return cases


def cases():
    found = []
    for w, l, segments, ratio, dummies in RARRAYS:
        name = f"sweep_rppd_w{um(w)}_l{um(l)}_s{segments}_r{'_'.join(map(str, ratio))}_d{dummies}"
        size = dict(w=w, l=l, segments=segments, ratio=ratio, dummies=dummies)
        found.append(Case("rppd", name, "", size, refusal(arrays.check_size, **size)))
    generated = [(f"sweep_mim_{um(w)}x{um(l)}_u{'u'.join(map(str, sections))}_d{dummies}", edge, w, l, sections, dummies)
                 for edge, w, l, sections, dummies in BANKS]
    tests = [(name, "test cell", entry["w"], entry["l"], entry["sections"], entry.get("dummies", 1))
             for name, entry in MIMS.items()]
    for name, edge, w, l, sections, dummies in generated + tests:
        size = dict(w=w, l=l, sections=tuple(sections), dummies=dummies)
        found.append(Case("mim", name, edge, size, refusal(public_bank, **size)))
    check_mim_total(found)
    return found + fuse_cases()


def check_mim_total(found):
    """Refuse a list whose banks, dummies included, hold more MIM than one DRC run allows."""
    total = 0.0
    for case in found:
        if case.family == "mim":
            rows, columns = banks.grid_shape(sum(case.size["sections"]))
            ring = 2 * case.size["dummies"]
            total += (rows + ring) * (columns + ring) * case.size["w"] * case.size["l"]
    most = kit.deck_rule("Mim_gR")
    if total > most:
        raise RuntimeError(f"the banks hold {total:g} um2 of MIM, over the {most:g} um2 of MIM.gR in one DRC run")


# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

def draw(case, layout):
    size = case.size
    if case.family == "rppd":
        return arrays.rppd_array(layout, case.name, **size)
    if case.family == "fuse":
        return fuses.fuse_link(layout, case.name, **size)
    draw_bank = banks.mim_bank if case.accepted else banks.draw_bank
    return draw_bank(layout, case.name, **size)


def netlist(case):
    """The cell's subcircuit, written from its size as the xschem test cells are drawn."""
    size = case.size
    w, l = f"{size['w']:g}e-6", f"{size['l']:g}e-6"
    if case.family == "rppd":
        ratio = size["ratio"]
        ports = [f"R{number}{end}" for number in range(1, len(ratio) + 1) for end in "AB"] + ["VSS"]
        lines, inner = [f".subckt {case.name} {' '.join(ports)}"], 0
        for number, part in enumerate(ratio, 1):
            count = size["segments"] * part
            nodes = [f"R{number}A", *[f"net{inner + index}" for index in range(1, count)], f"R{number}B"]
            inner += count - 1
            for index in range(count):
                lines.append(f"XR{number}_{index + 1} {nodes[index]} {nodes[index + 1]} VSS rppd w={w} l={l} m=1 b=0")
    elif case.family == "mim":
        sections = size["sections"]
        ports = [f"T{index + 1}" for index in range(len(sections))] + ["BOT"]
        lines, number = [f".subckt {case.name} {' '.join(ports)}"], 0
        for index, count in enumerate(sections):
            for _ in range(count):
                number += 1
                lines.append(f"XC{number} T{index + 1} BOT cap_cmim w={w} l={l} m=1")
    else:
        lines = [f".subckt {case.name} A B", f"XR1 A B sub! rsil w={w} l={l} m=1 b=0"]
    return "\n".join(lines + [".ends", ""])


def quoted(names):
    return ", ".join(f'"{name}"' for name in names)


def write_views(found):
    layout_folder, netlist_folder = ROOT / FOLDER / "gds", ROOT / FOLDER / "netlists"
    layout_folder.mkdir(parents=True, exist_ok=True)
    netlist_folder.mkdir(parents=True, exist_ok=True)
    for case in found:
        layout = kit.new_layout()
        cell = draw(case, layout)
        options = db.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        layout.write(str(layout_folder / f"{case.name}.gds"), options)
        (netlist_folder / f"{case.name}.spice").write_text(netlist(case))

    # Bench tables
    rppd = [case for case in found if case.family == "rppd"]
    mim = [case for case in found if case.family == "mim"]
    table = {case.name: dict(w=case.size["w"], l=case.size["l"], sections=list(case.size["sections"])) for case in mim}
    (ROOT / TABLE).write_text(json.dumps(table, indent=1) + "\n")
    ratios = " ".join(f"{case.name}={':'.join(map(str, case.size['ratio']))}" for case in rppd)

    (ROOT / CONFIG).write_text("\n".join([
        f'include = "{LIMITS}"',
        "",
        "[library]",
        f"cells      = [{quoted(case.name for case in found)}]",
        f'layout     = "{FOLDER}/gds/{{cell}}.gds"',
        f'schematic  = "{FOLDER}/netlists/{{cell}}.spice"',
        'parasitics = "c"',
        "",
        "[[bench]]",
        'name    = "rarray"',
        f"cell    = [{quoted(case.name for case in rppd)}]",
        f'command = "python3 benches/rarray.py {ratios}"',
        "",
        "[[bench]]",
        'name    = "mim"',
        f"cell    = [{quoted(case.name for case in mim)}]",
        f'command = "python3 benches/mim.py --table {TABLE} {" ".join(case.name for case in mim)}"',
        "",
    ]))


# ----------------------------------------------------------------------------
# Checks and figures
# ----------------------------------------------------------------------------

NUMBER = r"([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)"
RARRAY_LINE = re.compile(rf"^\* (\S+) R\d+/R1 {NUMBER} % from [\d:]+$")
VALUE_LINE  = re.compile(rf"^\* (\S+) T\d+ \d+ units {NUMBER} fF, {NUMBER} % from the unit$")
RATIO_LINE  = re.compile(rf"^\* (\S+) T\d+/T1 {NUMBER} % from \d+/\d+$")


def limits():
    """Corner names and the greatest value of each bench figure, from the limits file."""
    text = tomllib.loads((ROOT / LIMITS).read_text())
    corners = [corner["name"] for corner in text.get("corner", [])]
    most = {row["figure"]: row["max"] for row in text.get("spec", []) if "max" in row}
    wanted = ["rarray.ratio_err_pct", "mim.cap_err_pct", "mim.ratio_err_pct"]
    missing = [figure for figure in wanted if figure not in most]
    if not corners or missing:
        raise RuntimeError(f"{LIMITS} gives no corners or no limit for {' '.join(missing)}")
    return corners, most


def signoff():
    """Pass or fail of DRC and LVS for each cell, from signoff's report."""
    done = subprocess.run(["signoff", "run", str(CONFIG), "--only", "drc,lvs,pex,spec"],
                          cwd=ROOT, capture_output=True, text=True)
    (ROOT / FOLDER / "signoff.log").write_text(done.stdout + done.stderr)
    return drawn_status(ROOT / REPORT / "report.json")


def bench_figures(bench, corner):
    """Each cell's figures that one bench printed at one corner, in lists; a failed or unread run gives none."""
    log = ROOT / REPORT / "spec" / bench / corner / "command.log"
    if not log.is_file():
        return {}, {}
    text = log.read_text(errors="replace")
    closing = "ratio_err_pct = " if bench == "rarray" else "cap_err_pct = "
    if not re.search(rf"(?m)^{closing}\S+$", text):
        return {}, {}
    values, ratios = {}, {}
    for line in text.splitlines():
        if bench == "rarray" and (match := RARRAY_LINE.match(line)):
            ratios.setdefault(match[1], []).append(float(match[2]))
        elif bench == "mim" and (match := VALUE_LINE.match(line)):
            values.setdefault(match[1], []).append(float(match[3]))
        elif bench == "mim" and (match := RATIO_LINE.match(line)):
            ratios.setdefault(match[1], []).append(float(match[2]))
    return values, ratios


def judge(found, checks, corners, most):
    """Fill each case's figures; a case fails on DRC or LVS, or when accepted on a row or a missing figure."""
    per_corner = {bench: [bench_figures(bench, corner) for corner in corners] for bench in ("rarray", "mim")}
    failing = []
    for case in found:
        figures = case.figures
        figures["drc"] = checks.get(("drc", case.name), "missing")
        figures["lvs"] = checks.get(("lvs", case.name), "missing")
        bad = figures["drc"] != "pass" or figures["lvs"] != "pass"
        rows = []
        if case.family == "rppd":
            rows.append(("ratio", "rarray", 1, "rarray.ratio_err_pct", 1))
        if case.family == "mim":
            sections = len(case.size["sections"])
            rows.append(("value", "mim", 0, "mim.cap_err_pct", sections))
            if sections > 1:
                rows.append(("ratio", "mim", 1, "mim.ratio_err_pct", sections - 1))

        # A figure stands only where every corner printed each line that it needs
        for key, bench, index, figure, count in rows:
            seen = []
            for corner, run in zip(corners, per_corner[bench]):
                printed = run[index].get(case.name, [])
                if len(printed) != count:
                    seen = []
                    break
                seen += [(value, corner) for value in printed]
            figures[key] = max(seen) if seen else None
            missed = figures[key] is None or figures[key][0] > most[figure]
            bad = bad or (case.accepted and missed)
        if bad:
            failing.append(case.name)
    return failing


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def percent(figure, corner=True):
    if figure is None:
        return "missing | missing" if corner else "missing"
    return f"{figure[0]:.3f} | {figure[1]}" if corner else f"{figure[0]:.4f}"


def spoken(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def accepted(case):
    return "yes" if case.accepted else "no"


def document(found, failing, corners):
    rppd = [case for case in found if case.family == "rppd"]
    mim = [case for case in found if case.family == "mim"]
    fuse = [case for case in found if case.family == "fuse"]
    refused = [case for case in found if not case.accepted]
    lines = [
        "# rppd_array, mim_bank and fuse_link at the edges of their ranges",
        "",
        f"Generated by studies/prims_sweep.py at commit {revision.commit(ROOT)}. Do not edit this file.",
        "",
        "## 1. Method",
        "",
        f"Each cell is drawn into {FOLDER}/gds with a netlist written from its size, in the form of the xschem",
        f"test cells. It is checked with `signoff run {CONFIG} --only drc,lvs,pex,spec`.",
        f"The rarray and mim benches run on the extracted netlists at {spoken(corners)}, and each figure in",
        "the tables is the worst over those corners. A bank that mim_bank refuses is drawn by",
        "mim_bank.draw_bank, which holds the kit's limits only, and is marked as refused.",
        "",
        "Every cell must pass DRC and LVS. A cell that its generator accepts must also hold the rows",
        f"rarray_ratio, mim_value and mim_ratio of {LIMITS}. A cell missing from signoff's report or",
        "from a bench's output at any corner counts as failing.",
        "",
        "## 2. rppd_array",
        "",
        "The table below gives each array with the greatest ratio error that the rarray bench printed for it.",
        "",
        "| Cell | w (um) | l (um) | Segments | Ratio | Dummies | DRC | LVS | ratio_err_pct (%) | Accepted |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for case in rppd:
        size, figures = case.size, case.figures
        lines.append(f"| {case.name} | {size['w']:g} | {size['l']:g} | {size['segments']} "
                     f"| {':'.join(map(str, size['ratio']))} | {size['dummies']} | {figures['drc']} | {figures['lvs']} "
                     f"| {percent(figures['ratio'], corner=False)} | {accepted(case)} |")
    lines += [
        "",
        "## 3. mim_bank",
        "",
        "The table below gives each bank with the worst section value error and ratio error that the mim",
        "bench printed, each with its corner. A bank of one section has no ratio.",
        "",
        "| Cell | Edge | Unit (um) | Sections | Ring | DRC | LVS | Value (%) | Corner | Ratio (%) | Corner "
        "| Accepted |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for case in mim:
        size, figures = case.size, case.figures
        ratio = percent(figures["ratio"]) if "ratio" in figures else "none | none"
        lines.append(f"| {case.name} | {case.edge} | {size['w']:g} x {size['l']:g} "
                     f"| {', '.join(map(str, size['sections']))} | {size['dummies']} | {figures['drc']} "
                     f"| {figures['lvs']} | {percent(figures['value'])} | {ratio} | {accepted(case)} |")
    lines += [
        "",
        "## 4. fuse_link",
        "",
        "The table below gives each link. The cell has no bench, so DRC and LVS judge it.",
        "",
        "| Cell | Edge | w (um) | l (um) | Current (mA) | DRC | LVS | Accepted |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for case in fuse:
        size, figures = case.size, case.figures
        lines.append(f"| {case.name} | {case.edge} | {size['w']:g} | {size['l']:g} | {size['current_ma']:g} "
                     f"| {figures['drc']} | {figures['lvs']} | {accepted(case)} |")
    lines += ["", "## 5. Refusals", ""]
    if refused:
        lines += ["The generators refused the sizes below with these messages.", "",
                  "| Cell | Message |", "|---|---|"]
        lines += [f"| {case.name} | {case.refusal} |" for case in refused]
    else:
        lines.append("The generators accepted every size.")
    lines += ["", "## 6. Result", ""]
    if failing:
        lines.append(f"Of {len(found)} cells, {len(failing)} fail: {', '.join(failing)}.")
    else:
        lines.append(f"All {len(found)} cells pass.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="prims_sweep")
    parser.add_argument("--out", type=Path, default=Path("doc/prims_sweep.md"))
    arguments = parser.parse_args(argv)

    try:
        corners, most = limits()
        found = cases()
        write_views(found)
        checks = signoff()
    except (RuntimeError, OSError, ValueError, kit.KitError) as error:
        print(f"prims_sweep: {error}", file=sys.stderr)
        return 1
    failing = judge(found, checks, corners, most)
    arguments.out.write_text(document(found, failing, corners))
    print(f"prims_sweep: {len(found)} cells, {len(failing)} failing, table in {arguments.out}")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
