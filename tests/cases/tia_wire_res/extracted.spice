* core, extracted by Magic
.subckt core IN OUT VCC VSS
X0 x px VCC VCC sg13_hv_pmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.7u pre_layout=0
X1 x OUT VSS rppd l=4u w=2u b=0
XQ1 x b1 IN VSS npn13g2 nx=1
X7 OUT OUT e VSS npn13g2 nx=2
C0 x VSS 1.5f
C1 OUT VSS 2.0f
.ends core
