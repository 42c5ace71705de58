v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XDUT"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 0 60 0 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=inout sim_pinnumber=1}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=inout sim_pinnumber=2}
B 5 -2.5 -62.5 2.5 -57.5 {name=VCC dir=inout sim_pinnumber=3}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=4}
B 5 -82.5 17.5 -77.5 22.5 {name=TRIM0 dir=inout sim_pinnumber=5}
B 5 -82.5 37.5 -77.5 42.5 {name=TRIM1 dir=inout sim_pinnumber=6}
T {IN} -55 -6 0 0 0.2 0.2 {}
T {TRIM0} -55 14 0 0 0.2 0.2 {}
T {TRIM1} -55 34 0 0 0.2 0.2 {}
T {OUT} 55 -6 0 1 0.2 0.2 {}
T {VCC} 4 -38 0 0 0.2 0.2 {}
T {VSS} 4 46 0 0 0.2 0.2 {}
T {@symname} -30 -30 0 0 0.25 0.25 {}
T {@name} 65 -60 0 0 0.2 0.2 {}
