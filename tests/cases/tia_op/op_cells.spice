* The cells of bench op
* rgc_tia
.subckt rgc_tia IN OUT VCC VSS
XQ1 X B1 IN VSS npn13G2 nx=1
XQ2 N2 IN VSS VSS npn13G2 nx=1
XCAS B1 N2 VCC VSS cascode nx=1
XRC2 VCC B1 VSS rppd w=0.5e-6 l=10e-6 b=0
XRC1 VCC X VSS rppd w=0.5e-6 l=4e-6 b=0
XRC3 VCC OUT VSS rppd w=0.5e-6 l=2e-6 b=0
XRF OUT X VSS rppd w=0.5e-6 l=1e-6 b=0
XRE IN VSS VSS rppd w=0.5e-6 l=2e-6 b=0
.ends rgc_tia
* cascode
.subckt cascode C E VCC VSS nx=1
XQ2C C MID E VSS npn13G2 nx=1
XRB VCC MID VSS rppd w=0.5e-6 l=8e-6 b=0
.ends cascode
