* Ideal resistor sets whose worst resistor and sign differ
* high_quad  R2 +0.3 %, R3 +0.2 %, R4 0
* low_quad   R2 -0.1 %, R3 -0.4 %, R4 0
* half_pair  1:2 drawn, R2 at 2.005 times R1, +0.25 %
* double_pair 2:1 drawn, R2 at 0.502 times R1, +0.4 %
.subckt high_quad R1A R1B R2A R2B R3A R3B R4A R4B VSS
R1 R1A R1B 10000
R2 R2A R2B 10030
R3 R3A R3B 10020
R4 R4A R4B 10000
.ends

.subckt low_quad R1A R1B R2A R2B R3A R3B R4A R4B VSS
R1 R1A R1B 10000
R2 R2A R2B 9990
R3 R3A R3B 9960
R4 R4A R4B 10000
.ends

.subckt half_pair R1A R1B R2A R2B VSS
R1 R1A R1B 10000
R2 R2A R2B 20050
.ends

.subckt double_pair R1A R1B R2A R2B VSS
R1 R1A R1B 20000
R2 R2A R2B 10040
.ends
