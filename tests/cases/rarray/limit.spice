* Ideal resistor pairs 0.101 % and 0.099 % off a 1:1 ratio
.subckt past_pair R1A R1B R2A R2B VSS
R1 R1A R1B 10000
R2 R2A R2B 10010.1
.ends

.subckt under_pair R1A R1B R2A R2B VSS
R1 R1A R1B 10000
R2 R2A R2B 10009.9
.ends
