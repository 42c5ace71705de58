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
XRC1 VCC X VSS rppd w=2e-6 l=10.23e-6 m=1 b=0
.ends
