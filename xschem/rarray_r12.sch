v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -120 0 1 {name=p1 sim_pinnumber=1 lab=R1A}
N 0 -120 0 -90 {lab=R1A}
C {devices/iopin.sym} 0 60 0 1 {name=p2 sim_pinnumber=2 lab=R1B}
N 0 30 0 60 {lab=R1B}
C {sg13g2_pr/rppd.sym} 0 -60 0 0 {name=R1_1 w=1e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1_2 w=1e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/iopin.sym} 240 -120 0 1 {name=p3 sim_pinnumber=3 lab=R2A}
N 240 -120 240 -90 {lab=R2A}
C {devices/iopin.sym} 240 180 0 1 {name=p4 sim_pinnumber=4 lab=R2B}
N 240 150 240 180 {lab=R2B}
C {sg13g2_pr/rppd.sym} 240 -60 0 0 {name=R2_1 w=1e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=R2_2 w=1e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 240 60 0 0 {name=R2_3 w=1e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 240 120 0 0 {name=R2_4 w=1e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/iopin.sym} -200 0 0 1 {name=p5 sim_pinnumber=5 lab=VSS}
