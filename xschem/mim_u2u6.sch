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
N 360 -60 360 -30 {lab=T2}
N 360 30 360 60 {lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C3 model=cap_cmim w=20.0e-6 l=20.0e-6 m=1 spiceprefix=X}
N 480 -60 480 -30 {lab=T2}
N 480 30 480 60 {lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C4 model=cap_cmim w=20.0e-6 l=20.0e-6 m=1 spiceprefix=X}
N 600 -60 600 -30 {lab=T2}
N 600 30 600 60 {lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C5 model=cap_cmim w=20.0e-6 l=20.0e-6 m=1 spiceprefix=X}
N 720 -60 720 -30 {lab=T2}
N 720 30 720 60 {lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C6 model=cap_cmim w=20.0e-6 l=20.0e-6 m=1 spiceprefix=X}
N 840 -60 840 -30 {lab=T2}
N 840 30 840 60 {lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C7 model=cap_cmim w=20.0e-6 l=20.0e-6 m=1 spiceprefix=X}
N 960 -60 960 -30 {lab=T2}
N 960 30 960 60 {lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C8 model=cap_cmim w=20.0e-6 l=20.0e-6 m=1 spiceprefix=X}
N -120 -60 120 -60 {lab=T1}
C {devices/iopin.sym} -120 -60 0 1 {name=p1 sim_pinnumber=1 lab=T1}
N 360 -60 360 -120 {lab=T2}
N 360 -120 1200 -120 {lab=T2}
N 360 -60 960 -60 {lab=T2}
C {devices/iopin.sym} 1200 -120 0 0 {name=p2 sim_pinnumber=2 lab=T2}
N -120 60 1080 60 {lab=BOT}
C {devices/iopin.sym} -120 60 0 1 {name=p3 sim_pinnumber=3 lab=BOT}
T {section 1} 0 -200 0 0 0.4 0.4 {}
T {section 2} 360 -260 0 0 0.4 0.4 {}
