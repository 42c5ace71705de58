v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -60 0 -30 {lab=T1}
N 0 30 0 60 {lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=20.0e-6 l=20.0e-6 m=1 spiceprefix=X}
N 120 -60 120 -30 {lab=T1}
N 120 30 120 60 {lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C2 model=cap_cmim w=20.0e-6 l=20.0e-6 m=1 spiceprefix=X}
N 240 -60 240 -30 {lab=T1}
N 240 30 240 60 {lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C3 model=cap_cmim w=20.0e-6 l=20.0e-6 m=1 spiceprefix=X}
N 360 -60 360 -30 {lab=T1}
N 360 30 360 60 {lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C4 model=cap_cmim w=20.0e-6 l=20.0e-6 m=1 spiceprefix=X}
N -120 -60 360 -60 {lab=T1}
C {devices/iopin.sym} -120 -60 0 1 {name=p1 sim_pinnumber=1 lab=T1}
N -120 60 480 60 {lab=BOT}
C {devices/iopin.sym} -120 60 0 1 {name=p2 sim_pinnumber=2 lab=BOT}
T {section 1} 0 -200 0 0 0.4 0.4 {}
