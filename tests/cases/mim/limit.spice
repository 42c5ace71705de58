* ============================================================================
* limit.spice -- 20 x 20 um banks either side of the value and ratio limits
* ============================================================================
*
* The kit's unit at tt is 1.5 fF/um2 x 400 um2 + 40 aF/um x 80 um = 603.2 fF,
* so two units are 1206.4 fF. Each Cx below adds a share of that to a section.

* Both sections 3.01 % over
.subckt value_past T1 T2 BOT
X0 T1 BOT cap_cmim l=20u w=20u
X1 T1 BOT cap_cmim l=20u w=20u
X2 T2 BOT cap_cmim l=20u w=20u
X3 T2 BOT cap_cmim l=20u w=20u
Cx0 T1 BOT 3.631264e-14
Cx1 T2 BOT 3.631264e-14
.ends value_past

* Both sections 2.99 % over
.subckt value_under T1 T2 BOT
X0 T1 BOT cap_cmim l=20u w=20u
X1 T1 BOT cap_cmim l=20u w=20u
X2 T2 BOT cap_cmim l=20u w=20u
X3 T2 BOT cap_cmim l=20u w=20u
Cx0 T1 BOT 3.607136e-14
Cx1 T2 BOT 3.607136e-14
.ends value_under

* T2 0.51 % over T1
.subckt ratio_past T1 T2 BOT
X0 T1 BOT cap_cmim l=20u w=20u
X1 T1 BOT cap_cmim l=20u w=20u
X2 T2 BOT cap_cmim l=20u w=20u
X3 T2 BOT cap_cmim l=20u w=20u
Cx0 T2 BOT 6.15264e-15
.ends ratio_past

* T2 0.49 % over T1
.subckt ratio_under T1 T2 BOT
X0 T1 BOT cap_cmim l=20u w=20u
X1 T1 BOT cap_cmim l=20u w=20u
X2 T2 BOT cap_cmim l=20u w=20u
X3 T2 BOT cap_cmim l=20u w=20u
Cx0 T2 BOT 5.91136e-15
.ends ratio_under
