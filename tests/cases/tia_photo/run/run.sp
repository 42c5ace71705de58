* run at tt, 2.5 V, 27 C
.temp 27
.param vdd=2.5
.param iph=-100u
.include cells.spice
XDUT IN OUT VCC 0 rgc_tia
VCC VCC 0 {vdd}
IIN 0 IN dc {iph} ac 1
CPD IN 0 150f m=1
CL OUT 0 50f m=1
.control
set filetype=ascii
op
write tia_op.raw
ac dec 100 10meg 100g
write tia_ac.raw v(out)
noise v(out) iin dec 100 10meg 15.2g
setplot noise1
write tia_noise.raw inoise_spectrum
ac lin 1 15g 15g
write tia_span.raw v(out)
.endc
.param vdd=2.5
.param iph=-100u
