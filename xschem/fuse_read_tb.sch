v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {fuse_read.sym} 0 0 0 0 {name=XDUT}
C {devices/lab_pin.sym} -80 -50 0 0 {name=l1 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l3 sig_type=std_logic lab=FS0}
C {devices/lab_pin.sym} -80 10 0 0 {name=l4 sig_type=std_logic lab=F0}
C {devices/lab_pin.sym} -80 30 0 0 {name=l5 sig_type=std_logic lab=FS1}
C {devices/lab_pin.sym} -80 50 0 0 {name=l6 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 80 -50 0 1 {name=l7 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l8 sig_type=std_logic lab=TRIMB0}
C {devices/lab_pin.sym} 80 -10 0 1 {name=l9 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 80 10 0 1 {name=l10 sig_type=std_logic lab=TRIMB1}
C {devices/vsource.sym} -400 0 0 0 {name=VCC value="PWL(0 0 \{tramp\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l11 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} -400 30 0 0 {name=l12 sig_type=std_logic lab=0}
C {devices/capa.sym} 200 0 0 0 {name=CT0 value=10f m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l13 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 200 30 0 0 {name=l14 sig_type=std_logic lab=0}
C {devices/capa.sym} 300 0 0 0 {name=CT1 value=10f m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l15 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 300 30 0 0 {name=l16 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -400 120 0 0 {name=LINKS only_toplevel=false value="
* Pattern N blows the links of the set bits of N. An intact link is the
* drawn fuse_link cell, a blown one a resistor of rblown.
.param bit0 = \{pattern - 2 * floor(pattern / 2)\}
.param bit1 = \{floor(pattern / 2)\}
.global sub!
VSUB sub! 0 0
.if (bit0 == 1)
RBLOWN0 FS0 F0 \{rblown\}
.else
XLINK0 FS0 F0 fuse_link
.endif
.if (bit1 == 1)
RBLOWN1 FS1 F1 \{rblown\}
.else
XLINK1 FS1 F1 fuse_link
.endif
"}
C {devices/code_shown.sym} -400 520 0 0 {name=CONTROL only_toplevel=false value=".include $ROOT/benches/fuse_read.ctl"}
T {power-up read of the two fuse links} -400 -160 0 0 0.4 0.4 {}
