* ============================================================================
* garbled_value.spice -- a wiring capacitor whose value ngspice cannot read
* ============================================================================

.subckt garbled_mim T1 T2 BOT
X0 T1 BOT cap_cmim l=20u w=20u
X1 T2 BOT cap_cmim l=20u w=20u
Cx0 T1 BOT 5x-15
.ends garbled_mim
