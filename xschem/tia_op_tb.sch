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
C {devices/lab_pin.sym} -80 20 0 0 {name=l15 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} -80 40 0 0 {name=l16 sig_type=std_logic lab=VCC}
C {devices/vsource.sym} -400 0 0 0 {name=VCC value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l5 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} -400 30 0 0 {name=l6 sig_type=std_logic lab=0}
C {devices/isource.sym} -250 0 0 0 {name=IIN value="dc 0"}
C {devices/lab_pin.sym} -250 -30 0 0 {name=l7 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -250 30 0 0 {name=l8 sig_type=std_logic lab=IN}
C {devices/capa.sym} -150 0 0 0 {name=CPD value=150f m=1}
C {devices/lab_pin.sym} -150 -30 0 0 {name=l9 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -150 30 0 0 {name=l10 sig_type=std_logic lab=0}
C {devices/capa.sym} 200 0 0 0 {name=CL value=50f m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l11 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 200 30 0 0 {name=l12 sig_type=std_logic lab=0}
C {sg13g2_pr/rppd.sym} 350 0 0 0 {name=RF_REPLICA w=2e-6 l=4e-6 model=rppd body=0 spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 350 -30 0 0 {name=l13 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 350 30 0 0 {name=l14 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -400 120 0 0 {name=CONTROL only_toplevel=false value=".include $ROOT/benches/tia_op.ctl"}
T {operating point, no input} -400 -160 0 0 0.4 0.4 {}
T {replica of Rf, both ends at 0 V} 300 -80 0 0 0.2 0.2 {}
T {trim code 3, TRIM0 and TRIM1 at VCC} -80 100 0 0 0.2 0.2 {}
