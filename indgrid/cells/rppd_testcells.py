# ============================================================================
# rppd_testcells.py -- rppd array test cells for sign-off
# ============================================================================

from indgrid.cells.rppd_array import rppd_array

# Each l is a whole um, so a segment 0.5 % short stays on the 5 nm grid.
RARRAYS = {
    "rarray_r11": dict(w=1.0, l=10.0, segments=2, ratio=(1, 1),       dummies=1),
    "rarray_r12": dict(w=1.0, l=10.0, segments=2, ratio=(1, 2),       dummies=1),
    "rarray_q4":  dict(w=0.5, l=4.0,  segments=2, ratio=(1, 1, 1, 1), dummies=2),
}


def build_rarray(layout, name):
    return rppd_array(layout, name, **RARRAYS[name])
