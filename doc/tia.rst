indgrid RGC TIA core
====================

1. Specification
================

1.1 The core ``rgc_tia`` is laid out by ``indgrid.blocks.rgc_tia`` and
signed off on the netlist that Magic extracts from its layout, with wiring
capacitance and no wiring resistance. The table below gives the rows of
signoff/tia.limits.toml as measured by ``signoff run signoff/tia.toml`` at
commit d2a7035, at the five corners and over 30 mismatch samples at tt.
The margin is the distance of the worst value from its limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
     - Status
   * - zt
     - 50 dBOhm or more
     - 52.32 dBOhm
     - fast_hot
     - 2.32 dB
     - met
   * - bw
     - 15 GHz or more
     - 15.13 GHz
     - slow_hot
     - 0.13 GHz
     - met
   * - noise
     - 25 pA/rtHz or less
     - 20.57 pA/rtHz
     - slow_hot
     - 4.43 pA/rtHz
     - met
   * - peaking
     - 1.5 dB or less
     - 0.15 dB
     - fast_hot
     - 1.35 dB
     - met
   * - gd
     - 10 ps or less
     - 9.46 ps
     - slow_cold
     - 0.54 ps
     - met
   * - power
     - 10 mW or less
     - 8.59 mW
     - fast_hot
     - 1.41 mW
     - met
   * - vce
     - 1.6 V or less
     - 1.04 V
     - fast_hot
     - 0.56 V
     - met
   * - area
     - 40000 um2 or less
     - 20770 um2
     - bounding box
     - 19230 um2
     - met
   * - zt_mc
     - 50 dBOhm or more
     - 52.91 dBOhm
     - tt, sample 10
     - 2.91 dB
     - met
   * - bw_mc
     - 15 GHz or more
     - 19.51 GHz
     - tt, sample 28
     - 4.51 GHz
     - met
   * - noise_mc
     - 25 pA/rtHz or less
     - 17.56 pA/rtHz
     - tt, sample 2
     - 7.44 pA/rtHz
     - met
   * - peaking_mc
     - 1.5 dB or less
     - 0.003 dB
     - tt, sample 10
     - 1.50 dB
     - met
   * - gd_mc
     - 10 ps or less
     - 8.38 ps
     - tt, sample 10
     - 1.62 ps
     - met
   * - power_mc
     - 10 mW or less
     - 6.65 mW
     - tt, sample 1
     - 3.35 mW
     - met
   * - rf_current (stretch)
     - -20 to 20 uA
     - 14.83 uA
     - slow_cold
     - 5.17 uA
     - met

1.2 The codes and trim rows need the trim legs and their benches, which
come with the trim, so those eight rows are not measured and stay on
``signoff/pending``. The stretch rows gm_boost, gm_boost_bw and
packaged_bw have no bench yet. DRC, LVS and extraction passed in the same
run, and the three planted faults of section 10 were each caught. The run
ended SIGNOFF OPEN, with only the codes and trim rows open.

1.3 The table below gives the values at each corner from the same run,
and, for bw and gd, the values of the schematic alone from
``signoff sim signoff/tia.toml ac --schematic --samples 0`` at the same
commit.

.. list-table::
   :header-rows: 1

   * - Corner
     - zt, dBOhm
     - bw, GHz
     - bw on the schematic, GHz
     - noise, pA/rtHz
     - peaking, dB
     - gd, ps
     - gd on the schematic, ps
     - power, mW
     - Rf current, uA
   * - tt
     - 52.98
     - 20.48
     - 21.52
     - 17.10
     - 0.000
     - 7.09
     - 8.65
     - 6.51
     - -3.7
   * - slow_hot
     - 53.55
     - 15.13
     - 16.02
     - 20.57
     - 0.000
     - 8.81
     - 9.35
     - 5.33
     - 2.3
   * - slow_cold
     - 53.40
     - 15.24
     - 15.31
     - 16.37
     - 0.001
     - 9.46
     - 11.97
     - 4.79
     - 14.8
   * - fast_cold
     - 52.33
     - 28.27
     - 28.21
     - 13.85
     - 0.002
     - 7.72
     - 8.80
     - 7.92
     - -10.5
   * - fast_hot
     - 52.32
     - 24.37
     - 26.16
     - 17.74
     - 0.151
     - 5.31
     - 6.50
     - 8.59
     - -10.8

