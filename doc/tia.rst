indgrid RGC TIA core
====================

1. Specification
================

The core ``rgc_tia`` exists as a schematic. Its layout is the work of
issue 5, so every row below is measured on the schematic netlist and stays
in ``signoff/pending`` until the extracted layout meets it. The table gives
the rows of signoff/tia.limits.toml as measured by
``signoff run signoff/tia.toml`` at commit c9732f7, at the five corners and
over 30 mismatch samples at tt. The aim is the margin that issue 4 set for
the schematic, to leave room for extraction.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Aim on the schematic
     - Worst
     - Where
     - Status
   * - zt
     - 50 dBOhm or more
     - 51.5 dBOhm
     - 52.31 dBOhm
     - fast_hot
     - met, aim met
   * - bw
     - 15 GHz or more
     - 20 GHz
     - 16.76 GHz
     - slow_hot
     - met, aim missed at slow_hot and slow_cold
   * - noise
     - 25 pA/rtHz or less
     - 20 pA/rtHz
     - 19.84 pA/rtHz
     - slow_hot
     - met, aim met
   * - peaking
     - 1.5 dB or less
     - 1 dB
     - 0.16 dB
     - fast_hot
     - met, aim met
   * - gd
     - 10 ps or less
     - 7 ps
     - 5.57 ps
     - slow_hot
     - met, aim met
   * - power
     - 10 mW or less
     - 9.5 mW at fast_hot
     - 8.55 mW
     - fast_hot
     - met, aim met
   * - vce
     - 1.6 V or less
     - none
     - 1.04 V
     - fast_hot
     - met
   * - zt_mc
     - 50 dBOhm or more
     - 51.5 dBOhm
     - 52.84 dBOhm
     - tt, sample 18
     - met
   * - bw_mc
     - 15 GHz or more
     - 20 GHz
     - 21.52 GHz
     - tt, sample 30
     - met
   * - noise_mc
     - 25 pA/rtHz or less
     - 20 pA/rtHz
     - 17.01 pA/rtHz
     - tt, sample 16
     - met
   * - peaking_mc
     - 1.5 dB or less
     - 1 dB
     - 0.011 dB
     - tt
     - met
   * - gd_mc
     - 10 ps or less
     - 7 ps
     - 4.41 ps
     - tt
     - met
   * - power_mc
     - 10 mW or less
     - none
     - 6.62 mW
     - tt, sample 22
     - met
   * - rf_current (stretch)
     - -20 to 20 uA
     - none
     - 15.03 uA
     - slow_cold
     - met

The area row needs the layout, and the codes and trim rows need the trim
legs and their benches, so those nine rows are not measured yet. The run
ended SIGNOFF OPEN with every open row on ``signoff/pending``. The values
at each corner are given in the table below, from the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - zt, dBOhm
     - bw, GHz
     - noise, pA/rtHz
     - peaking, dB
     - gd, ps
     - power, mW
     - Rf current, uA
   * - tt
     - 52.97
     - 22.90
     - 16.52
     - 0.006
     - 3.15
     - 6.49
     - 0.4
   * - slow_hot
     - 53.54
     - 16.76
     - 19.84
     - 0.008
     - 5.57
     - 5.30
     - 9.4
   * - slow_cold
     - 53.40
     - 17.62
     - 15.73
     - 0.001
     - 3.90
     - 4.79
     - 15.0
   * - fast_cold
     - 52.33
     - 32.21
     - 13.48
     - 0.003
     - 4.10
     - 7.93
     - -11.6
   * - fast_hot
     - 52.31
     - 27.12
     - 17.26
     - 0.155
     - 2.84
     - 8.55
     - -2.8

2. Operation
============

2.1 The photodiode current enters the emitter of the common-base input
transistor Q1. Q2 senses the input node IN and drives the base of Q1 (node
B1) through its collector load RC2, cascoded by Q2C. This local loop lowers
the input resistance to about 1/(gm1 (1 + A2)), as in eq. (1) of A
Low-Power, 26-GHz Transformer-Based Regulated Cascode Transimpedance
Amplifier in 0.25 um SiGe BiCMOS, section I. RE sinks the input bias
current. Q2 is not degenerated.

2.2 The collector of Q1 feeds node X. The emitter follower Q4 shifts X down
one Vbe to B3, the base of the gain stage Q3, which is cascoded by Q3C and
loaded by RC3. Rf and Cf close the shunt feedback from OUT to X, so the
transimpedance is set by Rf.

2.3 The local loop is damped by RD and CD in series from B1 to ground. They
draw no DC current and lower the loop gain above a few hundred MHz.

2.4 The bias reference sets the current of RR to the Vbe of QA over RR. Its
PMOS mirror feeds the follower's current sink Q4S, the cascode stack QD1
and QD2 that biases Q2C and Q3C, and the feed of X. X is fed by MPX, which
mirrors the reference through QXD, QXM and MPXD, so that the feed follows
Q1's current, which is Vbe2 over RE. The currents of Q2 and Q3 are set by
the drops across RC2 and RC3, which the two loops pin.

