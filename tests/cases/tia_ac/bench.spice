* tia ac bench, as the xschem testbench wires it
.param vdd=2.5
XDUT IN OUT VCC 0 rgc_tia
VCC VCC 0 {vdd}
IIN 0 IN dc 0 ac 1
CIN IN 0 150f
COUT OUT 0 50f
