* Cells that the bench must refuse
.subckt short_ports R1A R1B R2A VSS
R1 R1A R1B 10000
R2 R2A VSS 10000
.ends

.subckt unknown_device R1A R1B R2A R2B VSS
XR1 R1A R1B VSS nores w=1e-6 l=10e-6
R2 R2A R2B 10000
.ends
