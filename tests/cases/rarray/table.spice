* Ideal resistors under the name of an rppd test cell, at its drawn 1:2
.subckt rarray_r12 R1A R1B R2A R2B VSS
R1 R1A R1B 10000
R2 R2A R2B 20000
.ends
