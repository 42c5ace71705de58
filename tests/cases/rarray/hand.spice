* Kit rppd resistors of two sizes, one segment each
.subckt hand_pair R1A R1B R2A R2B VSS
XR1 R1A R1B VSS rppd w=1e-6 l=10e-6 m=1 b=0
XR2 R2A R2B VSS rppd w=0.5e-6 l=4e-6 m=1 b=0
.ends
