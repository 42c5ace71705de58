* ============================================================================
* orders.spice -- unequal halves, signals and cells in both orders
* ============================================================================

.subckt ab_pair C_A B_A E_A C_B B_B E_B VSS
XQA1 C_A B_A E_A VSS npn13G2 Nx=1
XQB1 C_B B_B E_B VSS npn13G2 Nx=1
Cg0 C_A VSS 1.03e-14
Cg1 C_B VSS 1e-14
Cg2 B_A VSS 5e-15
Cg3 B_B VSS 5e-15
Cg4 E_A VSS 5e-15
Cg5 E_B VSS 5e-15
.ends

.subckt ba_pair C_A B_A E_A C_B B_B E_B VSS
XQA1 C_A B_A E_A VSS npn13G2 Nx=1
XQB1 C_B B_B E_B VSS npn13G2 Nx=1
Cg0 C_A VSS 1e-14
Cg1 C_B VSS 1.03e-14
Cg2 B_A VSS 5e-15
Cg3 B_B VSS 5e-15
Cg4 E_A VSS 5e-15
Cg5 E_B VSS 5e-15
.ends

.subckt ce_pair C_A B_A E_A C_B B_B E_B VSS
XQA1 C_A B_A E_A VSS npn13G2 Nx=1
XQB1 C_B B_B E_B VSS npn13G2 Nx=1
Cg0 C_A VSS 1.03e-14
Cg1 C_B VSS 1e-14
Cg2 B_A VSS 5e-15
Cg3 B_B VSS 5e-15
Cg4 E_A VSS 1.01e-14
Cg5 E_B VSS 1e-14
.ends

.subckt ec_pair C_A B_A E_A C_B B_B E_B VSS
XQA1 C_A B_A E_A VSS npn13G2 Nx=1
XQB1 C_B B_B E_B VSS npn13G2 Nx=1
Cg0 C_A VSS 1.01e-14
Cg1 C_B VSS 1e-14
Cg2 B_A VSS 5e-15
Cg3 B_B VSS 5e-15
Cg4 E_A VSS 1.03e-14
Cg5 E_B VSS 1e-14
.ends

.subckt mild_pair C_A B_A E_A C_B B_B E_B VSS
XQA1 C_A B_A E_A VSS npn13G2 Nx=1
XQB1 C_B B_B E_B VSS npn13G2 Nx=1
Cg0 C_A VSS 1.01e-14
Cg1 C_B VSS 1e-14
Cg2 B_A VSS 5e-15
Cg3 B_B VSS 5e-15
Cg4 E_A VSS 5e-15
Cg5 E_B VSS 5e-15
.ends

