* ============================================================================
* tia_op.ctl -- operating point with every npn13G2 current
* ============================================================================

.options savecurrents

.control
set filetype=ascii
op
write tia_op.raw

* Rf current, GN to X
* Extraction renumbers Rf, so its resistance at this corner is read from the
* testbench's replica RF_REPLICA, held at 0 V on both ends. The replica must
* follow the drawn size of Rf in xschem/rgc_tia.sch.
let i_rf_ua = 1e6 * (v(xdut.gn) - v(xdut.x)) / @n.xrf_replica.nr1[r_dc]
print i_rf_ua
.endc
