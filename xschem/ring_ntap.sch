v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -140 -120 0 1 {name=p1 sim_pinnumber=1 lab=C}
C {devices/iopin.sym} -140 0 0 1 {name=p2 sim_pinnumber=2 lab=B}
C {devices/iopin.sym} -140 120 0 1 {name=p3 sim_pinnumber=3 lab=E}
C {devices/iopin.sym} 140 0 0 0 {name=p4 sim_pinnumber=4 lab=VSS}
C {devices/iopin.sym} 140 -120 0 0 {name=p5 sim_pinnumber=5 lab=VDD}
N -140 -120 20 -120 {lab=C}
N 20 -120 20 -30 {lab=C}
N -140 0 -20 0 {lab=B}
N -140 120 20 120 {lab=E}
N 20 30 20 120 {lab=E}
N 20 0 140 0 {lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
