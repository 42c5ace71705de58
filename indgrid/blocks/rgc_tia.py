# ============================================================================
# rgc_tia.py -- RGC photodiode TIA core layout
# ============================================================================

import klayout.db as db

from indgrid import draw, kit
from indgrid.blocks import parts
from indgrid.cells.hbt_pair import hbt_pair
from indgrid.cells.rppd_array import rppd_array
from indgrid.route import Pin, route_all

PORTS = ("IN", "OUT", "VCC", "VSS", "TRIM0", "TRIM1")

# ----------------------------------------------------------------------------
# Devices and their nets
# ----------------------------------------------------------------------------

# npn13G2 units in their own rings: emitter count, collector, base, emitter
NPNS = {
    "Q1":  (1, "X",    "B1",   "IN"),
    "Q2":  (3, "C2",   "IN",   "VSS"),
    "Q2C": (1, "B1",   "VCAS", "C2"),
    "Q4":  (2, "GN",   "X",    "B3"),
    "Q3C": (2, "GN",   "VCAS", "C3"),
    "Q5":  (2, "C5",   "GN",   "OUT"),
    "QA":  (1, "CA1",  "NA",   "VSS"),
    "QAD": (1, "CA",   "CA",   "CA1"),
    "QB":  (1, "PG",   "CA",   "NA"),
    "QNB": (1, "NB",   "NB",   "ENB"),
    "Q4S": (6, "B3",   "NB",   "E4S"),
    "QD1": (1, "VCAS", "VCAS", "N1"),
    "QD2": (1, "N1",   "N1",   "VSS"),
}

# Units in parallel in one row: emitter count, units, collector, base, emitter
ROWS_OF_UNITS = {
    "Q3":  (1, 9, "C3", "B3", "VSS"),
}

# Common-centroid pairs: Nx, units a half, half A's and half B's C, B, E
PAIRS = {
    "QXF": (1, 2, ("XREF", "XREF", "EXD"), ("PX", "XREF", "EXM")),
}

# rppd arrays: w, segment l, segments, ratio, nets of each resistor
RESISTORS = {
    "RE":  (1.0, 4.55, 1, (1,),   [("IN", "VSS")]),
    "RC2": (1.0, 10.0, 1, (1,),   [("VCC", "B1")]),
    "RD":  (4.0, 5.5,  1, (1,),   [("B1", "D")]),
    "RC3": (2.0, 5.0,  1, (1,),   [("VCC", "GN")]),
    "RF":  (2.0, 4.0,  1, (1,),   [("GN", "X")]),
    "RC5": (2.0, 4.75, 2, (1,),   [("VCC", "C5")]),
    "R5S": (2.0, 17.0, 1, (1,),   [("OUT", "VSS")]),
    "RR":  (0.5, 23.0, 1, (1,),   [("NA", "VSS")]),
    "RNB": (1.0, 8.2,  1, (1,),   [("ENB", "VSS")]),
    "R4S": (2.0, 2.3,  1, (1,),   [("E4S", "VSS")]),
    "RX":  (1.0, 3.3,  1, (2, 3), [("EXD", "VSS"), ("EXM", "VSS")]),
    "RL":  (1.0, 5.2,  2, (1, 2), [("GN", "L1"), ("GN", "L0")]),
    "RB":  (0.5, 12.5, 8, (1, 1, 1), [("TRIM0", "G0"), ("TRIM1", "G1"), ("VCC", "W")]),
}

# sg13_hv_pmos: w, l, fingers, drain, gate (sources and wells at VCC)
PMOS = {
    "MPX":  (35.0, 0.7, 14, "X",    "PX"),
    "MPXD": (2.5,  0.7, 1,  "PX",   "PX"),
    "MPXR": (40.0, 1.0, 4,  "XREF", "PG"),
    "MPD":  (40.0, 1.0, 4,  "PG",   "PG"),
    "MPA":  (40.0, 1.0, 4,  "CA",   "PG"),
    "MPB":  (40.0, 1.0, 4,  "NB",   "PG"),
    "MPC":  (20.0, 1.0, 2,  "VCAS", "PG"),
    "MPS":  (0.3, 20.0, 1,  "CA",   "VSS"),
}