3. Ports
========

The core has four pins, listed in the table below. The trim inputs come
with the trim legs.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - IN
     - input
     - Photodiode current, into the emitter of Q1, at about one Vbe
   * - OUT
     - output
     - Output voltage, 1.51 to 1.75 V at no input over the corners
       (``doc/tia_dc.rst``)
   * - VCC
     - supply
     - 2.375 to 2.625 V
   * - VSS
     - ground
     - Ground and substrate

4. Devices
==========

The schematic is ``xschem/rgc_tia.sch``. It holds kit devices only, as the
table below lists. Resistor lengths are drawn lengths, to which the rppd
model adds its heads.

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - Size
     - Role
   * - Q1
     - npn13G2
     - Nx 1
     - Common-base input
   * - Q2, Q2C
     - npn13G2
     - Nx 2, Nx 1
     - Local feedback and its cascode
   * - RE, RC2
     - rppd
     - 1 by 4.6 um, 1 by 10 um
     - Input bias, local loop load
   * - RD, CD
     - rppd, cap_cmim
     - 4 by 4 um, 16 by 16 um
     - Damping of the local loop
   * - Q4
     - npn13G2
     - Nx 1, collector at OUT
     - Level shift from X to B3
   * - Q3_1 to Q3_8, Q3C
     - npn13G2
     - eight of Nx 1, Nx 2
     - Gain stage and its cascode
   * - RC3, RF, CF
     - rppd, rppd, cap_cmim
     - 2 by 5 um, 2 by 3.6 um, 4.5 by 4.5 um
     - Gain stage load, feedback
   * - QA, QAD, QB, RR
     - npn13G2, rppd
     - Nx 1, 0.5 by 23 um
     - Reference, Vbe over RR
   * - MPD, MPA, MPB, MPXR
     - sg13_hv_pmos
     - 40 by 1 um, 4 fingers
     - Reference mirror
   * - MPC
     - sg13_hv_pmos
     - 20 by 1 um, 2 fingers
     - Cascode stack current
   * - MPS
     - sg13_hv_pmos
     - 0.3 by 20 um
     - Start-up of the reference
   * - QNB, RNB, Q4S, R4S
     - npn13G2, rppd
     - Nx 1 and Nx 6, 1 by 8.2 um and 2 by 4.1 um
     - Current sink of Q4
   * - QD1, QD2
     - npn13G2
     - Nx 1
     - Cascode bias, two Vbe
   * - QXD, RXD, QXM, RXM
     - npn13G2, rppd
     - Nx 1, 1 by 12.4 um and 1 by 18.3 um
     - Turn-round of the feed reference
   * - MPXD, MPX, CPX
     - sg13_hv_pmos, cap_cmim
     - 2.5 by 0.7 um, 35 by 0.7 um in 14 fingers, 30 by 30 um
     - Feed of X and its gate bypass

5. Bias and DC operating point
==============================

5.1 The DC table of every node, the collector current, Vce and Vbc of every
npn13G2, the supply current and the Rf current at all five corners is kept
in ``doc/tia_dc.rst``. It is generated by ``make dc-table``, which runs the
op bench on the schematic at commit cb37e52 and writes the file with
``benches/tia_table.py``.

5.2 Q3's current follows the supply and the rppd corner through the drop
across RC3. In the sum of its eight devices it runs from 563 uA at
slow_cold to 1527 uA at fast_hot, 0.55 to 1.50 times its 1020 uA at tt
(``doc/tia_feed.md``). The greatest Vce is 1.04 V, and the greatest
base-collector forward bias, on QB at slow_cold, stays below the 0.45 V
that the plan allows.

6. Feed of X
============

6.1 The plan compares two feeds of X at five corners, an sg13_hv_pmos
mirrored from the reference and an rppd resistor from VCC. The study
``benches/tia_feed.py`` (``make feed-study``) swaps the product's feed for a
resistor sized for zero Rf current at tt and runs both through the ac and
op benches. Its table, made at commit d8693dc, is ``doc/tia_feed.md``.

6.2 The resistor feed puts 1.3 fF on X against 14 to 21 fF for MPX, and
adds about 0.5 pA/rtHz less noise. It does not follow Q1. Rf then carries
195 uA at slow_cold and -229 uA at fast_hot, Q3 falls to 273 uA at
slow_cold, bw falls to 14.6 GHz there, and the power at fast_hot rises to
9.24 mW. The MOS feed keeps the Rf current within -11.6 to 15.0 uA at the
corners and meets every row, so it is the product's feed.

6.3 The hv PMOS is weak. A lone device swept in a scratch run of this
design carried about 10 uA per um of width at the overdrive that 0.6 V
across it leaves at slow_cold, so holding MPX in saturation there would
need 60 um or more. MPX runs near the edge of saturation there instead. Its channel length of 0.7 um and the emitter resistors of
QXD and QXM hold the mirror ratio against the supply and the mismatch of
the turn-round.

