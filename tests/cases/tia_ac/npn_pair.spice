* one-pole network and two npn13G2 at different collector voltages
.subckt stage c e vss
xq c b e vss npn13G2 Nx=1
vb b vss 0.95
re e vss 1k
.ends

.subckt rgc_tia in out vcc vss
rin  in  vss 80
vout in  out 0
rc1  vcc c1  8k
xq1  c1  b1  gnd vss npn13G2 Nx=1
vb1  b1  vss 0.8
rc2  vcc c2  8k
xs   c2  e2  vss stage
.ends
