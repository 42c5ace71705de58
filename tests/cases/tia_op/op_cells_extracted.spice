* rgc_tia, extracted by Magic
.subckt rgc_tia IN OUT VCC VSS
X0 VCC b1 VSS rppd l=10u w=0.5u b=0
X1 VCC x VSS rppd l=4u w=0.5u b=0
X2 OUT VCC VSS rppd l=2u w=0.5u b=0
X3 x OUT VSS rppd l=1u w=0.5u b=0
X4 IN VSS VSS rppd l=2u w=0.5u b=0
X5 VCC mid VSS rppd l=8u w=0.5u b=0
X6 VSS VSS VSS rppd l=2u w=0.5u b=0
XQ1 x b1 IN VSS npn13g2 nx=1
X8 n2 IN VSS VSS npn13g2 nx=1
XQ2C b1 mid n2 VSS npn13g2 nx=1
Cw0 x net_1_07_n30_135 1.2e-16
Cw1 OUT VSS 6.3e-15
Rfloat0 net_1_07_n30_135 0 1e15
.ends rgc_tia
