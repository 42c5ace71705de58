* one-pole network and one npn13G2
.subckt rgc_tia in out vcc vss
rin  in  vss 80
vout in  out 0
rc1  vcc c1  8k
xq1  c1  b1  vss vss npn13G2 Nx=1
vb1  b1  vss 0.8
.ends