7. Step response
================

The step bench drives a 20 uA photocurrent step with a 5 ps edge into IN.
The table below gives its figures from
``signoff sim signoff/tia.toml step --schematic --samples 0`` at commit
a82aade. The output falls for a rising input current. The settling time is
taken within 2 % of the step.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step, mV
     - Overshoot, %
     - Rise 10 to 90 %, ps
     - Settling, ps
   * - tt
     - -8.92
     - 2.5
     - 16.6
     - 78.5
   * - slow_hot
     - -9.53
     - 5.3
     - 22.0
     - 77.3
   * - slow_cold
     - -9.39
     - 0.1
     - 21.8
     - 93.6
   * - fast_cold
     - -8.28
     - 0.2
     - 12.9
     - 57.1
   * - fast_hot
     - -8.26
     - 7.2
     - 13.8
     - 68.8

8. Self-heating and group delay
===============================

8.1 The kit's npn13G2 heats itself, with a thermal time constant of about
11 ns for Nx 1 and about 5 ns for Nx 3 to 10. The power of Q3 follows the
output current, and the shift of its Vbe acts as an offset inside the main
loop. With Q3 drawn as one device of Nx 2 this doublet near 30 MHz alone
gave about 40 ps of group-delay variation at tt in scratch runs of this
design, which were not kept.

8.2 Q4's collector sits at OUT, so Q4's power moves against Q3's, and its
Vbe shift cancels Q3's in the loop. Both must share one time constant for
the cancellation to hold across frequency, so Q3 is drawn as eight
single-emitter devices, each of the Nx 1 of Q4. Q4's current of about
0.27 mA is set by the emitter resistors of its sink mirror to balance the
two. The thermal coupling between neighbouring devices is not in the model,
so the layout can change this balance.

8.3 CD and RD make the input look inductive, and that inductance adds
delay at low frequency. A smaller CD and a longer RD keep this step small,
and Cf damps the main loop, whose second-order response raised the delay
near 15 GHz.

9. Verification
===============

9.1 The benches are xschem testbenches, ``xschem/tia_ac_tb.sch``,
``tia_op_tb.sch`` and ``tia_step_tb.sch``. Each includes an ngspice control
script from ``benches/`` that writes ASCII raw files, and a measurement
script reads them and prints the figures. The ac and op benches run in
``signoff run``, the step bench in ``signoff sim``.

9.2 Each kind of figure is compared once with a second calculation in
pytest, on ngspice runs of the same control script. The table below lists
them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second calculation
     - Test
   * - zt_dbohm, bw_ghz, gd_var_ps
     - single-pole formulas of a resistor and capacitor network, and its
       analytic delay
     - ``tests/test_tia_ac.py``
   * - in_avg_pa
     - 4kT/R of a lone resistor, and a flat density by hand
     - ``tests/test_tia_ac.py``
   * - power_mw
     - supply current times voltage of a resistor load
     - ``tests/test_tia_ac.py``
   * - vce_max_v
     - the operating point of two kit npn13G2 printed in full
     - ``tests/test_tia_ac.py``
   * - rise_ps, overshoot_pct, settle_ps
     - 2.197 RC, zero and the analytic settling of a single pole
     - ``tests/test_tia_op.py``

9.3 The measurement scripts are tested on short fixed raw files in
``tests/cases/`` for a case just past each limit, unequal values in both
orders, and missing or garbled files, which must fail.

10. Known limits
================

10.1 Every row is met on the schematic only. Wiring capacitance at X, IN
and OUT will cost bandwidth and group delay. In scratch runs of this design
10 fF more at X gave 8.8 ps and 15.5 GHz at slow_hot, and 40 fF more at
OUT gave 13.4 ps and 14.1 GHz. The trim switches of the plan put 31 to
82 fF on X or OUT, so the trim cannot be added to this core unchanged.

10.2 bw misses the 20 GHz aim of issue 4 at slow_hot (16.76 GHz) and
slow_cold (17.62 GHz), because Q3's current falls with the supply there.

10.3 The Rf current over the 30 mismatch samples is not measured by the
run. In scratch runs of this design it spread from -34 to 28 uA, outside
20 uA. The rule is stated for the corners.

10.4 The thermal cancellation rests on the kit's model, which has no
thermal coupling between devices.

10.5 The op bench reads Rf's own DC resistance by its schematic name
(``@n.xdut.xrf.nr1[r_dc]``). The extracted netlist renames devices, so the
op bench will need another way to the Rf current once the layout exists.

10.6 ngspice prints that the temperature limiting function of the HBT
model received NaN in every op run. The operating points converge and
agree between the op and ac benches within 0.1 % of power.

10.7 The noise and delay spans are taken on the grid of the control script,
100 points a decade. The last delay point lies at 14.6 GHz, short of 15 GHz.
