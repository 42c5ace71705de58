v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 0 0 1 {name=p1 sim_pinnumber=1 lab=IN}
C {devices/iopin.sym} -600 100 0 1 {name=p2 sim_pinnumber=2 lab=OUT}
C {devices/iopin.sym} -600 200 0 1 {name=p3 sim_pinnumber=3 lab=VCC}
C {devices/iopin.sym} -600 300 0 1 {name=p4 sim_pinnumber=4 lab=VSS}
C {devices/iopin.sym} -600 400 0 1 {name=p5 sim_pinnumber=5 lab=TRIM0}
C {devices/iopin.sym} -600 500 0 1 {name=p6 sim_pinnumber=6 lab=TRIM1}
T {input stage and local loop} -100 -150 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=C2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2C model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=C2}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RE w=1e-6 l=4.55e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l13 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 600 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RC2 w=1e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l15 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 700 30 0 0 {name=l16 sig_type=std_logic lab=B1}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RD w=4e-6 l=5.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l17 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 800 30 0 0 {name=l18 sig_type=std_logic lab=D}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CD_1 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l19 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 900 30 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CD_2 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l147 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {follower and gain stage, Q3 of nine emitters} -100 250 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 20 370 0 1 {name=l21 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} -20 400 0 0 {name=l22 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l23 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 20 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=9}
C {devices/lab_pin.sym} 220 370 0 1 {name=l25 sig_type=std_logic lab=C3}
C {devices/lab_pin.sym} 180 400 0 0 {name=l26 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 220 430 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1100 400 0 0 {name=Q3C model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l57 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l58 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l59 sig_type=std_logic lab=C3}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1300 400 0 0 {name=RC3 w=2e-6 l=5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 370 0 0 {name=l61 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1300 430 0 0 {name=l62 sig_type=std_logic lab=GN}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RF w=2e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 370 0 0 {name=l63 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l64 sig_type=std_logic lab=X}
C {sg13g2_pr/cap_cmim.sym} 1500 400 0 0 {name=CF model=cap_cmim w=3.05e-6 l=3.05e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 370 0 0 {name=l65 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l66 sig_type=std_logic lab=X}
T {output follower outside the loop, collector rppd bypassed by CB5} 1650 250 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 1700 400 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l163 sig_type=std_logic lab=C5}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l164 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l165 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1900 400 0 0 {name=RC5_1 w=2e-6 l=4.75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1900 370 0 0 {name=l167 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1900 430 0 0 {name=l168 sig_type=std_logic lab=C5_1}
C {sg13g2_pr/rppd.sym} 1900 550 0 0 {name=RC5_2 w=2e-6 l=4.75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1900 520 0 0 {name=l275 sig_type=std_logic lab=C5_1}
C {devices/lab_pin.sym} 1900 580 0 0 {name=l276 sig_type=std_logic lab=C5}
C {sg13g2_pr/cap_cmim.sym} 2000 400 0 0 {name=CB5 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 370 0 0 {name=l169 sig_type=std_logic lab=C5}
C {devices/lab_pin.sym} 2000 430 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2100 400 0 0 {name=R5S w=2e-6 l=17e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 370 0 0 {name=l171 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2100 430 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {bias: Vbe over RR, mirrors and cascode stack} -100 650 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 770 0 1 {name=l67 sig_type=std_logic lab=CA1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l68 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 20 830 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 800 0 0 {name=QAD model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 770 0 1 {name=l71 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 180 800 0 0 {name=l72 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 220 830 0 1 {name=l73 sig_type=std_logic lab=CA1}
C {devices/lab_pin.sym} 220 800 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=RR w=0.5e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 770 0 0 {name=l75 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 400 830 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 800 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 770 0 1 {name=l77 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 580 800 0 0 {name=l78 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 620 830 0 1 {name=l79 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 620 800 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 800 0 0 {name=MPD model=sg13_hv_pmos spiceprefix=X w=40e-6 l=1e-6 ng=4 m=1}
C {devices/lab_pin.sym} 820 830 0 1 {name=l81 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 780 800 0 0 {name=l82 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 820 770 0 1 {name=l83 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 820 800 0 1 {name=l84 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 800 0 0 {name=MPA model=sg13_hv_pmos spiceprefix=X w=40e-6 l=1e-6 ng=4 m=1}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l85 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 980 800 0 0 {name=l86 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l87 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l88 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=MPS model=sg13_hv_pmos spiceprefix=X w=0.3e-6 l=20e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l89 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l91 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l92 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MPB model=sg13_hv_pmos spiceprefix=X w=40e-6 l=1e-6 ng=4 m=1}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l93 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l94 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l95 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l96 sig_type=std_logic lab=VCC}
C {sg13g2_pr/npn13G2.sym} 200 1100 0 0 {name=QNB model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l97 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l98 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l99 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 300 1200 0 0 {name=RNB w=1e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l101 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 1100 0 0 {name=Q4S model=npn13G2 spiceprefix=X Nx=6}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l103 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l104 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l105 sig_type=std_logic lab=E4S}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 500 1200 0 0 {name=R4S w=2e-6 l=2.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l107 sig_type=std_logic lab=E4S}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1100 0 0 {name=MPC model=sg13_hv_pmos spiceprefix=X w=20e-6 l=1e-6 ng=2 m=1}
C {devices/lab_pin.sym} 720 1130 0 1 {name=l109 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l110 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 720 1070 0 1 {name=l111 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 720 1100 0 1 {name=l112 sig_type=std_logic lab=VCC}
C {sg13g2_pr/npn13G2.sym} 900 1100 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l113 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l114 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 920 1130 0 1 {name=l115 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 920 1100 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1100 1100 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1120 1070 0 1 {name=l117 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l118 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1120 1130 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 1100 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {X feed, mirrored from the bias reference} -100 1350 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MPX model=sg13_hv_pmos spiceprefix=X w=35e-6 l=0.7e-6 ng=14 m=1}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l121 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l122 sig_type=std_logic lab=PX}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l123 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l124 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1500 0 0 {name=MPXD model=sg13_hv_pmos spiceprefix=X w=2.5e-6 l=0.7e-6 ng=1 m=1}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l125 sig_type=std_logic lab=PX}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l126 sig_type=std_logic lab=PX}
C {devices/lab_pin.sym} 220 1470 0 1 {name=l127 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 220 1500 0 1 {name=l128 sig_type=std_logic lab=VCC}
C {sg13g2_pr/cap_cmim.sym} 400 1500 0 0 {name=CPX model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l129 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 400 1530 0 0 {name=l130 sig_type=std_logic lab=PX}
T {QXM_1, QXM_2, QXD_1, QXD_2: one hbt_pair nx=1 units=2; RXD_1, RXD_2 and RXM_1 to RXM_3: one rppd_array of 1 by 3.3 um segments} -100 1400 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 600 1500 0 0 {name=QXM_1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l131 sig_type=std_logic lab=PX}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l132 sig_type=std_logic lab=XREF}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l133 sig_type=std_logic lab=EXM}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 1500 0 0 {name=QXM_2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 720 1470 0 1 {name=l149 sig_type=std_logic lab=PX}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l150 sig_type=std_logic lab=XREF}
C {devices/lab_pin.sym} 720 1530 0 1 {name=l151 sig_type=std_logic lab=EXM}
C {devices/lab_pin.sym} 720 1500 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 600 1700 0 0 {name=RXM_1 w=1e-6 l=3.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 1670 0 0 {name=l135 sig_type=std_logic lab=EXM}
C {devices/lab_pin.sym} 600 1730 0 0 {name=l136 sig_type=std_logic lab=EXM_1}
C {sg13g2_pr/rppd.sym} 700 1700 0 0 {name=RXM_2 w=1e-6 l=3.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 1670 0 0 {name=l153 sig_type=std_logic lab=EXM_1}
C {devices/lab_pin.sym} 700 1730 0 0 {name=l154 sig_type=std_logic lab=EXM_2}
C {sg13g2_pr/rppd.sym} 800 1700 0 0 {name=RXM_3 w=1e-6 l=3.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 1670 0 0 {name=l155 sig_type=std_logic lab=EXM_2}
C {devices/lab_pin.sym} 800 1730 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 900 1500 0 0 {name=QXD_1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 1470 0 1 {name=l137 sig_type=std_logic lab=XREF}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l138 sig_type=std_logic lab=XREF}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l139 sig_type=std_logic lab=EXD}
C {devices/lab_pin.sym} 920 1500 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 1500 0 0 {name=QXD_2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l157 sig_type=std_logic lab=XREF}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l158 sig_type=std_logic lab=XREF}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l159 sig_type=std_logic lab=EXD}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 900 1700 0 0 {name=RXD_1 w=1e-6 l=3.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 1670 0 0 {name=l141 sig_type=std_logic lab=EXD}
C {devices/lab_pin.sym} 900 1730 0 0 {name=l142 sig_type=std_logic lab=EXD_1}
C {sg13g2_pr/rppd.sym} 1000 1700 0 0 {name=RXD_2 w=1e-6 l=3.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 1670 0 0 {name=l161 sig_type=std_logic lab=EXD_1}
C {devices/lab_pin.sym} 1000 1730 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1500 0 0 {name=MPXR model=sg13_hv_pmos spiceprefix=X w=40e-6 l=1e-6 ng=4 m=1}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l143 sig_type=std_logic lab=XREF}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l144 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l145 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l146 sig_type=std_logic lab=VCC}
T {trim legs: rppd and cap_cmim from GN, sg13_hv_pmos switch at X, gate and n-well through rppd} -100 2050 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 400 2200 0 0 {name=CL0 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2170 0 0 {name=l179 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 400 2230 0 0 {name=l180 sig_type=std_logic lab=L0}
C {sg13g2_pr/cap_cmim.sym} 500 2200 0 0 {name=CL1 model=cap_cmim w=2.55e-6 l=2.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 2170 0 0 {name=l181 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 500 2230 0 0 {name=l182 sig_type=std_logic lab=L1}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 2200 0 0 {name=MS0 model=sg13_hv_pmos spiceprefix=X w=12e-6 l=0.45e-6 ng=2 m=1}
C {devices/lab_pin.sym} 720 2230 0 1 {name=l183 sig_type=std_logic lab=L0}
C {devices/lab_pin.sym} 680 2200 0 0 {name=l184 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 720 2170 0 1 {name=l185 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 720 2200 0 1 {name=l186 sig_type=std_logic lab=W}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2200 0 0 {name=MS1 model=sg13_hv_pmos spiceprefix=X w=24e-6 l=0.45e-6 ng=4 m=1}
C {devices/lab_pin.sym} 920 2230 0 1 {name=l187 sig_type=std_logic lab=L1}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l188 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 920 2170 0 1 {name=l189 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 920 2200 0 1 {name=l190 sig_type=std_logic lab=W}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=RL0_1 w=1e-6 l=5.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 2570 0 0 {name=l215 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 0 2630 0 0 {name=l216 sig_type=std_logic lab=L0_1}
C {sg13g2_pr/rppd.sym} 100 2600 0 0 {name=RL0_2 w=1e-6 l=5.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 2570 0 0 {name=l217 sig_type=std_logic lab=L0_1}
C {devices/lab_pin.sym} 100 2630 0 0 {name=l218 sig_type=std_logic lab=L0_2}
C {sg13g2_pr/rppd.sym} 200 2600 0 0 {name=RL0_3 w=1e-6 l=5.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 2570 0 0 {name=l219 sig_type=std_logic lab=L0_2}
C {devices/lab_pin.sym} 200 2630 0 0 {name=l220 sig_type=std_logic lab=L0_3}
C {sg13g2_pr/rppd.sym} 300 2600 0 0 {name=RL0_4 w=1e-6 l=5.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 2570 0 0 {name=l221 sig_type=std_logic lab=L0_3}
C {devices/lab_pin.sym} 300 2630 0 0 {name=l222 sig_type=std_logic lab=L0}
C {sg13g2_pr/rppd.sym} 400 2600 0 0 {name=RL1_1 w=1e-6 l=5.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 2570 0 0 {name=l223 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 400 2630 0 0 {name=l224 sig_type=std_logic lab=L1_1}
C {sg13g2_pr/rppd.sym} 500 2600 0 0 {name=RL1_2 w=1e-6 l=5.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 2570 0 0 {name=l225 sig_type=std_logic lab=L1_1}
C {devices/lab_pin.sym} 500 2630 0 0 {name=l226 sig_type=std_logic lab=L1}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=RG0_1 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l227 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l228 sig_type=std_logic lab=G0_1}
C {sg13g2_pr/rppd.sym} 100 2400 0 0 {name=RG0_2 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 2370 0 0 {name=l229 sig_type=std_logic lab=G0_1}
C {devices/lab_pin.sym} 100 2430 0 0 {name=l230 sig_type=std_logic lab=G0_2}
C {sg13g2_pr/rppd.sym} 200 2400 0 0 {name=RG0_3 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 2370 0 0 {name=l231 sig_type=std_logic lab=G0_2}
C {devices/lab_pin.sym} 200 2430 0 0 {name=l232 sig_type=std_logic lab=G0_3}
C {sg13g2_pr/rppd.sym} 300 2400 0 0 {name=RG0_4 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 2370 0 0 {name=l233 sig_type=std_logic lab=G0_3}
C {devices/lab_pin.sym} 300 2430 0 0 {name=l234 sig_type=std_logic lab=G0_4}
C {sg13g2_pr/rppd.sym} 400 2400 0 0 {name=RG0_5 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 2370 0 0 {name=l235 sig_type=std_logic lab=G0_4}
C {devices/lab_pin.sym} 400 2430 0 0 {name=l236 sig_type=std_logic lab=G0_5}
C {sg13g2_pr/rppd.sym} 500 2400 0 0 {name=RG0_6 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 2370 0 0 {name=l237 sig_type=std_logic lab=G0_5}
C {devices/lab_pin.sym} 500 2430 0 0 {name=l238 sig_type=std_logic lab=G0_6}
C {sg13g2_pr/rppd.sym} 600 2400 0 0 {name=RG0_7 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 2370 0 0 {name=l239 sig_type=std_logic lab=G0_6}
C {devices/lab_pin.sym} 600 2430 0 0 {name=l240 sig_type=std_logic lab=G0_7}
C {sg13g2_pr/rppd.sym} 700 2400 0 0 {name=RG0_8 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 2370 0 0 {name=l241 sig_type=std_logic lab=G0_7}
C {devices/lab_pin.sym} 700 2430 0 0 {name=l242 sig_type=std_logic lab=G0}
C {sg13g2_pr/rppd.sym} 800 2400 0 0 {name=RG1_1 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 2370 0 0 {name=l243 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 800 2430 0 0 {name=l244 sig_type=std_logic lab=G1_1}
C {sg13g2_pr/rppd.sym} 900 2400 0 0 {name=RG1_2 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 2370 0 0 {name=l245 sig_type=std_logic lab=G1_1}
C {devices/lab_pin.sym} 900 2430 0 0 {name=l246 sig_type=std_logic lab=G1_2}
C {sg13g2_pr/rppd.sym} 1000 2400 0 0 {name=RG1_3 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 2370 0 0 {name=l247 sig_type=std_logic lab=G1_2}
C {devices/lab_pin.sym} 1000 2430 0 0 {name=l248 sig_type=std_logic lab=G1_3}
C {sg13g2_pr/rppd.sym} 1100 2400 0 0 {name=RG1_4 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 2370 0 0 {name=l249 sig_type=std_logic lab=G1_3}
C {devices/lab_pin.sym} 1100 2430 0 0 {name=l250 sig_type=std_logic lab=G1_4}
C {sg13g2_pr/rppd.sym} 1200 2400 0 0 {name=RG1_5 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l251 sig_type=std_logic lab=G1_4}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=l252 sig_type=std_logic lab=G1_5}
C {sg13g2_pr/rppd.sym} 1300 2400 0 0 {name=RG1_6 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 2370 0 0 {name=l253 sig_type=std_logic lab=G1_5}
C {devices/lab_pin.sym} 1300 2430 0 0 {name=l254 sig_type=std_logic lab=G1_6}
C {sg13g2_pr/rppd.sym} 1400 2400 0 0 {name=RG1_7 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 2370 0 0 {name=l255 sig_type=std_logic lab=G1_6}
C {devices/lab_pin.sym} 1400 2430 0 0 {name=l256 sig_type=std_logic lab=G1_7}
C {sg13g2_pr/rppd.sym} 1500 2400 0 0 {name=RG1_8 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 2370 0 0 {name=l257 sig_type=std_logic lab=G1_7}
C {devices/lab_pin.sym} 1500 2430 0 0 {name=l258 sig_type=std_logic lab=G1}
C {sg13g2_pr/rppd.sym} 1600 2400 0 0 {name=RW_1 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 2370 0 0 {name=l259 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1600 2430 0 0 {name=l260 sig_type=std_logic lab=W_1}
C {sg13g2_pr/rppd.sym} 1700 2400 0 0 {name=RW_2 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 2370 0 0 {name=l261 sig_type=std_logic lab=W_1}
C {devices/lab_pin.sym} 1700 2430 0 0 {name=l262 sig_type=std_logic lab=W_2}
C {sg13g2_pr/rppd.sym} 1800 2400 0 0 {name=RW_3 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 2370 0 0 {name=l263 sig_type=std_logic lab=W_2}
C {devices/lab_pin.sym} 1800 2430 0 0 {name=l264 sig_type=std_logic lab=W_3}
C {sg13g2_pr/rppd.sym} 1900 2400 0 0 {name=RW_4 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1900 2370 0 0 {name=l265 sig_type=std_logic lab=W_3}
C {devices/lab_pin.sym} 1900 2430 0 0 {name=l266 sig_type=std_logic lab=W_4}
C {sg13g2_pr/rppd.sym} 2000 2400 0 0 {name=RW_5 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 2370 0 0 {name=l267 sig_type=std_logic lab=W_4}
C {devices/lab_pin.sym} 2000 2430 0 0 {name=l268 sig_type=std_logic lab=W_5}
C {sg13g2_pr/rppd.sym} 2100 2400 0 0 {name=RW_6 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 2370 0 0 {name=l269 sig_type=std_logic lab=W_5}
C {devices/lab_pin.sym} 2100 2430 0 0 {name=l270 sig_type=std_logic lab=W_6}
C {sg13g2_pr/rppd.sym} 2200 2400 0 0 {name=RW_7 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 2370 0 0 {name=l271 sig_type=std_logic lab=W_6}
C {devices/lab_pin.sym} 2200 2430 0 0 {name=l272 sig_type=std_logic lab=W_7}
C {sg13g2_pr/rppd.sym} 2300 2400 0 0 {name=RW_8 w=0.5e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 2370 0 0 {name=l273 sig_type=std_logic lab=W_7}
C {devices/lab_pin.sym} 2300 2430 0 0 {name=l274 sig_type=std_logic lab=W}