1.4 The schematic alone misses the gd row at slow_cold (11.97 ps). Cf was
sized on the extracted netlist (section 5.5), and at every corner the
extracted layout shows less group delay than the schematic, because its
wiring capacitance changes the damping of the two loops. The rows hold the
extracted layout, not the schematic.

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
mirrors the reference through the npn pair QXD and QXM and through MPXD,
so that the feed follows Q1's current, which is Vbe2 over RE. The currents
of Q2 and Q3 are set by the drops across RC2 and RC3, which the two loops
pin.

3. Ports
========

The core has four pins, listed in the table below. Each is labelled on
metal in the top cell of the layout. The trim inputs come with the trim
legs.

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
     - Output voltage, 1.50 to 1.75 V at no input over the corners
       (``doc/tia_dc.rst``)
   * - VCC
     - supply
     - 2.375 to 2.625 V
   * - VSS
     - ground
     - Ground and substrate

4. Devices
==========

4.1 The schematic is ``xschem/rgc_tia.sch``. It holds kit devices only, as
the table below lists. Resistor lengths are drawn lengths, to which the
rppd model adds its heads. The last column names the part of the layout
that draws each device (section 5).

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - Size
     - Role
     - Drawn by
   * - Q1
     - npn13G2
     - Nx 1
     - Common-base input
     - one unit in its own ring
   * - Q2, Q2C
     - npn13G2
     - Nx 2, Nx 1
     - Local feedback and its cascode
     - one unit each in its own ring
   * - RE, RC2
     - rppd
     - 1 by 4.6 um, 1 by 10 um
     - Input bias, local loop load
     - rppd_array, one resistor each
   * - RD, CD_1, CD_2
     - rppd, cap_cmim
     - 4 by 4.5 um, two of 16 by 16 um
     - Damping of the local loop
     - rppd_array, mim_bank of one section
   * - Q4
     - npn13G2
     - Nx 1, collector at OUT
     - Level shift from X to B3
     - one unit in its own ring
   * - Q3_1 to Q3_8, Q3C
     - npn13G2
     - eight of Nx 1, Nx 2
     - Gain stage and its cascode
     - a row of eight units in one ring, one unit
   * - RC3, RF, CF
     - rppd, rppd, cap_cmim
     - 2 by 5 um, 2 by 3.6 um, 5 by 5 um
     - Gain stage load, feedback
     - rppd_array each, one cap_cmim
   * - QA, QAD, QB, RR
     - npn13G2, rppd
     - Nx 1, 0.5 by 23 um
     - Reference, Vbe over RR
     - units in own rings, rppd_array
   * - MPD, MPA, MPB, MPXR
     - sg13_hv_pmos
     - 40 by 1 um, 4 fingers
     - Reference mirror
     - one n-well with an ntap ring
   * - MPC
     - sg13_hv_pmos
     - 20 by 1 um, 2 fingers
     - Cascode stack current
     - the same n-well
   * - MPS
     - sg13_hv_pmos
     - 0.3 by 20 um
     - Start-up of the reference
     - the same n-well
   * - QNB, RNB, Q4S, R4S
     - npn13G2, rppd
     - Nx 1 and Nx 6, 1 by 8.2 um and 2 by 4.1 um
     - Current sink of Q4
     - units in own rings, rppd_array each
   * - QD1, QD2
     - npn13G2
     - Nx 1
     - Cascode bias, two Vbe
     - units in own rings
   * - QXD_1, QXD_2, QXM_1, QXM_2
     - npn13G2
     - Nx 1 each, two units a side
     - Turn-round of the feed reference
     - hbt_pair, AB over BA quad
   * - RXD_1, RXD_2, RXM_1 to RXM_3
     - rppd
     - 1 by 3.3 um each, two and three in series
     - Emitter resistors of QXD and QXM
     - rppd_array, ratio 2 to 3
   * - MPXD, MPX, CPX
     - sg13_hv_pmos, cap_cmim
     - 2.5 by 0.7 um, 35 by 0.7 um in 14 fingers, 30 by 30 um
     - Feed of X and its gate bypass
     - MPXD in the bias n-well, MPX in an n-well of its own, one cap_cmim

