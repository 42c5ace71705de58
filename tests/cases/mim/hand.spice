* ============================================================================
* hand.spice -- bare 7 x 13 um units for the hand calculation
* ============================================================================

.subckt hand_mim T1 T2 BOT
X0 T1 BOT cap_cmim l=13u w=7u
X1 T2 BOT cap_cmim l=13u w=7u
.ends hand_mim

.subckt single_mim T1 BOT
X0 T1 BOT cap_cmim l=13u w=7u
X1 T1 BOT cap_cmim l=13u w=7u
.ends single_mim
