** small core for the X feed variant writer
.subckt rgc_tia IN OUT VCC VSS TRIM0 TRIM1
*.PININFO IN:B OUT:B VCC:B VSS:B TRIM0:B TRIM1:B
XQ1 X B1 IN VSS npn13G2 Nx=1
XRC2 VCC B1 VSS rppd w=1e-6 l=10e-6 m=1 b=0
XRE IN VSS VSS rppd w=1e-6 l=4.6e-6 m=1 b=0
XQ4 GN X B3 VSS npn13G2 Nx=2
XRF GN X VSS rppd w=2e-6 l=4e-6 m=1 b=0
XQ5 C5 GN OUT VSS npn13G2 Nx=2
XRC5 VCC C5 VSS rppd w=2e-6 l=7e-6 m=1 b=0
XR5S OUT VSS VSS rppd w=2e-6 l=15e-6 m=1 b=0
XRL0 GN L0 VSS rppd w=1e-6 l=20.8e-6 m=1 b=0
XCL0 GN L0 cap_cmim w=1.8e-6 l=1.8e-6 m=1
XMS0 L0 G0 X W sg13_hv_pmos w=12e-6 l=0.45e-6 ng=2 m=1
XRG0 TRIM0 G0 VSS rppd w=0.5e-6 l=100e-6 m=1 b=0
XRL1 GN L1 VSS rppd w=1e-6 l=10.4e-6 m=1 b=0
XCL1 GN L1 cap_cmim w=2.55e-6 l=2.55e-6 m=1
XMS1 L1 G1 X W sg13_hv_pmos w=24e-6 l=0.45e-6 ng=4 m=1
XRG1 TRIM1 G1 VSS rppd w=0.5e-6 l=100e-6 m=1 b=0
XRW VCC W VSS rppd w=0.5e-6 l=100e-6 m=1 b=0
XMPD PG PG VCC VCC sg13_hv_pmos w=40e-6 l=1e-6 ng=4 m=1
XQB PG B3 VSS VSS npn13G2 Nx=1
XMPX X PX VCC VCC sg13_hv_pmos w=35e-6 l=0.7e-6
+ ng=14 m=1
XMPXD PX PX VCC VCC sg13_hv_pmos w=2.5e-6 l=0.7e-6 ng=1 m=1
XCPX VCC PX cap_cmim w=30e-6 l=30e-6 m=1
XQXM_1 PX XREF EXM VSS npn13G2 Nx=1
XQXM_2 PX XREF EXM VSS npn13G2 Nx=1
XRXM_1 EXM EXM_1 VSS rppd w=1e-6 l=3.3e-6 m=1 b=0
XRXM_2 EXM_1 VSS VSS rppd w=1e-6 l=3.3e-6 m=1 b=0
XQXD_1 XREF XREF EXD VSS npn13G2 Nx=1
XQXD_2 XREF XREF EXD VSS npn13G2 Nx=1
XRXD EXD VSS VSS rppd w=1e-6 l=6.6e-6 m=1 b=0
XMPXR XREF PG VCC VCC sg13_hv_pmos w=40e-6 l=1e-6 ng=4 m=1
.ends
