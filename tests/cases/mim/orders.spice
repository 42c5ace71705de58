* ============================================================================
* orders.spice -- unequal section errors in both orders
* ============================================================================
*
* Units are 20 x 20 um, 603.2 fF at tt, so two units are 1206.4 fF.
*   t1_worse   T1 2.5 % over (30.16 fF), T2 1.0 % over (12.064 fF)
*   t2_worse   T1 1.0 % over, T2 2.5 % over
*   mild       both 2.0 % over (24.128 fF)
*   uneven     T1 two units, T2 six units 0.3 % over (10.8576 fF of 3619.2 fF)

.subckt t1_worse T1 T2 BOT
X0 T1 BOT cap_cmim l=20u w=20u
X1 T1 BOT cap_cmim l=20u w=20u
X2 T2 BOT cap_cmim l=20u w=20u
X3 T2 BOT cap_cmim l=20u w=20u
Cx0 T1 BOT 3.016e-14
Cx1 T2 BOT 1.2064e-14
.ends t1_worse

.subckt t2_worse T1 T2 BOT
X0 T1 BOT cap_cmim l=20u w=20u
X1 T1 BOT cap_cmim l=20u w=20u
X2 T2 BOT cap_cmim l=20u w=20u
X3 T2 BOT cap_cmim l=20u w=20u
Cx0 T1 BOT 1.2064e-14
Cx1 T2 BOT 3.016e-14
.ends t2_worse

.subckt mild T1 T2 BOT
X0 T1 BOT cap_cmim l=20u w=20u
X1 T1 BOT cap_cmim l=20u w=20u
X2 T2 BOT cap_cmim l=20u w=20u
X3 T2 BOT cap_cmim l=20u w=20u
Cx0 T1 BOT 2.4128e-14
Cx1 T2 BOT 2.4128e-14
.ends mild

.subckt uneven T1 BOT T2
X0 T1 BOT cap_cmim l=20u w=20u
X1 T1 BOT cap_cmim l=20u w=20u
X2 T2 BOT cap_cmim l=20u w=20u
X3 T2 BOT cap_cmim l=20u w=20u
X4 T2 BOT cap_cmim l=20u w=20u
X5 T2 BOT cap_cmim l=20u w=20u
X6 T2 BOT cap_cmim l=20u w=20u
X7 T2 BOT cap_cmim l=20u w=20u
Cx0 T2 BOT 1.08576e-14
.ends uneven