4.2 Three parts of the first schematic were recast so that each device
maps onto the primitive that draws it. QXD and QXM became two units each
for hbt_pair. RXD and RXM became two and three segments of one length for
rppd_array, whose fixed 2 to 3 ratio needed segments of 3.3 um to keep the
feed of X tracking Q1. CD became two units for mim_bank, whose least legal
bank is two units of 16 by 16 um, and RD was lengthened from 4 to 4.5 um
to win back the bandwidth that the larger CD cost. On the schematic these
changes moved bw at slow_hot from 16.76 to 17.09 GHz and gd from 5.57 ps
(slow_hot) to 6.72 ps (slow_cold), in scratch runs of this work that were
not kept. Cf was then enlarged from 4.5 to 5 um on the extracted netlist
(section 5.5).

5. Layout
=========

5.1 ``indgrid.blocks.rgc_tia`` draws the core from source. It builds each
part, places the parts in rows, routes every net with ``indgrid.route`` and
labels every routed net in the top cell. ``make gds`` writes
``build/gds/rgc_tia.gds``. The picture below is drawn from that file by
``make pictures``.

.. image:: images/rgc_tia.png

5.2 The parts are placed in five rows from the top, left-aligned, with
3 um between parts and between rows, as the table below lists. The signal
devices share rows two and three, so that X, OUT, B3 and C3 stay short.

.. list-table::
   :header-rows: 1

   * - Row
     - Parts, left to right
   * - 1
     - Bias PMOS in one n-well and ntap ring: MPD, MPA, MPB, MPC, MPXR, MPXD,
       MPS
   * - 2
     - RD, RC2, Q2C, MPX in its own n-well, CF, RC3, Q3C
   * - 3
     - RE, Q2, Q1, Q4, Q4S, RF, the row of Q3
   * - 4
     - R4S, QNB, RNB, QD1, QD2, QA, QAD, QB, RR, the pair QXD and QXM, the
       array of RXD and RXM
   * - 5
     - The mim_bank of CD, then CPX

5.3 Each npn13G2 sits in a ptap ring tied to VSS, its collector and base
strips lifted to thin Metal2 bars and its emitter on the PCell's Metal2
pad. The eight units of Q3 are abutted in one ring, with collector and
base buses on Metal3 and the emitters joined on Metal2. Each PMOS has its
source and drain fingers strapped on Metal2 and its gates joined by a poly
bar whose contacts lie above the pSD. The top plates of CF, CPX and the
bank of CD come down to Metal5 islands beside the capacitors.

5.4 ``indgrid.route`` routes on a grid of 0.7 um over Metal2 to Metal5
with wires 0.4 um wide, so that two nets on neighbouring grid lines keep
the kit's wide-metal spacing. Everything already drawn is an obstacle, and
each pin is reached through one via from the next metal layer. The nets IN,
X, B1, C2, B3, C3 and OUT are routed first and keep the grid lines beside
their wires free of other nets. Where a net finds no path, it is routed
first and the routing starts again, at most eight times.

5.5 Each attempt at the layout was judged on the extracted netlist by a
whole sign-off run of the working tree. Those runs were not kept. The
table below gives the worst figures of each attempt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - bw, GHz
     - peaking, dB
     - gd, ps
     - gd_mc, ps
   * - Q3 drawn by hbt_pair, four units a half; Cf 4.5 um
     - 14.09, slow_hot
     - 1.97, fast_hot
     - 18.14, slow_hot
     - 14.30
   * - Q3 as one row with a wide Metal3 emitter plate; routing halo
     - 15.53, slow_hot
     - 2.60, fast_hot
     - 19.01, slow_hot
     - 16.07
   * - The emitter plate narrowed to a bus
     - 16.14, slow_hot
     - 1.78, fast_hot
     - 14.83, slow_hot
     - 11.12
   * - Cf 5 by 5 um
     - 15.20, slow_hot
     - 0.31, fast_hot
     - 10.03, slow_cold
     - 9.16
   * - Emitter bus on Metal2
     - 15.03, slow_hot
     - 0.26, fast_hot
     - 9.68, slow_cold
     - 9.03
   * - 3 um between parts (signed off at d2a7035)
     - 15.13, slow_hot
     - 0.15, fast_hot
     - 9.46, slow_cold
     - 8.38