# PMOS in n-wells of their own: the feed of X beside the core, the bias apart
GROUPS = {
    "PMOS": ["MPD", "MPA", "MPB", "MPC", "MPXR", "MPXD", "MPS"],
    "MPXG": ["MPX"],
}

# Trim switches in one n-well of their own, biased through RB: w, l, fingers,
# source, drain, gate
SWITCHES = {
    "MS0": (12.0, 0.45, 2, "X", "L0", "G0"),
    "MS1": (24.0, 0.45, 4, "X", "L1", "G1"),
}
SWITCH_WELL = ("MSW", "W")

# cap_cmim: w, l, top plate, bottom plate; CD is a mim_bank of one section
CAPS = {
    "CF":  (3.05, 3.05, "GN",  "X"),
    "CL0": (1.8,  1.8,  "GN",  "L0"),
    "CL1": (2.55, 2.55, "GN",  "L1"),
    "CB5": (22.0, 22.0, "C5",  "VSS"),
    "CPX": (30.0, 30.0, "VCC", "PX"),
}
DAMPING = ("CD", 16.0, 16.0, (2,), "D", "VSS")

# Rows from the top; the gap between parts and rows leaves room for routes
ROWS = [
    ["PMOS", "RB"],
    ["RD", "RC2", "Q2C", "MPXG", "MSW", "CF", "CL0", "CL1", "RL", "RC3", "Q3C", "Q5", "RC5"],
    ["RE", "Q2", "Q1", "Q4", "Q4S", "RF", "Q3"],
    ["R4S", "QNB", "RNB", "QD1", "QD2", "QA", "QAD", "QB", "RR", "QXF", "RX", "R5S"],
    ["CD", "CPX", "CB5"],
]
GAP = 3.0

# Signal nets go first, shortest and most sensitive ahead of the rest, and
# keep other nets one grid step further away than the spacing
HALO  = ["IN", "X", "B1", "C2", "B3", "C3", "GN", "OUT", "L0", "L1"]
ORDER = ["IN", "X", "B1", "C2", "B3", "C3", "GN", "OUT", "L0", "L1", "C5", "D", "G0", "G1", "W", "TRIM0", "TRIM1", "VCAS", "PX", "XREF", "EXD", "EXM",
         "PG", "CA", "CA1", "NA", "NB", "ENB", "E4S", "N1", "VCC", "VSS"]


# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------

