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
C {sg13g2_pr/rppd.sym} 0 -60 0 0 {name=R1_1 w=0.5e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1_2 w=0.5e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/iopin.sym} 240 -120 0 1 {name=p3 sim_pinnumber=3 lab=R2A}
N 240 -120 240 -90 {lab=R2A}
C {devices/iopin.sym} 240 60 0 1 {name=p4 sim_pinnumber=4 lab=R2B}
N 240 30 240 60 {lab=R2B}
C {sg13g2_pr/rppd.sym} 240 -60 0 0 {name=R2_1 w=0.5e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=R2_2 w=0.5e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/iopin.sym} 480 -120 0 1 {name=p5 sim_pinnumber=5 lab=R3A}
N 480 -120 480 -90 {lab=R3A}
C {devices/iopin.sym} 480 60 0 1 {name=p6 sim_pinnumber=6 lab=R3B}
N 480 30 480 60 {lab=R3B}
C {sg13g2_pr/rppd.sym} 480 -60 0 0 {name=R3_1 w=0.5e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=R3_2 w=0.5e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/iopin.sym} 720 -120 0 1 {name=p7 sim_pinnumber=7 lab=R4A}
N 720 -120 720 -90 {lab=R4A}
C {devices/iopin.sym} 720 60 0 1 {name=p8 sim_pinnumber=8 lab=R4B}
N 720 30 720 60 {lab=R4B}
C {sg13g2_pr/rppd.sym} 720 -60 0 0 {name=R4_1 w=0.5e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R4_2 w=0.5e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/iopin.sym} -200 0 0 1 {name=p9 sim_pinnumber=9 lab=VSS}
