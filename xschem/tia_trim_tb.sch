v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {rgc_tia.sym} 0 0 0 0 {name=XDUT}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l3 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 0 80 0 0 {name=l4 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 20 0 0 {name=l13 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} -80 40 0 0 {name=l14 sig_type=std_logic lab=TRIM1}
C {devices/vsource.sym} -400 0 0 0 {name=VCC value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l5 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} -400 30 0 0 {name=l6 sig_type=std_logic lab=0}
C {devices/isource.sym} -250 0 0 0 {name=IIN value="dc 0 ac 1"}
C {devices/lab_pin.sym} -250 -30 0 0 {name=l7 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -250 30 0 0 {name=l8 sig_type=std_logic lab=IN}
C {devices/capa.sym} -150 0 0 0 {name=CPD value=150f m=1}
C {devices/lab_pin.sym} -150 -30 0 0 {name=l9 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -150 30 0 0 {name=l10 sig_type=std_logic lab=0}
C {devices/capa.sym} 200 0 0 0 {name=CL value=50f m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l11 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 200 30 0 0 {name=l12 sig_type=std_logic lab=0}
C {devices/vsource.sym} 350 0 0 0 {name=VTRIM0 value="\{vdd * (trim - 2 * floor(trim / 2))\}" savecurrent=false}
C {devices/lab_pin.sym} 350 -30 0 0 {name=l15 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 350 30 0 0 {name=l16 sig_type=std_logic lab=0}
C {devices/vsource.sym} 500 0 0 0 {name=VTRIM1 value="\{vdd * floor(trim / 2)\}" savecurrent=false}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l17 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 500 30 0 0 {name=l18 sig_type=std_logic lab=0}
C {devices/code_shown.sym} 350 120 0 0 {name=TRIM only_toplevel=false value="
* Code N drives TRIM0 with bit 0 of N and TRIM1 with bit 1, at VCC for a one.
.param trim = 3
"}
C {devices/code_shown.sym} -400 120 0 0 {name=CONTROL only_toplevel=false value=".include $ROOT/benches/tia_trim.ctl"}
T {transimpedance at 10 MHz, trim codes 0 to 3 in one run} -400 -160 0 0 0.4 0.4 {}
T {photodiode 150 fF, load 50 fF, AC 1 A into IN} -400 -120 0 0 0.2 0.2 {}
