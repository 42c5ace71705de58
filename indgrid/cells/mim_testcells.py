# ============================================================================
# mim_testcells.py -- MIM bank test cells for sign-off
# ============================================================================

from indgrid.cells.mim_bank import mim_bank

MIMS = {
    "mim_u4":   dict(w=20.0, l=20.0, sections=(4,)),
    "mim_u4u4": dict(w=20.0, l=20.0, sections=(4, 4)),
    "mim_u2u6": dict(w=20.0, l=20.0, sections=(2, 6)),
}


def build_mim(layout, name):
    return mim_bank(layout, name, **MIMS[name])
