* run at tt, 2.5 V, 27 C
.lib /pdk/models/cornerHBT.lib hbt_typ
.lib /pdk/models/cornerRES.lib res_typ
.temp 27
.param vdd=2.5
.include cells.spice
XDUT IN OUT VCC 0 rgc_tia
VCC VCC 0 {vdd}
IIN 0 IN 0
C1 IN 0 150f
C2 OUT 0 50f
XRF_REPLICA 0 0 0 rppd w=2e-6 l=3.6e-6 m=1 b=0
.options savecurrents
.control
set filetype=ascii
op
write tia_op.raw
let i_rf_ua = 1e6 * (v(out) - v(xdut.x)) / @n.xrf_replica.nr1[r_dc]
print i_rf_ua
.endc
.end
