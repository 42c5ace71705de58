* ============================================================================
* hand.spice -- ground and coupling capacitances worked by hand
* ============================================================================

.subckt hand_pair C_A B_A E_A C_B B_B E_B VSS
XQA1 C_A B_A E_A VSS npn13G2 Nx=1
XQB1 C_B B_B E_B VSS npn13G2 Nx=1
Cg0 C_A VSS 1e-14
Cg1 C_B VSS
+ 9e-15
Cx0 C_A C_B 2e-15
Cw0 B_A C_A 1.5e-15
Cw1 B_B C_B 1.5e-15
Cg2 B_A VSS 4e-15
Cg3 B_B VSS 4.2e-15
Cw2 E_A B_A 5e-16
Cw3 E_B B_B 5e-16
Cg4 E_A VSS 6f
Cg5 E_B VSS 6f
.ends
