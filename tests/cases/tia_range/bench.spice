* tia ac bench, as the xschem testbench wires it
XDUT IN OUT VCC 0 VCC VCC rgc_tia
VCC VCC 0 {vdd}
IIN 0 IN dc 0 ac 1
CPD IN 0 150f m=1
CL OUT 0 50f m=1
.include $ROOT/benches/tia_ac.ctl
.end
