* ============================================================================
* tia_op.ctl -- operating point with every npn13G2 current
* ============================================================================

.options savecurrents

.control
set filetype=ascii
op
write tia_op.raw

* Rf current, OUT to X, from the rppd's own DC resistance at this corner
let i_rf_ua = 1e6 * (v(out) - v(xdut.x)) / @n.xdut.xrf.nr1[r_dc]
print i_rf_ua
.endc
