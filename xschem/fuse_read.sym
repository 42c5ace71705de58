v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XDUT"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VCC dir=inout sim_pinnumber=1}
T {VCC} -55 -56 0 0 0.2 0.2 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VSS dir=inout sim_pinnumber=2}
T {VSS} -55 -36 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=FS0 dir=inout sim_pinnumber=3}
T {FS0} -55 -16 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=F0 dir=inout sim_pinnumber=5}
T {F0} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=FS1 dir=inout sim_pinnumber=4}
T {FS1} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=F1 dir=inout sim_pinnumber=6}
T {F1} -55 44 0 0 0.2 0.2 {}
L 4 60 -50 80 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=TRIM0 dir=inout sim_pinnumber=7}
T {TRIM0} 55 -56 0 1 0.2 0.2 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=TRIMB0 dir=inout sim_pinnumber=9}
T {TRIMB0} 55 -36 0 1 0.2 0.2 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=TRIM1 dir=inout sim_pinnumber=8}
T {TRIM1} 55 -16 0 1 0.2 0.2 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=TRIMB1 dir=inout sim_pinnumber=10}
T {TRIMB1} 55 4 0 1 0.2 0.2 {}
T {@symname} -30 -65 0 0 0.25 0.25 {}
T {@name} 65 -90 0 0 0.2 0.2 {}
