v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -140 -120 0 1 {name=p1 sim_pinnumber=1 lab=A}
C {devices/iopin.sym} -140 120 0 1 {name=p2 sim_pinnumber=2 lab=B}
N -140 -120 0 -120 {lab=A}
N 0 -120 0 -30 {lab=A}
N -140 120 0 120 {lab=B}
N 0 30 0 120 {lab=B}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=2.0e-6 model=rsil body=sub! spiceprefix=X b=0 m=1}
