* The cells of bench codes
* rgc_tia
.subckt rgc_tia IN OUT VCC VSS TRIM0 TRIM1
XQ1 X B1 IN VSS npn13G2 nx=1
XQ2 C2 IN VSS VSS npn13G2 nx=3
XQ2C B1 VCAS C2 VSS npn13G2 nx=1
XRE IN VSS VSS rppd w=1e-6 l=4.55e-6 m=1 b=0
XRC2 VCC B1 VSS rppd w=1e-6 l=10e-6 m=1 b=0
XRD B1 D VSS rppd w=4e-6 l=5.5e-6 m=1 b=0
XCD_1 D VSS cap_cmim w=16e-6 l=16e-6 m=1
XCD_2 D VSS cap_cmim w=16e-6 l=16e-6 m=1
XQ4 GN X B3 VSS npn13G2 nx=2
XQ3 C3 B3 VSS VSS npn13G2 nx=9
XQ3C GN VCAS C3 VSS npn13G2 nx=2
XRC3 VCC GN VSS rppd w=2e-6 l=5e-6 m=1 b=0
XRF GN X VSS rppd w=2e-6 l=4e-6 m=1 b=0
XCF GN X cap_cmim w=3.05e-6 l=3.05e-6 m=1
XQ5 C5 GN OUT VSS npn13G2 nx=2
XRC5 VCC C5 VSS rppd w=2e-6 l=8e-6 m=1 b=0
XCB5 C5 VSS cap_cmim w=22e-6 l=22e-6 m=1
XR5S OUT VSS VSS rppd w=2e-6 l=17e-6 m=1 b=0
XQA CA1 NA VSS VSS npn13G2 nx=1
XQAD CA CA CA1 VSS npn13G2 nx=1
XRR NA VSS VSS rppd w=0.5e-6 l=23e-6 m=1 b=0
XQB PG CA NA VSS npn13G2 nx=1
XMPD PG PG VCC VCC sg13_hv_pmos w=40e-6 l=1e-6 ng=4 m=1
XMPA CA PG VCC VCC sg13_hv_pmos w=40e-6 l=1e-6 ng=4 m=1
XMPS CA VSS VCC VCC sg13_hv_pmos w=0.3e-6 l=20e-6 ng=1 m=1
XMPB NB PG VCC VCC sg13_hv_pmos w=40e-6 l=1e-6 ng=4 m=1
XQNB NB NB ENB VSS npn13G2 nx=1
XRNB ENB VSS VSS rppd w=1e-6 l=8.2e-6 m=1 b=0
XQ4S B3 NB E4S VSS npn13G2 nx=6
XR4S E4S VSS VSS rppd w=2e-6 l=2.3e-6 m=1 b=0
XMPC VCAS PG VCC VCC sg13_hv_pmos w=20e-6 l=1e-6 ng=2 m=1
XQD1 VCAS VCAS N1 VSS npn13G2 nx=1
XQD2 N1 N1 VSS VSS npn13G2 nx=1
XMPX X PX VCC VCC sg13_hv_pmos w=35e-6 l=0.7e-6 ng=14 m=1
XMPXD PX PX VCC VCC sg13_hv_pmos w=2.5e-6 l=0.7e-6 ng=1 m=1
XCPX VCC PX cap_cmim w=30e-6 l=30e-6 m=1
XQXM_1 PX XREF EXM VSS npn13G2 nx=1
XQXM_2 PX XREF EXM VSS npn13G2 nx=1
XRXM_1 EXM EXM_1 VSS rppd w=1e-6 l=3.3e-6 m=1 b=0
XRXM_2 EXM_1 EXM_2 VSS rppd w=1e-6 l=3.3e-6 m=1 b=0
XRXM_3 EXM_2 VSS VSS rppd w=1e-6 l=3.3e-6 m=1 b=0
XQXD_1 XREF XREF EXD VSS npn13G2 nx=1
XQXD_2 XREF XREF EXD VSS npn13G2 nx=1
XRXD_1 EXD EXD_1 VSS rppd w=1e-6 l=3.3e-6 m=1 b=0
XRXD_2 EXD_1 VSS VSS rppd w=1e-6 l=3.3e-6 m=1 b=0
XMPXR XREF PG VCC VCC sg13_hv_pmos w=40e-6 l=1e-6 ng=4 m=1
XCL0 GN L0 cap_cmim w=1.8e-6 l=1.8e-6 m=1
XCL1 GN L1 cap_cmim w=2.55e-6 l=2.55e-6 m=1
XMS0 L0 G0 X W sg13_hv_pmos w=12e-6 l=0.45e-6 ng=2 m=1
XMS1 L1 G1 X W sg13_hv_pmos w=24e-6 l=0.45e-6 ng=4 m=1
XRL0_1 GN L0_1 VSS rppd w=1e-6 l=5.2e-6 m=1 b=0
XRL0_2 L0_1 L0_2 VSS rppd w=1e-6 l=5.2e-6 m=1 b=0
XRL0_3 L0_2 L0_3 VSS rppd w=1e-6 l=5.2e-6 m=1 b=0
XRL0_4 L0_3 L0 VSS rppd w=1e-6 l=5.2e-6 m=1 b=0
XRL1_1 GN L1_1 VSS rppd w=1e-6 l=5.2e-6 m=1 b=0
XRL1_2 L1_1 L1 VSS rppd w=1e-6 l=5.2e-6 m=1 b=0
XRG0_1 TRIM0 G0_1 VSS rppd w=0.5e-6 l=12.5e-6 m=1 b=0
XRG0_2 G0_1 G0_2 VSS rppd w=0.5e-6 l=12.5e-6 m=1 b=0
XRG0_3 G0_2 G0_3 VSS rppd w=0.5e-6 l=12.5e-6 m=1 b=0
XRG0_4 G0_3 G0_4 VSS rppd w=0.5e-6 l=12.5e-6 m=1 b=0
XRG0_5 G0_4 G0_5 VSS rppd w=0.5e-6 l=12.5e-6 m=1 b=0
XRG0_6 G0_5 G0_6 VSS rppd w=0.5e-6 l=12.5e-6 m=1 b=0
XRG0_7 G0_6 G0_7 VSS rppd w=0.5e-6 l=12.5e-6 m=1 b=0
XRG0_8 G0_7 G0 VSS rppd w=0.5e-6 l=12.5e-6 m=1 b=0
XRG1_1 TRIM1 G1_1 VSS rppd w=0.5e-6 l=12.5e-6 m=1 b=0
XRG1_2 G1_1 G1_2 VSS rppd w=0.5e-6 l=12.5e-6 m=1 b=0
XRG1_3 G1_2 G1_3 VSS rppd w=0.5e-6 l=12.5e-6 m=1 b=0
XRG1_4 G1_3 G1_4 VSS rppd w=0.5e-6 l=12.5e-6 m=1 b=0
XRG1_5 G1_4 G1_5 VSS rppd w=0.5e-6 l=12.5e-6 m=1 b=0
XRG1_6 G1_5 G1_6 VSS rppd w=0.5e-6 l=12.5e-6 m=1 b=0
XRG1_7 G1_6 G1_7 VSS rppd w=0.5e-6 l=12.5e-6 m=1 b=0
XRG1_8 G1_7 G1 VSS rppd w=0.5e-6 l=12.5e-6 m=1 b=0
XRW_1 VCC W_1 VSS rppd w=0.5e-6 l=12.5e-6 m=1 b=0
XRW_2 W_1 W_2 VSS rppd w=0.5e-6 l=12.5e-6 m=1 b=0
XRW_3 W_2 W_3 VSS rppd w=0.5e-6 l=12.5e-6 m=1 b=0
XRW_4 W_3 W_4 VSS rppd w=0.5e-6 l=12.5e-6 m=1 b=0
XRW_5 W_4 W_5 VSS rppd w=0.5e-6 l=12.5e-6 m=1 b=0
XRW_6 W_5 W_6 VSS rppd w=0.5e-6 l=12.5e-6 m=1 b=0
XRW_7 W_6 W_7 VSS rppd w=0.5e-6 l=12.5e-6 m=1 b=0
XRW_8 W_7 W VSS rppd w=0.5e-6 l=12.5e-6 m=1 b=0
CEST_IN IN VSS 7.28f
CEST_X X VSS 18.33f
CEST_B1 B1 VSS 9.23f
CEST_C2 C2 VSS 6.5f
CEST_B3 B3 VSS 24.18f
CEST_C3 C3 VSS 16.9f
CEST_GN GN VSS 13.78f
CEST_VCAS VCAS VSS 22.62f
CEST_OUT OUT VSS 15f
.ends rgc_tia
