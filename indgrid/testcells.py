# ============================================================================
# testcells.py -- primitive test cells for sign-off
# ============================================================================

import klayout.db as db

from indgrid import draw, kit
from indgrid.blocks.rgc_tia import rgc_tia
from indgrid.cells.fuse_link import fuse_link
from indgrid.cells.guard_ring import guard_ring
from indgrid.cells.hbt_pair import hbt_pair
from indgrid.cells.mim_bank import mim_bank
from indgrid.cells.rppd_array import rppd_array

# ----------------------------------------------------------------------------
# Pairs
# ----------------------------------------------------------------------------

PAIRS = {
    "pair_n1_u2":  dict(nx=1,  units=2),
    "pair_n2_u2":  dict(nx=2,  units=2),
    "pair_n10_u2": dict(nx=10, units=2),
    "pair_n1_u4":  dict(nx=1,  units=4),
    "pair_n10_u4": dict(nx=10, units=4),
}


def build_pair(layout, name):
    return hbt_pair(layout, name, **PAIRS[name])


# ----------------------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------------------

def build_ring(layout, name):
    """A lone npn13G2 in a ptap ring, and for ring_ntap an ntap ring round that."""
    top = layout.create_cell(name)
    device = kit.pcell(layout, "npn13G2", Nx=1)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    spacing = draw.um(kit.rule("pSD_b") + kit.rule("pSD_c1"))
    outer = guard_ring(top, device.bbox().enlarged(spacing, spacing), 0.5, "ptap", "VSS")
    if name == "ring_ntap":
        well = draw.um(kit.rule("NW_b1"))
        guard_ring(top, outer.enlarged(well, well), 0.5, "ntap", "VDD")

    # Device pins
    pins = kit.npn_terminals(device)
    draw.label(top, "Metal1", "C", pins["C"].center())
    draw.label(top, "Metal1", "B", pins["B"].center())
    draw.label(top, "Metal2", "E", pins["E"].center())
    return top


RINGS = ("ring_ptap", "ring_ntap")


# ----------------------------------------------------------------------------
# rppd arrays, MIM banks and the fuse link
# ----------------------------------------------------------------------------

# Each l is a whole um, so a segment 0.5 % short stays on the 5 nm grid.
RARRAYS = {
    "rarray_r11": dict(w=1.0, l=10.0, segments=2, ratio=(1, 1),       dummies=1),
    "rarray_r12": dict(w=1.0, l=10.0, segments=2, ratio=(1, 2),       dummies=1),
    "rarray_q4":  dict(w=0.5, l=4.0,  segments=2, ratio=(1, 1, 1, 1), dummies=2),
}

MIMS = {
    "mim_u4":   dict(w=20.0, l=20.0, sections=(4,)),
    "mim_u4u4": dict(w=20.0, l=20.0, sections=(4, 4)),
    "mim_u2u6": dict(w=20.0, l=20.0, sections=(2, 6)),
}

FUSES = {
    "fuse_link": dict(w=0.5, l=2.0, current_ma=15.0),
}


def build_rarray(layout, name):
    return rppd_array(layout, name, **RARRAYS[name])


def build_mim(layout, name):
    return mim_bank(layout, name, **MIMS[name])


def build_fuse(layout, name):
    return fuse_link(layout, name, **FUSES[name])


# ----------------------------------------------------------------------------
# Every test cell
# ----------------------------------------------------------------------------

BLOCKS = {
    "rgc_tia": rgc_tia,
}

BUILDERS = {
    **{name: build_pair   for name in PAIRS},
    **{name: build_ring   for name in RINGS},
    **{name: build_rarray for name in RARRAYS},
    **{name: build_mim    for name in MIMS},
    **{name: build_fuse   for name in FUSES},
    **BLOCKS,
}


def build(name):
    layout = kit.new_layout()
    return layout, BUILDERS[name](layout, name)


def write(name, path):
    layout, cell = build(name)
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(str(path), options)
