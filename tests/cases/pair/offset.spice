* ============================================================================
* offset.spice -- pair halves of unequal and equal emitter count
* ============================================================================

.subckt offset_pair C_A B_A E_A C_B B_B E_B VSS
XQA1 C_A B_A E_A VSS npn13G2 Nx=2
XQB1 C_B B_B E_B VSS npn13G2 Nx=1
Cw0 B_A C_A 2e-15
Cw1 B_B C_B 1e-15
Cg0 E_A VSS 2e-15
Cg1 E_B VSS 1e-15
.ends

.subckt balanced_pair C_A B_A E_A C_B B_B E_B VSS
XQA1 C_A B_A E_A VSS npn13G2 Nx=1
XQB1 C_B B_B E_B VSS npn13G2 Nx=1
Cg0 C_A VSS 1e-14
Cg1 C_B VSS 1e-14
Cg2 B_A VSS 5e-15
Cg3 B_B VSS 5e-15
Cg4 E_A VSS 5e-15
Cg5 E_B VSS 5e-15
.ends