5.6 The first attempt put 25 and 23 fF on B3 and C3. The second drew the
emitter plate 0.16 um from the collector bus, which failed M3.b and, in an
extraction of the row of eight units alone, gave 19 fF between collector
and emitter.
Scratch runs that added each net's extracted capacitance to the schematic
alone showed C3, X, B3 and VCAS as the nets that cost the most group delay,
and led to Cf of 5 um. A MIM bypass of 20 by 20 um on VCAS was tried on
the extracted netlist and rejected: it raised bw at slow_hot to 17 GHz but
gave 20.9 ps of group delay there with Cf of 5 um and 18.6 ps with 5.5 um.

5.7 The table below gives the wiring capacitance of the signal nets in the
netlist of the run of section 1, to the supplies and to other nets, beside
the layout estimate of the plan, section 4.4. The schematic has none.

.. list-table::
   :header-rows: 1

   * - Net
     - To VSS and VCC, fF
     - To other nets, fF
     - Total, fF
     - Plan estimate, fF
   * - IN
     - 4.0
     - 1.7
     - 5.6
     - 15
   * - X
     - 7.3
     - 6.8
     - 14.1
     - 10
   * - B1
     - 3.3
     - 3.8
     - 7.1
     - 5
   * - C2
     - 2.6
     - 2.4
     - 5.0
     - none
   * - B3
     - 12.0
     - 6.6
     - 18.6
     - 5
   * - C3
     - 9.6
     - 3.4
     - 13.0
     - 5
   * - OUT
     - 6.6
     - 3.9
     - 10.6
     - 15
   * - VCAS
     - 10.0
     - 7.4
     - 17.4
     - none

6. Bias and DC operating point
==============================

6.1 The DC table of every node, the collector current, Vce and Vbc of every
npn13G2, the supply current and the Rf current at all five corners is kept
in ``doc/tia_dc.rst``. It is generated by ``make dc-table``, which runs the
op bench on the schematic, and was made at commit d2a7035.

6.2 Q3's current follows the supply and the rppd corner through the drop
across RC3. The greatest Vce is 1.04 V, and the greatest base-collector
forward bias, 0.385 V on QB at slow_cold, stays below the 0.45 V that the
plan allows.

6.3 The op bench prints the Rf current from the voltage across Rf and the
resistance of a replica of Rf in the testbench, an rppd of Rf's drawn size
with both ends at ground. The extracted netlist renames Rf, so its own
resistance cannot be read there. In a scratch op run of the schematic at
tt that printed both, the replica gave -3.753990 uA and Rf's own
resistance -3.753972 uA.

7. Feed of X
============

7.1 The plan compares two feeds of X at five corners, an sg13_hv_pmos
mirrored from the reference and an rppd resistor from VCC. The study
``benches/tia_feed.py`` (``make feed-study``) swaps the product's feed for a
resistor sized for zero Rf current at tt and runs both through the ac and
op benches. Its table, made at commit d8693dc on the schematic before the recast of
section 4.2, is ``doc/tia_feed.md``. It has not been made again since.

7.2 The resistor feed puts 1.3 fF on X against 14 to 21 fF for MPX, and
adds about 0.5 pA/rtHz less noise. It does not follow Q1. Rf then carries
195 uA at slow_cold and -229 uA at fast_hot, Q3 falls to 273 uA at
slow_cold, bw falls to 14.6 GHz there, and the power at fast_hot rises to
9.24 mW. The MOS feed kept the Rf current within -11.6 to 15.0 uA at the
corners and met every row, so it is the product's feed. On the extracted
layout the Rf current runs from -10.76 to 14.83 uA (section 1).

