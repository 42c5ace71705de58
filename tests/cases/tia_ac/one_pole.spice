* one-pole network: 80 Ohm at IN, OUT tied to IN, 2.5 kOhm across the supply
.subckt rgc_tia in out vcc vss
rin  in  vss 80
vout in  out 0
rl   vcc vss 2.5k
.ends
