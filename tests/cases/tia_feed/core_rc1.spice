** small core for the X feed variant writer
.subckt rgc_tia IN OUT VCC VSS
*.PININFO IN:B OUT:B VCC:B VSS:B
XQ1 X B1 IN VSS npn13G2 Nx=1
XRC2 VCC B1 VSS rppd w=1e-6 l=10e-6 m=1 b=0
XRE IN VSS VSS rppd w=1e-6 l=4.6e-6 m=1 b=0
XQ4 GN X B3 VSS npn13G2 Nx=2
XRF GN X VSS rppd w=2e-6 l=4e-6 m=1 b=0
XQ5 C5 GN OUT VSS npn13G2 Nx=2
XRC5 VCC C5 VSS rppd w=2e-6 l=7e-6 m=1 b=0
XR5S OUT VSS VSS rppd w=2e-6 l=15e-6 m=1 b=0
XMPD PG PG VCC VCC sg13_hv_pmos w=40e-6 l=1e-6 ng=4 m=1
XQB PG B3 VSS VSS npn13G2 Nx=1
XRC1 VCC X VSS rppd w=2e-6 l=10.23e-6 m=1 b=0
.ends