7.3 The hv PMOS is weak. A lone device swept in a scratch run of this
design carried about 10 uA per um of width at the overdrive that 0.6 V
across it leaves at slow_cold, so holding MPX in saturation there would
need 60 um or more. MPX runs near the edge of saturation there instead. Its channel length of 0.7 um and the emitter resistors of
QXD and QXM hold the mirror ratio against the supply and the mismatch of
the turn-round.

8. Step response
================

The step bench drives a 20 uA photocurrent step with a 5 ps edge into IN.
The table below gives its figures on the extracted netlist from
``signoff sim signoff/tia.toml step --samples 0`` at commit d2a7035. The
output falls for a rising input current. The settling time is taken within
2 % of the step.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step, mV
     - Overshoot, %
     - Rise 10 to 90 %, ps
     - Settling, ps
   * - tt
     - -8.92
     - 0.0
     - 19.0
     - 95.3
   * - slow_hot
     - -9.53
     - 3.2
     - 24.9
     - 129.1
   * - slow_cold
     - -9.38
     - 0.0
     - 25.8
     - 113.4
   * - fast_cold
     - -8.28
     - 0.0
     - 15.0
     - 68.8
   * - fast_hot
     - -8.26
     - 5.2
     - 15.6
     - 83.5

9. Self-heating and group delay
===============================

9.1 The kit's npn13G2 heats itself, with a thermal time constant of about
11 ns for Nx 1 and about 5 ns for Nx 3 to 10. The power of Q3 follows the
output current, and the shift of its Vbe acts as an offset inside the main
loop. With Q3 drawn as one device of Nx 2 this doublet near 30 MHz alone
gave about 40 ps of group-delay variation at tt in scratch runs of this
design, which were not kept.

9.2 Q4's collector sits at OUT, so Q4's power moves against Q3's, and its
Vbe shift cancels Q3's in the loop. Both must share one time constant for
the cancellation to hold across frequency, so Q3 is drawn as eight
single-emitter devices, each of the Nx 1 of Q4. Q4's current of about
0.27 mA is set by the emitter resistors of its sink mirror to balance the
two. The thermal coupling between neighbouring devices is not in the model.
The layout abuts Q3's eight units in one row and places Q4 in its own ring
two parts to their left, so the real balance is not known.

9.3 CD and RD make the input look inductive, and that inductance adds
delay at low frequency. A smaller CD and a longer RD keep this step small,
and Cf damps the main loop, whose second-order response raised the delay
near 15 GHz. The mim_bank that draws CD holds at least two units of
16 by 16 um, twice the first CD, and RD was lengthened to 4.5 um to win
back the bandwidth (section 4.2).

10. Verification
================

10.1 The benches are xschem testbenches, ``xschem/tia_ac_tb.sch``,
``tia_op_tb.sch`` and ``tia_step_tb.sch``. Each includes an ngspice control
script from ``benches/`` that writes ASCII raw files, and a measurement
script reads them and prints the figures. The ac and op benches run in
``signoff run`` on the extracted netlist, the step bench in
``signoff sim``.

10.2 Each kind of figure is compared once with a second calculation in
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
   * - i_rf_ua
     - Rf's own resistance on the schematic (section 6.3), and a renumbered
       Rf at +10 and -10 uA
     - ``tests/test_tia_op.py``
   * - rise_ps, overshoot_pct, settle_ps
     - 2.197 RC, zero and the analytic settling of a single pole
     - ``tests/test_tia_op.py``

10.3 The measurement scripts are tested on short fixed raw files in
``tests/cases/`` for a case just past each limit, unequal values in both
orders, and missing or garbled files, which must fail. The router and the
parts are tested in ``tests/test_route.py`` and ``tests/test_parts.py``.

