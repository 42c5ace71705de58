v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -120 0 1 {name=p1 sim_pinnumber=1 lab=C_A}
C {devices/iopin.sym} -500 60 0 1 {name=p2 sim_pinnumber=2 lab=B_A}
C {devices/iopin.sym} -500 120 0 1 {name=p3 sim_pinnumber=3 lab=E_A}
C {devices/iopin.sym} 500 -120 0 0 {name=p4 sim_pinnumber=4 lab=C_B}
C {devices/iopin.sym} 500 60 0 0 {name=p5 sim_pinnumber=5 lab=B_B}
C {devices/iopin.sym} 500 120 0 0 {name=p6 sim_pinnumber=6 lab=E_B}
C {devices/iopin.sym} -500 200 0 1 {name=p7 sim_pinnumber=7 lab=VSS}
N -500 -120 -340 -120 {lab=C_A}
N -340 -120 -140 -120 {lab=C_A}
N -500 60 -380 60 {lab=B_A}
N -380 60 -180 60 {lab=B_A}
N -500 120 -340 120 {lab=E_A}
N -340 120 -140 120 {lab=E_A}
N -340 -120 -340 -30 {lab=C_A}
N -340 30 -340 120 {lab=E_A}
N -380 0 -380 60 {lab=B_A}
N -340 0 -280 0 {lab=VSS}
N -140 -120 -140 -30 {lab=C_A}
N -140 30 -140 120 {lab=E_A}
N -180 0 -180 60 {lab=B_A}
N -140 0 -80 0 {lab=VSS}
N 340 -120 500 -120 {lab=C_B}
N 140 -120 340 -120 {lab=C_B}
N 380 60 500 60 {lab=B_B}
N 180 60 380 60 {lab=B_B}
N 340 120 500 120 {lab=E_B}
N 140 120 340 120 {lab=E_B}
N 340 -120 340 -30 {lab=C_B}
N 340 30 340 120 {lab=E_B}
N 380 0 380 60 {lab=B_B}
N 280 0 340 0 {lab=VSS}
N 140 -120 140 -30 {lab=C_B}
N 140 30 140 120 {lab=E_B}
N 180 0 180 60 {lab=B_B}
N 80 0 140 0 {lab=VSS}
C {sg13g2_pr/npn13G2.sym} -360 0 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} -160 0 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 360 0 0 1 {name=QB1 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 160 0 0 1 {name=QB2 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} -280 0 0 1 {name=lA1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 0 0 1 {name=lA2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=lB1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 0 0 0 {name=lB2 sig_type=std_logic lab=VSS}
T {half A} -500 -200 0 0 0.4 0.4 {}
T {half B} 500 -200 0 1 0.4 0.4 {}
