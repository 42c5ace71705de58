** small core for the X feed variant writer
.subckt rgc_tia IN OUT VCC VSS
*.PININFO IN:B OUT:B VCC:B VSS:B
XQ1 X B1 IN VSS npn13G2 Nx=1
XRC2 VCC B1 VSS rppd w=1e-6 l=10e-6 m=1 b=0
XRE IN VSS VSS rppd w=1e-6 l=4.6e-6 m=1 b=0
XQ4 OUT X B3 VSS npn13G2 Nx=1
XRF OUT X VSS rppd w=2e-6 l=3.6e-6 m=1 b=0
XMPD PG PG VCC VCC sg13_hv_pmos w=20e-6 l=0.5e-6 ng=2 m=1
XQB PG B3 VSS VSS npn13G2 Nx=1
XMPX X PX VCC VCC sg13_hv_pmos w=25e-6 l=0.5e-6
+ ng=10 m=1
XMPXD PX PX VCC VCC sg13_hv_pmos w=2.5e-6 l=0.5e-6 ng=1 m=1
XCPX VCC PX cap_cmim w=30e-6 l=30e-6 m=1
XQXM PX XREF EXM VSS npn13G2 Nx=1
XRXM EXM VSS VSS rppd w=1e-6 l=18.3e-6 m=1 b=0
XQXD XREF XREF EXD VSS npn13G2 Nx=1
XRXD EXD VSS VSS rppd w=1e-6 l=12.4e-6 m=1 b=0
XMPXR XREF PG VCC VCC sg13_hv_pmos w=20e-6 l=0.5e-6 ng=2 m=1
.ends

