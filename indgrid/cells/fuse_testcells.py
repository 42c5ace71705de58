# ============================================================================
# fuse_testcells.py -- fuse link test cell for sign-off
# ============================================================================

from indgrid.cells.fuse_link import fuse_link

FUSES = {
    "fuse_link": dict(w=0.5, l=2.0, current_ma=15.0),
}


def build_fuse(layout, name):
    return fuse_link(layout, name, **FUSES[name])