10.4 ``make check`` runs the own guard check on the layout, which finds 24
npn13G2 in closed rings tied to VSS. The three planted faults below are
patches in ``tests/faults/`` that ``signoff run`` applies to a copy of the
project, and each was caught in the run of section 1. The zt figure of
rf_halved is from ``signoff run signoff/tia.toml --only spec`` on a copy of
commit d2a7035 with the patch applied.

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted in
     - Caught by
   * - rf_halved
     - Rf drawn and netlisted 4 um wide, half its resistance
     - spec:zt, 45.80 dBOhm at fast_hot
   * - be_short
     - a Metal1 strap from base to emitter of Q1 in the layout
     - lvs, with B1 and IN joined
   * - no_guard_ring
     - Q1's ptap ring left out of the layout
     - the own guard check, which finds the ring with no contacts

11. Known limits
================

11.1 The margins of bw (0.13 GHz at slow_hot) and gd (0.54 ps at
slow_cold) are thin. In layout trials that changed only the space between
parts, VCAS rose from 17 to 23 and 26 fF and gd at slow_hot rose to 11.4
and 11.3 ps. VCAS is fed by the diode stack QD1 and QD2, a few hundred
Ohm, and its capacitance takes part in the compensation of the core. The
core of the next issue must make the cascode bias stiff. The margin study
``doc/tia_margin.md``, made at commit cdf9731 by ``make margin-study``,
adds the extracted capacitance of section 5.7 with 30 % more to the
schematic as capacitors to ground. The core then misses bw (14.20 GHz)
and gd (13.95 ps) at slow_hot, and with four switch-free codes of Rf and
Cf it misses gd at every code and peaking at the three lower codes. In
scratch runs of the same estimate (not kept), an output follower Q5 of
Nx 2 with a collector rppd of 2 by 6 um and a sink Q5S of Nx 4 mirrored
from NB, with Cf resized, gave at best 13.96 GHz and 14.7 ps at slow_hot
(Cf of 4 um), no better than the drawn core, and Q5's Vce reached 1.66 V
at fast_hot. The follower alone does not buy the speed with this estimate.
An ideal 100 pF from VCAS to ground in the same scratch runs, standing for
a stiff cascode bias, gave 17.9 to 21.3 ps at slow_hot with Cf of 5 to
5.5 um, so a mid-band doublet and not the peaking sets the group delay
there.

11.2 Every wire of the router is 0.4 um wide and every via it draws has
one cut. The kit's technology LEF rates Metal2 to Metal5 at 2 mA per um
and a via at 0.4 mA a cut. By ``doc/tia_dc.rst``, IN and X carry Q1's 0.55
to 0.76 mA, C3 carries Q3's 1.54 mA at fast_hot, and VCC and VSS carry the
whole 3.3 mA there, so single vias on those nets are over the rating and
some 0.4 um wires too. Sign-off does not judge current density. Wide nets
with via arrays cost capacitance that this core has no margin for, so they
are left to the faster core.

11.3 Magic extracts no wiring resistance in the nets to an npn13G2. The
core's VSS routes carry the emitter currents of Q2 and Q3 and are not seen
as emitter resistance. The own extraction for the TIA is not run yet
(``part:tool:npn_wire_res`` in ``signoff/pending``).

11.4 Only the mirror of QXD and QXM is a common-centroid pair. The PMOS
mirror is drawn side by side in one n-well, and the 1 to 6 mirror of QNB
and Q4S as two units in their own rings.

11.5 Rf's size is written three times, in the schematic, in the layout
generator and in the replica of the op bench. LVS holds the first two
together and a test holds the replica to the schematic. Under the fault
rf_halved the replica keeps the full size, so rf_current reads half the
true current there.

11.6 The extracted netlist joins QXD_1 and QXD_2, and QXM_1 and QXM_2, into
single devices of Nx 2, and it renumbers the units of Q3, so the op
figures of the layout are not named as the schematic's are. Magic also
splits one poly piece off each rppd head into a net of its own, which
sign-off ties to ground through 1e15 Ohm.

11.7 ngspice prints that the temperature limiting function of the HBT
model received NaN in every op run. The operating points converge and
agree between the op and ac benches within 0.1 % of power.

11.8 The noise and delay spans are taken on the grid of the control script,
100 points a decade. The last delay point lies at 14.6 GHz, short of 15 GHz.
