v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -120 0 1 {name=p1 sim_pinnumber=1 lab=C_A}
C {devices/iopin.sym} -900 60 0 1 {name=p2 sim_pinnumber=2 lab=B_A}
C {devices/iopin.sym} -900 120 0 1 {name=p3 sim_pinnumber=3 lab=E_A}
C {devices/iopin.sym} 900 -120 0 0 {name=p4 sim_pinnumber=4 lab=C_B}
C {devices/iopin.sym} 900 60 0 0 {name=p5 sim_pinnumber=5 lab=B_B}
C {devices/iopin.sym} 900 120 0 0 {name=p6 sim_pinnumber=6 lab=E_B}
C {devices/iopin.sym} -900 200 0 1 {name=p7 sim_pinnumber=7 lab=VSS}
N -900 -120 -740 -120 {lab=C_A}
N -740 -120 -540 -120 {lab=C_A}
N -540 -120 -340 -120 {lab=C_A}
N -340 -120 -140 -120 {lab=C_A}
N -900 60 -780 60 {lab=B_A}
N -780 60 -580 60 {lab=B_A}
N -580 60 -380 60 {lab=B_A}
N -380 60 -180 60 {lab=B_A}
N -900 120 -740 120 {lab=E_A}
N -740 120 -540 120 {lab=E_A}
N -540 120 -340 120 {lab=E_A}
N -340 120 -140 120 {lab=E_A}
N -740 -120 -740 -30 {lab=C_A}
N -740 30 -740 120 {lab=E_A}
N -780 0 -780 60 {lab=B_A}
N -740 0 -680 0 {lab=VSS}
N -540 -120 -540 -30 {lab=C_A}
N -540 30 -540 120 {lab=E_A}
N -580 0 -580 60 {lab=B_A}
N -540 0 -480 0 {lab=VSS}
N -340 -120 -340 -30 {lab=C_A}
N -340 30 -340 120 {lab=E_A}
N -380 0 -380 60 {lab=B_A}
N -340 0 -280 0 {lab=VSS}
N -140 -120 -140 -30 {lab=C_A}
N -140 30 -140 120 {lab=E_A}
N -180 0 -180 60 {lab=B_A}
N -140 0 -80 0 {lab=VSS}
N 740 -120 900 -120 {lab=C_B}
N 540 -120 740 -120 {lab=C_B}
N 340 -120 540 -120 {lab=C_B}
N 140 -120 340 -120 {lab=C_B}
N 780 60 900 60 {lab=B_B}
N 580 60 780 60 {lab=B_B}
N 380 60 580 60 {lab=B_B}
N 180 60 380 60 {lab=B_B}
N 740 120 900 120 {lab=E_B}
N 540 120 740 120 {lab=E_B}
N 340 120 540 120 {lab=E_B}
N 140 120 340 120 {lab=E_B}
N 740 -120 740 -30 {lab=C_B}
N 740 30 740 120 {lab=E_B}
N 780 0 780 60 {lab=B_B}
N 680 0 740 0 {lab=VSS}
N 540 -120 540 -30 {lab=C_B}
N 540 30 540 120 {lab=E_B}
N 580 0 580 60 {lab=B_B}
N 480 0 540 0 {lab=VSS}
N 340 -120 340 -30 {lab=C_B}
N 340 30 340 120 {lab=E_B}
N 380 0 380 60 {lab=B_B}
N 280 0 340 0 {lab=VSS}
N 140 -120 140 -30 {lab=C_B}
N 140 30 140 120 {lab=E_B}
N 180 0 180 60 {lab=B_B}
N 80 0 140 0 {lab=VSS}
C {sg13g2_pr/npn13G2.sym} -760 0 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} -560 0 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} -360 0 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} -160 0 0 0 {name=QA4 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 760 0 0 1 {name=QB1 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 560 0 0 1 {name=QB2 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 360 0 0 1 {name=QB3 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 160 0 0 1 {name=QB4 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} -680 0 0 1 {name=lA1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -480 0 0 1 {name=lA2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 0 0 1 {name=lA3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 0 0 1 {name=lA4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 0 0 0 {name=lB1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 0 0 0 {name=lB2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=lB3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 0 0 0 {name=lB4 sig_type=std_logic lab=VSS}
T {half A} -900 -200 0 0 0.4 0.4 {}
T {half B} 900 -200 0 1 0.4 0.4 {}