def build_parts(layout):
    """Every part of the core, with its pins named by net."""
    built = {}
    for name, (nx, collector, base, emitter) in NPNS.items():
        part = parts.npn(layout, f"rgc_tia_{name}", nx)
        nets = {"C": collector, "B": base, "E": emitter, "VSS": "VSS"}
        built[name] = (part, [(nets[terminal], layer, box) for terminal, layer, box in part.pins])

    for name, (nx, count, collector, base, emitter) in ROWS_OF_UNITS.items():
        part = parts.npn_row(layout, f"rgc_tia_{name}", nx, count)
        nets = {"C": collector, "B": base, "E": emitter, "VSS": "VSS"}
        built[name] = (part, [(nets[terminal], layer, box) for terminal, layer, box in part.pins])

    for name, (nx, units, first, second) in PAIRS.items():
        cell = hbt_pair(layout, f"rgc_tia_{name}", nx=nx, units=units)
        labels = [f"{signal}_{half}" for half in "AB" for signal in "CBE"]
        found = parts.labelled(cell, labels + ["VSS"])
        parts.clear_texts(cell)
        nets = {f"{signal}_A": net for signal, net in zip("CBE", first)}
        nets.update({f"{signal}_B": net for signal, net in zip("CBE", second)})
        nets["VSS"] = "VSS"
        built[name] = (parts.Part(cell, found), [(nets[text], layer, box) for text, layer, box in found])

    for name, (w, l, segments, ratio, ends) in RESISTORS.items():
        cell = rppd_array(layout, f"rgc_tia_{name}", w=w, l=l, segments=segments, ratio=ratio)
        labels = [f"R{number}{end}" for number in range(1, len(ratio) + 1) for end in "AB"]
        found = parts.labelled(cell, labels + ["VSS"])
        parts.clear_texts(cell)
        nets = {"VSS": "VSS"}
        for number, (first, second) in enumerate(ends, 1):
            nets[f"R{number}A"], nets[f"R{number}B"] = first, second
        built[name] = (parts.Part(cell, found), [(nets[text], layer, box) for text, layer, box in found])

    for group, members in GROUPS.items():
        devices = []
        for name in members:
            w, l, fingers, drain, gate = PMOS[name]
            devices.append((parts.pmos(layout, f"rgc_tia_{name}", w, l, fingers), drain, gate))
        cell = parts.pmos_group(layout, f"rgc_tia_{group}", [part for part, _, _ in devices])
        nets = {"VCC": "VCC"}
        for part, drain, gate in devices:
            nets.update({f"{part.cell.name}.S": "VCC", f"{part.cell.name}.D": drain, f"{part.cell.name}.G": gate})
        built[group] = (cell, [(nets[terminal], layer, box) for terminal, layer, box in cell.pins])

    group, well = SWITCH_WELL
    devices = []
    for name, (w, l, fingers, source, drain, gate) in SWITCHES.items():
        devices.append((parts.pmos(layout, f"rgc_tia_{name}", w, l, fingers), source, drain, gate))
    cell = parts.pmos_group(layout, f"rgc_tia_{group}", [part for part, _, _, _ in devices])
    nets = {"VCC": well}
    for part, source, drain, gate in devices:
        nets.update({f"{part.cell.name}.S": source, f"{part.cell.name}.D": drain, f"{part.cell.name}.G": gate})
    built[group] = (cell, [(nets[terminal], layer, box) for terminal, layer, box in cell.pins])

    for name, (w, l, upper, lower) in CAPS.items():
        part = parts.cap(layout, f"rgc_tia_{name}", w, l)
        nets = {"TOP": upper, "BOT": lower}
        built[name] = (part, [(nets[terminal], layer, box) for terminal, layer, box in part.pins])
    name, w, l, sections, upper, lower = DAMPING
    part = parts.bank(layout, f"rgc_tia_{name}", w, l, sections)
    nets = {"TOP": upper, "BOT": lower}
    built[name] = (part, [(nets[terminal], layer, box) for terminal, layer, box in part.pins])
    return built


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

def place(top, built):
    """Rows of parts from the top down, each row left-aligned, a gap between parts and rows."""
    gap = draw.um(GAP)
    pins = []
    y = 0
    for row in ROWS:
        height = max(built[name][0].cell.bbox().height() for name in row)
        x = 0
        for name in row:
            part, named = built[name]
            box = part.cell.bbox()
            trans = db.Trans(x - box.left, y - height - box.bottom)
            top.insert(db.CellInstArray(part.cell.cell_index(), trans))
            pins += [Pin(net, layer, trans * shape) for net, layer, shape in named]
            x += box.width() + gap
        y -= height + gap
    return pins


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

def rgc_tia(layout, name="rgc_tia"):
    """Draw the core: every part placed in rows, every net routed, ports labelled."""
    top = layout.create_cell(name)
    built = build_parts(layout)
    pins = place(top, built)
    margin = draw.um(GAP)
    router = route_all(top, top.bbox().enlarged(margin, margin), pins, ORDER, HALO)
    for net in router.found:
        router.label(net)
    return top
