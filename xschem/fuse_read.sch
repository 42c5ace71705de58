v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 0 0 1 {name=p1 sim_pinnumber=1 lab=VCC}
C {devices/iopin.sym} -600 60 0 1 {name=p2 sim_pinnumber=2 lab=VSS}
C {devices/iopin.sym} -600 120 0 1 {name=p3 sim_pinnumber=3 lab=FS0}
C {devices/iopin.sym} -600 180 0 1 {name=p4 sim_pinnumber=4 lab=FS1}
C {devices/iopin.sym} -600 240 0 1 {name=p5 sim_pinnumber=5 lab=F0}
C {devices/iopin.sym} -600 300 0 1 {name=p6 sim_pinnumber=6 lab=F1}
C {devices/iopin.sym} -600 360 0 1 {name=p7 sim_pinnumber=7 lab=TRIM0}
C {devices/iopin.sym} -600 420 0 1 {name=p8 sim_pinnumber=8 lab=TRIM1}
C {devices/iopin.sym} -600 480 0 1 {name=p9 sim_pinnumber=9 lab=TRIMB0}
C {devices/iopin.sym} -600 540 0 1 {name=p10 sim_pinnumber=10 lab=TRIMB1}
T {power-on detector: trips when VCC exceeds one NMOS and one PMOS threshold} -100 -150 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPR model=sg13_hv_pmos spiceprefix=X w=0.3e-6 l=80e-6 ng=1 m=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MND model=sg13_hv_nmos spiceprefix=X w=4e-6 l=4e-6 ng=1 m=1}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MS model=sg13_hv_pmos spiceprefix=X w=1e-6 l=33e-6 ng=1 m=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNK model=sg13_hv_nmos spiceprefix=X w=4e-6 l=4e-6 ng=1 m=1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP1 model=sg13_hv_pmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MN1 model=sg13_hv_nmos spiceprefix=X w=0.5e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP2 model=sg13_hv_pmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l25 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l27 sig_type=std_logic lab=porb}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X w=0.5e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l29 sig_type=std_logic lab=porb}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=CN1 model=sg13_hv_nmos spiceprefix=X w=2e-6 l=2e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l325 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l326 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l327 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l328 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=CX0 model=sg13_hv_nmos spiceprefix=X w=1e-6 l=1e-6 ng=1 m=1}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l329 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l330 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l331 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l332 sig_type=std_logic lab=VSS}
T {firing delay} -100 150 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MC1 model=sg13_hv_pmos spiceprefix=X w=0.3e-6 l=20e-6 ng=1 m=1}
C {devices/lab_pin.sym} 20 270 0 1 {name=l33 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 20 330 0 1 {name=l35 sig_type=std_logic lab=d1n}
C {devices/lab_pin.sym} 20 300 0 1 {name=l36 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=MR1 model=sg13_hv_nmos spiceprefix=X w=0.5e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 220 270 0 1 {name=l37 sig_type=std_logic lab=d1n}
C {devices/lab_pin.sym} 180 300 0 0 {name=l38 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 220 330 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 300 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=CAP1 model=sg13_hv_nmos spiceprefix=X w=5e-6 l=5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 420 270 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 300 0 0 {name=l42 sig_type=std_logic lab=d1n}
C {devices/lab_pin.sym} 420 330 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=MP3 model=sg13_hv_pmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 620 270 0 1 {name=l45 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 580 300 0 0 {name=l46 sig_type=std_logic lab=d1n}
C {devices/lab_pin.sym} 620 330 0 1 {name=l47 sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 620 300 0 1 {name=l48 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MN3 model=sg13_hv_nmos spiceprefix=X w=0.5e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 820 270 0 1 {name=l49 sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 780 300 0 0 {name=l50 sig_type=std_logic lab=d1n}
C {devices/lab_pin.sym} 820 330 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 300 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 300 0 0 {name=MP4 model=sg13_hv_pmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l53 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 980 300 0 0 {name=l54 sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l55 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l56 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MN4 model=sg13_hv_nmos spiceprefix=X w=0.5e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l57 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l58 sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {end of the read} -100 450 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MC2 model=sg13_hv_pmos spiceprefix=X w=0.3e-6 l=40e-6 ng=1 m=1}
C {devices/lab_pin.sym} 20 570 0 1 {name=l61 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} -20 600 0 0 {name=l62 sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 20 630 0 1 {name=l63 sig_type=std_logic lab=d2n}
C {devices/lab_pin.sym} 20 600 0 1 {name=l64 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MR2 model=sg13_hv_nmos spiceprefix=X w=0.5e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 220 570 0 1 {name=l65 sig_type=std_logic lab=d2n}
C {devices/lab_pin.sym} 180 600 0 0 {name=l66 sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 220 630 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 600 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=CAP2 model=sg13_hv_nmos spiceprefix=X w=5e-6 l=5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 420 570 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 600 0 0 {name=l70 sig_type=std_logic lab=d2n}
C {devices/lab_pin.sym} 420 630 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 600 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MP5 model=sg13_hv_pmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 620 570 0 1 {name=l73 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 580 600 0 0 {name=l74 sig_type=std_logic lab=d2n}
C {devices/lab_pin.sym} 620 630 0 1 {name=l75 sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 620 600 0 1 {name=l76 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MN5 model=sg13_hv_nmos spiceprefix=X w=0.5e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 820 570 0 1 {name=l77 sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 780 600 0 0 {name=l78 sig_type=std_logic lab=d2n}
C {devices/lab_pin.sym} 820 630 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 600 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {fire from d1 to d2} -100 750 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MP6 model=sg13_hv_pmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 20 870 0 1 {name=l81 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} -20 900 0 0 {name=l82 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 930 0 1 {name=l83 sig_type=std_logic lab=fireb}
C {devices/lab_pin.sym} 20 900 0 1 {name=l84 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 900 0 0 {name=MP7 model=sg13_hv_pmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 220 870 0 1 {name=l85 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 180 900 0 0 {name=l86 sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 220 930 0 1 {name=l87 sig_type=std_logic lab=fireb}
C {devices/lab_pin.sym} 220 900 0 1 {name=l88 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MN6 model=sg13_hv_nmos spiceprefix=X w=2e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 420 870 0 1 {name=l89 sig_type=std_logic lab=fireb}
C {devices/lab_pin.sym} 380 900 0 0 {name=l90 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 420 930 0 1 {name=l91 sig_type=std_logic lab=s6}
C {devices/lab_pin.sym} 420 900 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 900 0 0 {name=MN7 model=sg13_hv_nmos spiceprefix=X w=2e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 620 870 0 1 {name=l93 sig_type=std_logic lab=s6}
C {devices/lab_pin.sym} 580 900 0 0 {name=l94 sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 620 930 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 900 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 900 0 0 {name=MP8 model=sg13_hv_pmos spiceprefix=X w=4e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 820 870 0 1 {name=l97 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 780 900 0 0 {name=l98 sig_type=std_logic lab=fireb}
C {devices/lab_pin.sym} 820 930 0 1 {name=l99 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 820 900 0 1 {name=l100 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 900 0 0 {name=MN8 model=sg13_hv_nmos spiceprefix=X w=2e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l101 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 980 900 0 0 {name=l102 sig_type=std_logic lab=fireb}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {read enable, active low from porb to d2} -100 1050 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MP9 model=sg13_hv_pmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l105 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l106 sig_type=std_logic lab=porb}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l107 sig_type=std_logic lab=ren}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l108 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1200 0 0 {name=MP10 model=sg13_hv_pmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l109 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l110 sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l111 sig_type=std_logic lab=ren}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l112 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MN9 model=sg13_hv_nmos spiceprefix=X w=4e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l113 sig_type=std_logic lab=ren}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l114 sig_type=std_logic lab=porb}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l115 sig_type=std_logic lab=s9}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=MN10 model=sg13_hv_nmos spiceprefix=X w=4e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l117 sig_type=std_logic lab=s9}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l118 sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=MP11 model=sg13_hv_pmos spiceprefix=X w=4e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l121 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l122 sig_type=std_logic lab=ren}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l123 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l124 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1200 0 0 {name=MN11 model=sg13_hv_nmos spiceprefix=X w=2e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l125 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l126 sig_type=std_logic lab=ren}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {bit 0 sense path} -100 1350 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MHA0 model=sg13_hv_pmos spiceprefix=X w=20e-6 l=0.45e-6 ng=2 m=1}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l129 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l130 sig_type=std_logic lab=ren}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l131 sig_type=std_logic lab=FS0}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l132 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1500 0 0 {name=MHB0 model=sg13_hv_pmos spiceprefix=X w=20e-6 l=0.45e-6 ng=2 m=1}
C {devices/lab_pin.sym} 220 1470 0 1 {name=l133 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l134 sig_type=std_logic lab=ren}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l135 sig_type=std_logic lab=fr0}
C {devices/lab_pin.sym} 220 1500 0 1 {name=l136 sig_type=std_logic lab=VCC}
C {sg13g2_pr/rppd.sym} 400 1500 0 0 {name=RR0 w=1e-6 l=1.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l137 sig_type=std_logic lab=fr0}
C {devices/lab_pin.sym} 400 1530 0 0 {name=l138 sig_type=std_logic lab=b0}
C {sg13g2_pr/rppd.sym} 600 1500 0 0 {name=RLA0 w=1e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l139 sig_type=std_logic lab=F0}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l140 sig_type=std_logic lab=la0}
C {sg13g2_pr/rppd.sym} 800 1500 0 0 {name=RLB0 w=1e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l141 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l142 sig_type=std_logic lab=lb0}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1500 0 0 {name=MSA0 model=sg13_hv_nmos spiceprefix=X w=10e-6 l=0.45e-6 ng=2 m=1}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l143 sig_type=std_logic lab=la0}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l144 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1500 0 0 {name=MSB0 model=sg13_hv_nmos spiceprefix=X w=10e-6 l=0.45e-6 ng=2 m=1}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l147 sig_type=std_logic lab=lb0}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l148 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {bit 0 sense latch} -100 1650 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MT0 model=sg13_hv_nmos spiceprefix=X w=4e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l151 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l152 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1800 0 0 {name=MI0A model=sg13_hv_nmos spiceprefix=X w=4e-6 l=1e-6 ng=1 m=1}
C {devices/lab_pin.sym} 220 1770 0 1 {name=l155 sig_type=std_logic lab=sx0}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l156 sig_type=std_logic lab=F0}
C {devices/lab_pin.sym} 220 1830 0 1 {name=l157 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 220 1800 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1800 0 0 {name=MI0B model=sg13_hv_nmos spiceprefix=X w=4e-6 l=1e-6 ng=1 m=1}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l159 sig_type=std_logic lab=sy0}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l160 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l161 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1800 0 0 {name=MX0A model=sg13_hv_nmos spiceprefix=X w=2e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 620 1770 0 1 {name=l163 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l164 sig_type=std_logic lab=op0}
C {devices/lab_pin.sym} 620 1830 0 1 {name=l165 sig_type=std_logic lab=sx0}
C {devices/lab_pin.sym} 620 1800 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1800 0 0 {name=MX0B model=sg13_hv_nmos spiceprefix=X w=2e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l167 sig_type=std_logic lab=op0}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l168 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l169 sig_type=std_logic lab=sy0}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1800 0 0 {name=MQ0A model=sg13_hv_pmos spiceprefix=X w=2e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1020 1770 0 1 {name=l171 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l172 sig_type=std_logic lab=op0}
C {devices/lab_pin.sym} 1020 1830 0 1 {name=l173 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 1020 1800 0 1 {name=l174 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1800 0 0 {name=MQ0B model=sg13_hv_pmos spiceprefix=X w=2e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l175 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l176 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l177 sig_type=std_logic lab=op0}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l178 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1800 0 0 {name=MR0A model=sg13_hv_pmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1420 1770 0 1 {name=l179 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l180 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 1420 1830 0 1 {name=l181 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 1420 1800 0 1 {name=l182 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1800 0 0 {name=MR0B model=sg13_hv_pmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l183 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l184 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l185 sig_type=std_logic lab=op0}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l186 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1800 0 0 {name=MR0C model=sg13_hv_pmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1820 1770 0 1 {name=l187 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l188 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 1820 1830 0 1 {name=l189 sig_type=std_logic lab=sx0}
C {devices/lab_pin.sym} 1820 1800 0 1 {name=l190 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1800 0 0 {name=MR0D model=sg13_hv_pmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=l191 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l192 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=l193 sig_type=std_logic lab=sy0}
C {devices/lab_pin.sym} 2020 1800 0 1 {name=l194 sig_type=std_logic lab=VCC}
T {bit 0 output latch: on low sets TRIMB high, op low sets TRIM high} -100 1950 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=MS0A model=sg13_hv_pmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l195 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l196 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l197 sig_type=std_logic lab=TRIMB0}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l198 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2100 0 0 {name=MS0B model=sg13_hv_pmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 220 2070 0 1 {name=l199 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 180 2100 0 0 {name=l200 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 220 2130 0 1 {name=l201 sig_type=std_logic lab=TRIMB0}
C {devices/lab_pin.sym} 220 2100 0 1 {name=l202 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2100 0 0 {name=MS0C model=sg13_hv_nmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 420 2070 0 1 {name=l203 sig_type=std_logic lab=TRIMB0}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l204 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 420 2130 0 1 {name=l205 sig_type=std_logic lab=u0}
C {devices/lab_pin.sym} 420 2100 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2100 0 0 {name=MS0D model=sg13_hv_nmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 620 2070 0 1 {name=l207 sig_type=std_logic lab=u0}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l208 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 620 2130 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 2100 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2100 0 0 {name=MS0E model=sg13_hv_pmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 820 2070 0 1 {name=l211 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l212 sig_type=std_logic lab=op0}
C {devices/lab_pin.sym} 820 2130 0 1 {name=l213 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 820 2100 0 1 {name=l214 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2100 0 0 {name=MS0F model=sg13_hv_pmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1020 2070 0 1 {name=l215 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 980 2100 0 0 {name=l216 sig_type=std_logic lab=TRIMB0}
C {devices/lab_pin.sym} 1020 2130 0 1 {name=l217 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1020 2100 0 1 {name=l218 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2100 0 0 {name=MS0G model=sg13_hv_nmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1220 2070 0 1 {name=l219 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l220 sig_type=std_logic lab=op0}
C {devices/lab_pin.sym} 1220 2130 0 1 {name=l221 sig_type=std_logic lab=v0}
C {devices/lab_pin.sym} 1220 2100 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2100 0 0 {name=MS0H model=sg13_hv_nmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1420 2070 0 1 {name=l223 sig_type=std_logic lab=v0}
C {devices/lab_pin.sym} 1380 2100 0 0 {name=l224 sig_type=std_logic lab=TRIMB0}
C {devices/lab_pin.sym} 1420 2130 0 1 {name=l225 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 2100 0 1 {name=l226 sig_type=std_logic lab=VSS}
T {bit 1 sense path} -100 2250 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MHA1 model=sg13_hv_pmos spiceprefix=X w=20e-6 l=0.45e-6 ng=2 m=1}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l227 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l228 sig_type=std_logic lab=ren}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l229 sig_type=std_logic lab=FS1}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l230 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2400 0 0 {name=MHB1 model=sg13_hv_pmos spiceprefix=X w=20e-6 l=0.45e-6 ng=2 m=1}
C {devices/lab_pin.sym} 220 2370 0 1 {name=l231 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l232 sig_type=std_logic lab=ren}
C {devices/lab_pin.sym} 220 2430 0 1 {name=l233 sig_type=std_logic lab=fr1}
C {devices/lab_pin.sym} 220 2400 0 1 {name=l234 sig_type=std_logic lab=VCC}
C {sg13g2_pr/rppd.sym} 400 2400 0 0 {name=RR1 w=1e-6 l=1.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 2370 0 0 {name=l235 sig_type=std_logic lab=fr1}
C {devices/lab_pin.sym} 400 2430 0 0 {name=l236 sig_type=std_logic lab=b1}
C {sg13g2_pr/rppd.sym} 600 2400 0 0 {name=RLA1 w=1e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 2370 0 0 {name=l237 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 600 2430 0 0 {name=l238 sig_type=std_logic lab=la1}
C {sg13g2_pr/rppd.sym} 800 2400 0 0 {name=RLB1 w=1e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 2370 0 0 {name=l239 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 800 2430 0 0 {name=l240 sig_type=std_logic lab=lb1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2400 0 0 {name=MSA1 model=sg13_hv_nmos spiceprefix=X w=10e-6 l=0.45e-6 ng=2 m=1}
C {devices/lab_pin.sym} 1020 2370 0 1 {name=l241 sig_type=std_logic lab=la1}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l242 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 1020 2430 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 2400 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2400 0 0 {name=MSB1 model=sg13_hv_nmos spiceprefix=X w=10e-6 l=0.45e-6 ng=2 m=1}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l245 sig_type=std_logic lab=lb1}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l246 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {bit 1 sense latch} -100 2550 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2700 0 0 {name=MT1 model=sg13_hv_nmos spiceprefix=X w=4e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l249 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l250 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2700 0 0 {name=MI1A model=sg13_hv_nmos spiceprefix=X w=4e-6 l=1e-6 ng=1 m=1}
C {devices/lab_pin.sym} 220 2670 0 1 {name=l253 sig_type=std_logic lab=sx1}
C {devices/lab_pin.sym} 180 2700 0 0 {name=l254 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 220 2730 0 1 {name=l255 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 220 2700 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2700 0 0 {name=MI1B model=sg13_hv_nmos spiceprefix=X w=4e-6 l=1e-6 ng=1 m=1}
C {devices/lab_pin.sym} 420 2670 0 1 {name=l257 sig_type=std_logic lab=sy1}
C {devices/lab_pin.sym} 380 2700 0 0 {name=l258 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 420 2730 0 1 {name=l259 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 420 2700 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2700 0 0 {name=MX1A model=sg13_hv_nmos spiceprefix=X w=2e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 620 2670 0 1 {name=l261 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 580 2700 0 0 {name=l262 sig_type=std_logic lab=op1}
C {devices/lab_pin.sym} 620 2730 0 1 {name=l263 sig_type=std_logic lab=sx1}
C {devices/lab_pin.sym} 620 2700 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2700 0 0 {name=MX1B model=sg13_hv_nmos spiceprefix=X w=2e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 820 2670 0 1 {name=l265 sig_type=std_logic lab=op1}
C {devices/lab_pin.sym} 780 2700 0 0 {name=l266 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 820 2730 0 1 {name=l267 sig_type=std_logic lab=sy1}
C {devices/lab_pin.sym} 820 2700 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2700 0 0 {name=MQ1A model=sg13_hv_pmos spiceprefix=X w=2e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1020 2670 0 1 {name=l269 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 980 2700 0 0 {name=l270 sig_type=std_logic lab=op1}
C {devices/lab_pin.sym} 1020 2730 0 1 {name=l271 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 1020 2700 0 1 {name=l272 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2700 0 0 {name=MQ1B model=sg13_hv_pmos spiceprefix=X w=2e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1220 2670 0 1 {name=l273 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=l274 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 1220 2730 0 1 {name=l275 sig_type=std_logic lab=op1}
C {devices/lab_pin.sym} 1220 2700 0 1 {name=l276 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2700 0 0 {name=MR1A model=sg13_hv_pmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1420 2670 0 1 {name=l277 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1380 2700 0 0 {name=l278 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 1420 2730 0 1 {name=l279 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 1420 2700 0 1 {name=l280 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2700 0 0 {name=MR1B model=sg13_hv_pmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1620 2670 0 1 {name=l281 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1580 2700 0 0 {name=l282 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 1620 2730 0 1 {name=l283 sig_type=std_logic lab=op1}
C {devices/lab_pin.sym} 1620 2700 0 1 {name=l284 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2700 0 0 {name=MR1C model=sg13_hv_pmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1820 2670 0 1 {name=l285 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1780 2700 0 0 {name=l286 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 1820 2730 0 1 {name=l287 sig_type=std_logic lab=sx1}
C {devices/lab_pin.sym} 1820 2700 0 1 {name=l288 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2700 0 0 {name=MR1D model=sg13_hv_pmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 2020 2670 0 1 {name=l289 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1980 2700 0 0 {name=l290 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 2020 2730 0 1 {name=l291 sig_type=std_logic lab=sy1}
C {devices/lab_pin.sym} 2020 2700 0 1 {name=l292 sig_type=std_logic lab=VCC}
T {bit 1 output latch: on low sets TRIMB high, op low sets TRIM high} -100 2850 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3000 0 0 {name=MS1A model=sg13_hv_pmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l293 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l294 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l295 sig_type=std_logic lab=TRIMB1}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l296 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 3000 0 0 {name=MS1B model=sg13_hv_pmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 220 2970 0 1 {name=l297 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 180 3000 0 0 {name=l298 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 220 3030 0 1 {name=l299 sig_type=std_logic lab=TRIMB1}
C {devices/lab_pin.sym} 220 3000 0 1 {name=l300 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3000 0 0 {name=MS1C model=sg13_hv_nmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 420 2970 0 1 {name=l301 sig_type=std_logic lab=TRIMB1}
C {devices/lab_pin.sym} 380 3000 0 0 {name=l302 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 420 3030 0 1 {name=l303 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 420 3000 0 1 {name=l304 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3000 0 0 {name=MS1D model=sg13_hv_nmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 620 2970 0 1 {name=l305 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 580 3000 0 0 {name=l306 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 620 3030 0 1 {name=l307 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 3000 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 3000 0 0 {name=MS1E model=sg13_hv_pmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 820 2970 0 1 {name=l309 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 780 3000 0 0 {name=l310 sig_type=std_logic lab=op1}
C {devices/lab_pin.sym} 820 3030 0 1 {name=l311 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 820 3000 0 1 {name=l312 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 3000 0 0 {name=MS1F model=sg13_hv_pmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1020 2970 0 1 {name=l313 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 980 3000 0 0 {name=l314 sig_type=std_logic lab=TRIMB1}
C {devices/lab_pin.sym} 1020 3030 0 1 {name=l315 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1020 3000 0 1 {name=l316 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3000 0 0 {name=MS1G model=sg13_hv_nmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1220 2970 0 1 {name=l317 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l318 sig_type=std_logic lab=op1}
C {devices/lab_pin.sym} 1220 3030 0 1 {name=l319 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 1220 3000 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 3000 0 0 {name=MS1H model=sg13_hv_nmos spiceprefix=X w=1e-6 l=0.5e-6 ng=1 m=1}
C {devices/lab_pin.sym} 1420 2970 0 1 {name=l321 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 1380 3000 0 0 {name=l322 sig_type=std_logic lab=TRIMB1}
C {devices/lab_pin.sym} 1420 3030 0 1 {name=l323 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 3000 0 1 {name=l324 sig_type=std_logic lab=VSS}
