* ============================================================================
* ports.spice -- a bank netlist without its second section's pin
* ============================================================================

.subckt short_mim T1 BOT
X0 T1 BOT cap_cmim l=20u w=20u
X1 T1 BOT cap_cmim l=20u w=20u
.ends short_mim
