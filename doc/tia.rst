indgrid RGC TIA core
====================

1. Specification
================

1.1 The core ``rgc_tia`` is laid out by ``indgrid.blocks.rgc_tia`` and
signed off on the netlist that Magic extracts from its layout, with wiring
capacitance and no wiring resistance. It is signed off at nine corners,
the five of the specification and four that signoff/tia.toml adds, the
typical process at each end of the supply and temperature ranges
(tt_low_cold, tt_low_hot, tt_high_cold and tt_high_hot). The table below
gives the rows of signoff/tia.limits.toml as measured by
``signoff run signoff/tia.toml`` at commit a89822e, at the nine corners,
at the four trim codes for the codes rows, and over 30 mismatch samples at
tt. The margin is the distance of the worst value from its limit. For the
mismatch rows the table gives the worst sample against the limit, and for
the peaking rows the greatest value.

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
     - 52.74 dBOhm
     - fast_hot
     - 2.74 dB
     - met
   * - bw
     - 15 GHz or more
     - 15.25 GHz
     - slow_cold
     - 0.25 GHz
     - met
   * - noise
     - 25 pA/rtHz or less
     - 19.23 pA/rtHz
     - slow_hot
     - 5.77 pA/rtHz
     - met
   * - peaking
     - 1.5 dB or less
     - 0.094 dB
     - tt_low_hot
     - 1.41 dB
     - met
   * - gd
     - 10 ps or less
     - 8.85 ps
     - slow_hot
     - 1.15 ps
     - met
   * - power
     - 10 mW or less
     - 9.65 mW
     - fast_hot
     - 0.35 mW
     - met
   * - vce
     - 1.6 V or less
     - 1.46 V
     - fast_hot
     - 0.14 V
     - met
   * - area
     - 40000 um2 or less
     - 27858 um2
     - bounding box
     - 12142 um2
     - met
   * - zt_mc
     - 50 dBOhm or more
     - 53.31 dBOhm
     - tt
     - 3.31 dB
     - met
   * - bw_mc
     - 15 GHz or more
     - 19.84 GHz
     - tt
     - 4.84 GHz
     - met
   * - noise_mc
     - 25 pA/rtHz or less
     - 16.12 pA/rtHz
     - tt
     - 8.88 pA/rtHz
     - met
   * - peaking_mc
     - 1.5 dB or less
     - 0.103 dB
     - tt
     - 1.40 dB
     - met
   * - gd_mc
     - 10 ps or less
     - 7.47 ps
     - tt
     - 2.53 ps
     - met
   * - power_mc
     - 10 mW or less
     - 7.67 mW
     - tt
     - 2.33 mW
     - met
   * - zt_codes
     - 50 dBOhm or more
     - 50.80 dBOhm
     - fast_cold, code 0
     - 0.80 dB
     - met
   * - bw_codes
     - 15 GHz or more
     - 15.20 GHz
     - slow_cold, code 2
     - 0.20 GHz
     - met
   * - noise_codes
     - 25 pA/rtHz or less
     - 20.31 pA/rtHz
     - slow_hot, code 0
     - 4.69 pA/rtHz
     - met
   * - peaking_codes
     - 1.5 dB or less
     - 0.230 dB
     - tt_high_hot, code 0
     - 1.27 dB
     - met
   * - gd_codes
     - 10 ps or less
     - 8.85 ps
     - slow_hot, code 3
     - 1.15 ps
     - met
   * - trim_span
     - 1.8 dB or more
     - 1.810 dB
     - tt_high_hot
     - 0.010 dB
     - met
   * - trim_step_min
     - 0.3 dB or more
     - 0.567 dB
     - tt_high_hot
     - 0.267 dB
     - met
   * - trim_step_max
     - 0.8 dB or less
     - 0.762 dB
     - tt_low_cold
     - 0.038 dB
     - met
   * - rf_current (stretch)
     - -20 to 20 uA
     - -17.03 uA
     - fast_hot
     - 2.97 uA
     - met

1.2 The ac, op and step benches run at the default code 3, both trim
pins at VCC. The extracted netlist holds no wire resistance in the nets
that end on an npn13G2. With the project's own figure for it the core
misses bw, gd and three codes rows by wide margins (section 15). The
stretch rows gm_boost, gm_boost_bw and packaged_bw have no bench yet. DRC,
LVS and extraction passed in the same run, and the four planted faults of
section 10 were each caught. The run ended SIGNOFF PASS.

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
     - 53.44
     - 20.88
     - 19.59
     - 15.77
     - 0.003
     - 5.77
     - 3.46
     - 7.48
     - -7.5
   * - slow_hot
     - 53.96
     - 15.39
     - 14.53
     - 19.23
     - 0.037
     - 8.85
     - 4.83
     - 6.12
     - -3.0
   * - slow_cold
     - 53.74
     - 15.25
     - 16.21
     - 15.18
     - 0.000
     - 4.98
     - 4.01
     - 5.69
     - 12.5
   * - fast_cold
     - 52.85
     - 28.68
     - 25.90
     - 12.80
     - 0.007
     - 3.85
     - 4.20
     - 9.11
     - -11.8
   * - fast_hot
     - 52.74
     - 24.42
     - 21.67
     - 16.42
     - 0.006
     - 5.69
     - 4.31
     - 9.65
     - -17.0
   * - tt_low_cold
     - 53.06
     - 18.11
     - 19.28
     - 14.26
     - 0.001
     - 4.56
     - 3.94
     - 6.28
     - 9.6
   * - tt_low_hot
     - 53.25
     - 17.97
     - 17.11
     - 18.05
     - 0.094
     - 8.40
     - 2.80
     - 6.76
     - -7.3
   * - tt_high_cold
     - 53.66
     - 24.37
     - 21.89
     - 13.39
     - 0.005
     - 3.11
     - 3.99
     - 8.20
     - -6.5
   * - tt_high_hot
     - 53.55
     - 20.93
     - 18.32
     - 17.16
     - 0.004
     - 6.99
     - 3.65
     - 8.68
     - -11.5

1.4 The schematic alone misses the bw row at slow_hot (14.53 GHz). Cf
was chosen for the whole range from no wiring at all to the layout
estimate of section 12, and the compensation of the core counts on the
capacitance of its wiring. The rows hold on the extracted layout, not on
the schematic.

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
loaded by RC3. The collectors of Q3C and Q4 meet at the gain node GN. Rf
and Cf close the shunt feedback from GN to X, so the transimpedance is set
by Rf.

2.3 The emitter follower Q5 outside the loop drives the pin OUT and its
load, so that the 50 fF of the specification's load and the wiring of the
pin no longer sit on GN. Its sink is the rppd R5S to VSS. Its collector
C5 sits below VCC by the drop across the rppd RC5, two segments in
series, and is bypassed to VSS by the cap_cmim CB5. Rf and Cf cannot be taken from OUT, because GN would
then need one Vbe more than X (design review row 51).

2.4 The local loop is damped by RD and CD in series from B1 to ground. They
draw no DC current and lower the loop gain above a few hundred MHz.

2.5 The bias reference sets the current of RR to the Vbe of QA over RR. Its
PMOS mirror feeds the follower's current sink Q4S, the cascode stack QD1
and QD2 that biases Q2C and Q3C, and the feed of X. X is fed by MPX, which
mirrors the reference through the npn pair QXD and QXM and through MPXD,
so that the feed follows Q1's current, which is Vbe2 over RE. The currents
of Q2 and Q3 are set by the drops across RC2 and RC3, which the two loops
pin.

2.6 The photodiode of the specification's test condition is drawn from IN
to ground, so its cathode is at IN and its DC current leaves IN. Q1 then
carries more than the feed of X, and the difference comes from GN through
Rf and starves Q3. Section 13 gives the average DC photocurrent up to which
every row holds, in both polarities.

3. Ports
========

The core has six pins, listed in the table below. Each is labelled on
metal in the top cell of the layout.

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
     - Output voltage of the follower Q5, one Vbe below GN
       (``doc/tia_dc.rst``)
   * - VCC
     - supply
     - 2.375 to 2.625 V
   * - VSS
     - ground
     - Ground and substrate
   * - TRIM0, TRIM1
     - input
     - Trim code, TRIM1 times 2 plus TRIM0, a one at VCC and a zero at 0 V.
       Code 3 is the default and the highest transimpedance (section 14)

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
     - Nx 3, Nx 1
     - Local feedback and its cascode
     - one unit each in its own ring
   * - RE, RC2
     - rppd
     - 1 by 4.55 um, 1 by 10 um
     - Input bias, local loop load
     - rppd_array, one resistor each
   * - RD, CD_1, CD_2
     - rppd, cap_cmim
     - 4 by 5.5 um, two of 16 by 16 um
     - Damping of the local loop
     - rppd_array, mim_bank of one section
   * - Q4
     - npn13G2
     - Nx 2, collector at GN
     - Level shift from X to B3
     - one unit in its own ring
   * - Q3, Q3C
     - npn13G2
     - Nx 9, Nx 2
     - Gain stage and its cascode
     - a row of nine units of Nx 1 in one ring, one unit
   * - RC3, RF, CF
     - rppd, rppd, cap_cmim
     - 2 by 5 um, 2 by 4 um, 3.05 by 3.05 um
     - Gain stage load, feedback
     - rppd_array each, one cap_cmim
   * - Q5, RC5_1, RC5_2, CB5, R5S
     - npn13G2, rppd, cap_cmim, rppd
     - Nx 2, 2 by 4.75 um each, two in series, 22 by 22 um, 2 by 17 um
     - Output follower, its collector load and bypass, its sink
     - one unit in its own ring, rppd_array each, one cap_cmim
   * - RL0_1 to RL0_4, RL1_1, RL1_2, CL0, CL1
     - rppd, cap_cmim
     - 1 by 5.2 um each, four and two in series, 1.8 by 1.8 um, 2.55 by
       2.55 um
     - Trim legs from GN to L0 and L1
     - rppd_array, ratio 1 to 2, one cap_cmim each
   * - MS0, MS1
     - sg13_hv_pmos
     - 12 by 0.45 um in 2 fingers, 24 by 0.45 um in 4 fingers
     - Trim switches from L0 and L1 to X
     - one n-well of their own with an ntap ring at W
   * - RG0_1 to RG0_8, RG1_1 to RG1_8, RW_1 to RW_8
     - rppd
     - 0.5 by 12.5 um each, eight in series
     - Gate feeds from TRIM0 and TRIM1, n-well feed from VCC
     - rppd_array of three resistors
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
     - Nx 1 and Nx 6, 1 by 8.2 um and 2 by 2.3 um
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

4.2 Q3 is drawn in the schematic as one device of Nx 9, because
extraction merges the nine units of the layout into one npn13G2 of Nx 9,
which has one thermal node (section 9). LVS matches the two.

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
devices share rows two and three, so that X, GN, OUT, B3 and C3 stay short.

.. list-table::
   :header-rows: 1

   * - Row
     - Parts, left to right
   * - 1
     - Bias PMOS in one n-well and ntap ring: MPD, MPA, MPB, MPC, MPXR, MPXD,
       MPS, then the bias resistors of the trim switches
   * - 2
     - RD, RC2, Q2C, MPX in its own n-well, the trim switches in theirs, CF,
       CL0, CL1, the leg resistors, RC3, Q3C, Q5, RC5
   * - 3
     - RE, Q2, Q1, Q4, Q4S, RF, the row of Q3
   * - 4
     - R4S, QNB, RNB, QD1, QD2, QA, QAD, QB, RR, the pair QXD and QXM, the
       array of RXD and RXM, R5S
   * - 5
     - The mim_bank of CD, then CPX and CB5

5.3 Each npn13G2 sits in a ptap ring tied to VSS, its collector and base
strips lifted to thin Metal2 bars and its emitter on the PCell's Metal2
pad. The nine units of Q3 are abutted in one ring, with collector and
base buses on Metal3 and the emitters joined on Metal2. Each PMOS has its
source and drain fingers strapped on Metal2 and its gates joined by a poly
bar whose contacts lie above the pSD. The top plates of CF, CPX, CB5 and
the bank of CD come down to Metal5 islands beside the capacitors.

5.4 ``indgrid.route`` routes on a grid of 0.7 um over Metal2 to Metal5
with wires 0.4 um wide, so that two nets on neighbouring grid lines keep
the kit's wide-metal spacing. Everything already drawn is an obstacle, and
each pin is reached through one via from the next metal layer. The nets IN,
X, B1, C2, B3, C3, GN and OUT are routed first and keep the grid lines beside
their wires free of other nets. Where a net finds no path, it is routed
first and the routing starts again, at most eight times.

5.5 The attempts of this section and sections 5.6 and 5.7 belong to the
first core, laid out for issue 5 and signed off at commit d2a7035, whose
gain node was the pin OUT. Each attempt at that layout was judged on the
extracted netlist by a whole sign-off run of the working tree. Those runs were not kept. The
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
netlist of the sign-off run of the first core at d2a7035, to the supplies
and to other nets, beside the layout estimate of the plan, section 4.4. The schematic has none.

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
op bench on the schematic.

6.2 Q3's current follows the supply and the rppd corner through the drop
across RC3, less the current of Q4, whose collector is at GN. The greatest
Vce on the extracted layout is 1.46 V, on Q5 at fast_hot (section 1).

6.3 The op bench prints the Rf current from the voltage across Rf, GN to
X, and the resistance of a replica of Rf in the testbench, an rppd of Rf's
drawn size with both ends at ground. The extracted netlist renames Rf, so
its own resistance cannot be read there. In a scratch op run of the first
core's schematic at tt that printed both, the replica gave -3.753990 uA and
Rf's own resistance -3.753972 uA.

6.4 RE sets Q1's current, and the feed of X follows it through a
turn-round whose emitter resistors do not scale with RE. With RE at 5 um,
in a run of the op bench on the schematic, Rf carried -33 to -66 uA, and
scaling the turn-round's resistors by the same ratio moved it by 3 uA only.
RE went back to 4.6 um, and to 4.55 um once Q2 grew to Nx 3 and its Vbe,
which sets Q1's current with RE, fell. The Rf current on the extracted
layout then runs from -17.0 to 12.5 uA (section 1).

7. Feed of X
============

7.1 The plan compares two feeds of X at five corners, an sg13_hv_pmos
mirrored from the reference and an rppd resistor from VCC. The study
``studies/tia_feed.py`` (``make feed-study``) swaps the product's feed for a
resistor sized for zero Rf current at tt and runs both through the ac and
op benches. Its table is ``doc/tia_feed.md``, which names the commit it
was made at. The resistor feed RC1 of 2 by 10.59 um puts 1.3 fF on X against
12 to 20 fF for MPX and lowers the noise by about 0.3 pA/rtHz. It does not
follow Q1. Rf then carries 190 uA at slow_cold and -228 uA at fast_hot, Q3
falls to 141 uA at slow_cold, and the power at fast_hot rises to 10.19 mW,
over the limit. MPX holds the Rf current within -17.0 to 12.4 uA on the
schematic and stays the product's feed.

7.2 The hv PMOS is weak. A lone device swept in a scratch run of this
design carried about 10 uA per um of width at the overdrive that 0.6 V
across it leaves at slow_cold, so holding MPX in saturation there would
need 60 um or more. MPX runs near the edge of saturation there instead. Its
channel length of 0.7 um and the emitter resistors of QXD and QXM hold the
mirror ratio against the supply and the mismatch of the turn-round.

8. Step response
================

The step bench drives a 20 uA photocurrent step with a 5 ps edge into IN.
The table below gives its figures on the extracted netlist from
``signoff sim signoff/tia.toml step --samples 0`` at commit 6a89bec. The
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
     - -9.42
     - 6.7
     - 17.7
     - 97.1
   * - slow_hot
     - -9.99
     - 8.3
     - 24.1
     - 130.9
   * - slow_cold
     - -9.78
     - 2.4
     - 21.9
     - 111.3
   * - fast_cold
     - -8.81
     - 2.4
     - 12.8
     - 67.9
   * - fast_hot
     - -8.68
     - 8.2
     - 15.8
     - 85.4

9. Self-heating and group delay
===============================

9.1 The kit's npn13G2 heats itself, with a thermal time constant of about
5 ns for every Nx. The power of Q3 follows the output current, and the
shift of its Vbe acts as an offset inside the main loop. Q4's collector
sits at GN, so Q4's power moves against Q3's, and its Vbe shift cancels
part of Q3's in the loop.

9.2 Extraction merges the parallel units of Q3 into one npn13G2 of their
summed Nx, which has one thermal node and a thermal resistance that does
not scale as that of separate units. With six units of Nx 1 drawn apart in
the schematic the core gave 3 to 8 ps with the layout estimate, and the
extracted netlist of the same layout gave 12.6 to 19.6 ps at every corner
(design review row 60). Scratch runs with self-heating switched off in
single devices showed that the doublet comes from Q3 and Q4 together. Q3
is therefore drawn as one device of Nx 9, as extraction sees it, and Q4
of Nx 2 at about 0.45 mA sets the balance of the two.

9.3 The follower Q5 is outside the loop, so its Vbe shift reaches OUT
unchecked. Below the corner of RC5 and CB5, Q5 carries Vout/R5S at a Vce of
VCC - Vout (1 + RC5/R5S). Its power therefore moves with the output level
in proportion to 2 Vce - VCC, and holds still when Vce is half the supply.
RC5 is 9.5 um long, 0.56 of R5S. It sets Vce of Q5 above half the supply
at the hot corners and below it at the cold corners, so that the error is
split between the two ends (doc/tia_dc.rst). A longer RC5 balances the hot
corners alone, and with the wire resistance of section 15 it raises gd at
slow_cold (row 73). CB5 holds C5 still above the thermal corner.
Without CB5 the load current moved C5, which reached GN through Q5's
base-collector capacitance, and gd at slow_hot was 15 ps in scratch runs
(row 61). The balance of RC5 and R5S holds at one output level only
(rows 58 and 73).

9.4 CD and RD make the input look inductive, and that inductance adds
delay at low frequency. The mim_bank that draws CD holds at least two units
of 16 by 16 um, and RD is 4.5 um long to win back the bandwidth that the
larger CD cost.

10. Verification
================

10.1 The benches are xschem testbenches, ``xschem/tia_ac_tb.sch``,
``tia_op_tb.sch``, ``tia_step_tb.sch``, ``tia_codes_tb.sch`` and
``tia_trim_tb.sch``. Each includes an ngspice control script from
``benches/`` that writes ASCII raw files, and a measurement script reads
them and prints the figures. The ac, op and step benches hold both trim
pins at VCC. The codes bench is the ac deck with the code as the parameter
trim, and the trim bench steps through the four codes with alterparam in
one run. The ac, op, codes and trim benches run in ``signoff run`` on the
extracted netlist at the nine corners of section 1, the step bench in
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
   * - span_db, step_min_db, step_max_db
     - the same figures by hand from four printed transimpedances
     - ``tests/test_tia_trim.py``
   * - rise_ps, overshoot_pct, settle_ps
     - 2.197 RC, zero and the analytic settling of a single pole
     - ``tests/test_tia_op.py``

10.3 The measurement scripts are tested on short fixed raw files in
``tests/cases/`` for a case just past each limit, unequal values in both
orders, and missing or garbled files, which must fail. The router and the
parts are tested in ``tests/test_route.py`` and ``tests/test_parts.py``.

10.4 ``make check`` runs the own guard check on the layout, which finds 27
npn13G2 in closed rings tied to VSS. The four planted faults below are
patches in ``tests/faults/`` that ``signoff run`` applies to a copy of the
project, and each was caught in the run of section 1. The zt figure of
rf_halved is from that run's fault log.

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted in
     - Caught by
   * - rf_halved
     - Rf drawn and netlisted 4 um wide, half its resistance
     - spec:zt, 46.24 dBOhm at fast_hot
   * - be_short
     - a Metal1 strap from base to emitter of Q1 in the layout
     - lvs, with B1 and IN joined
   * - no_guard_ring
     - Q1's ptap ring left out of the layout
     - the own guard check, which finds the ring with no contacts
   * - trim_leg_open
     - the switch MS1 left out of the schematic and the layout
     - spec:trim_span, 0.64 dB at tt_high_hot

11. Known limits
================

11.1 The schematic alone misses bw at slow_hot (14.53 GHz, section 1.3).
The core's compensation counts on its wiring capacitance, and Cf was chosen
for the range from no wiring to the layout estimate of section 12. A
layout whose wiring is much lighter than today's would need Cf drawn
again.

11.2 Every wire of the router is 0.4 um wide and every via it draws has
one cut. The kit's technology LEF rates Metal2 to Metal5 at 2 mA per um
and a via at 0.4 mA a cut. By ``doc/tia_dc.rst``, IN and X carry Q1's 0.55
to 0.76 mA, C3 carries Q3's current of more than 1 mA at fast_hot, and VCC
and VSS carry the whole 3.7 mA there, so single vias on those nets are over the rating and
some 0.4 um wires too. Sign-off does not judge current density. Wide nets
with via arrays cost capacitance, and the core of issue 15 has kept the
router's single wires, so this remains open.

11.3 Magic extracts no wiring resistance in the nets to an npn13G2, so
the sign-off of section 1 sees none there. The own extraction of section 15
adds it and breaks bw, gd, bw_codes, noise_codes and gd_codes by wide
margins. That is the largest open fault of the core, and it is listed in
``part:tool:npn_wire_res`` of ``signoff/pending``.

11.4 Only the mirror of QXD and QXM is a common-centroid pair. The PMOS
mirror is drawn side by side in one n-well, and the mirror of QNB and Q4S
as two units in their own rings.

11.5 Rf's size is written three times, in the schematic, in the layout
generator and in the replica of the op bench. LVS holds the first two
together and a test holds the replica to the schematic. Under the fault
rf_halved the replica keeps the full size, so rf_current reads half the
true current there.

11.6 The extracted netlist joins QXD_1 and QXD_2, and QXM_1 and QXM_2, into
single devices of Nx 2, and the nine units of Q3 into one of Nx 9, so the op
figures of the layout are not named as the schematic's are. Magic also
splits one poly piece off each rppd head into a net of its own, which
sign-off ties to ground through 1e15 Ohm.

11.7 ngspice prints that the temperature limiting function of the HBT
model received NaN in every op run. The operating points converge and
agree between the op and ac benches within 0.1 % of power.

11.8 The delay span is taken on the grid of the control script, 100 points
a decade, and ends with a point at exactly 15 GHz from a second AC analysis
of one point. The noise span is taken on the same grid and cut at 15 GHz,
with the squared density interpolated linearly in frequency across the last
interval.

11.9 The output follower's power balance holds at one output level only
(section 9.3), and the power at fast_hot, 9.65 mW, leaves 0.35 mW to the
limit and misses the 9.5 mW aim of issue 15.

12. Speed margin and redesign
=============================

12.1 The core of issue 4 met every row on the schematic with no speed to
spare, and the layout and the trim both cost speed. The margin study
``doc/tia_margin.md`` (``make margin-study``) adds a layout estimate to a
copy of the schematic netlist as capacitors to ground and runs the ac bench
at five corners, as drawn and at four switch-free codes over 2.1 dB that
hold Rf times Cf with both legs off, then the codes bench with the real
legs at the four codes. The estimate is the extracted wiring capacitance
of the first core's layout (section 5.7) with 30 % added, the net that was
OUT there going on GN, and the plan's 15 fF on the new pin OUT. It adds
nothing on the nets of the legs. The document names the commit it was
made at.

12.2 With the estimate and the real legs the core meets every row of the
specification at every corner and code but gd_codes, which it misses by
0.03 ps at slow_hot (10.03 ps at code 1, 9.68 to 10.03 ps over the four
codes). The extracted layout, whose wiring differs from the estimate, meets
gd_codes with 1.15 ps to spare (section 1). Against the aim of issue 15 the
core meets zt at the lowest code (50.80 dBOhm), noise (20.60 pA/rtHz) and
peaking (0.372 dB) and misses bw (15.73 GHz at slow_cold), gd and power
(9.65 mW at fast_hot). Before the legs, with Cf of 3.6 um, the same study
gave 16.11 GHz and 7.72 ps.

12.3 The table below gives each structural attempt of issue 15 with its
worst figures over the five corners and the drawn code and code 0, with the
layout estimate on the schematic. Every attempt was run by a scratch
harness that writes the ac bench's deck for each corner and reads the runs
with ``benches/tia_ac.py``. The runs were not kept.

.. list-table::
   :header-rows: 1

   * - Attempt
     - bw, GHz
     - peaking, dB
     - gd, ps
     - power, mW
   * - First core, as drawn (from ``doc/tia_margin.md`` at cdf9731)
     - 14.20
     - 1.80
     - 13.95
     - 8.59
   * - Output follower Q5 with a collector rppd and an npn sink mirrored
       from NB, Cf resized (issue 5, section 11 of that datasheet)
     - 13.96
     - not recorded
     - 14.7
     - not recorded
   * - Q3 as five to eight units and Q4 at twice its current, without a
       follower, Cf from 3.5 to 5 um
     - 13.65 at best
     - 0.00 to 1.80
     - 9.22 at best
     - 8.91
   * - Follower with an ideal sink, no self-heating in Q5, Q3 of five
       units, Q4 at twice its current, Rf 4 um, Cf 3.75 um
     - 16.72
     - 0.00
     - 7.24
     - 10.49
   * - The same with Q5's self-heating and its collector at VCC
     - 16.30
     - 0.00
     - 17.22
     - 10.22
   * - Bootstrapped collector, a PMOS source follower from OUT holding C5,
       with a PMOS feed and an npn or NMOS sink
     - 11 to 15
     - 0.00
     - 12 to 56
     - 10.4 to 11.6
   * - Collector rppd and rppd sink without a bypass
     - 16.56
     - 1.25
     - 14.97
     - 10.45
   * - The same with CB5, Q3 of six units drawn apart, RC2 and RE
       retuned, Cf 3.75 um
     - 16.27
     - 0.00
     - 7.97
     - 9.68
   * - The same with Q3 as one device of Nx 6, as extraction sees it
     - 16.17
     - 0.01
     - 19.67, drawn code only
     - 9.68
   * - Q3 of Nx 10, Q4 of Nx 2, R4S 2.3 um, RC5 7 um, Cf 3.5 um, RE
       4.6 um (signed off at 6054116, margin study run on that commit)
     - 15.91
     - 0.16
     - 9.65
     - 9.76
   * - The same, retuned on the estimate: Q2 of Nx 3, Q3 of Nx 9, RD
       5.5 um, Cf 3.6 um, RC5 8 um, R5S 17 um, CB5 22 um
     - 16.34
     - 0.01
     - 7.96
     - 9.66
   * - The same with MPX of 12 fingers, RE 5.35 um and Cf 3.7 um, for
       power
     - 16.49
     - 0.01
     - 8.01
     - 9.63
   * - The retuned core with RE 4.55 um (signed off at 18aef2e, margin
       study at aceecb1)
     - 16.11
     - 0.01
     - 7.72
     - 9.65
   * - The same with the trim legs and Cf 3.05 um (section 1,
       ``doc/tia_margin.md``, real legs)
     - 15.73
     - 0.37
     - 10.03
     - 9.65

12.4 The aim of issue 15 with the layout estimate is bw 16.5 GHz or more,
peaking 1.2 dB or less, gd 8 ps or less, zt 50.3 dBOhm or more at the
lowest code, noise 22 pA/rtHz or less and power 9.5 mW or less at fast_hot.
Two attempts of the table above came within 0.2 GHz of the bw aim and
0.2 mW of the power aim at once, and none met both. Power falls only with
the currents of Q1, Q2, Q3 and Q5, and every one of those cuts cost
bandwidth or group delay in the runs of this section. The aim stays unmet
by the figures of section 12.2. Every limit is met on the extracted
layout, and with the estimate every limit but gd_codes.

12.5 The retuned rows trade robustness for the aim. Without any wiring
capacitance the core of section 1 gives 14.53 GHz at slow_hot (section
1.3) and, in a scratch run, the version with MPX of 12 fingers 12.94 GHz,
against 14.73 GHz for the core signed off at 6054116. With 60 % of the
estimate, in scratch runs, all three give 16.07 to 16.43 GHz. The version with MPX of 12 fingers was not kept for
that reason, and because RE and the turn-round of the feed would have had
to move together.

13. Operating range
===================

13.1 The photodiode of the specification's test condition is drawn from IN
to ground. Its cathode is at IN and its DC current leaves IN. The study
``doc/tia_photo.md`` (``make photo-study``) steps an average DC
photocurrent of 0, 10, 20, 50, 100, 150, 200, 300, 400 and 500 uA in both
polarities at the five corners on the extracted layout at code 3, and
gives for each corner the largest current of its list up to which every ac
row holds, with gd and Vce at every step.

13.2 The table below gives the held current, the largest current of the
list up to which every row holds, and the row that fails first above it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Out of IN, uA
     - First miss out of IN
     - Into IN, uA
     - First miss into IN
   * - tt
     - 200
     - bw at 300 uA
     - 400
     - bw and vce at 500 uA
   * - slow_hot
     - 20
     - bw at 50 uA
     - 200
     - bw at 300 uA
   * - slow_cold
     - 0
     - bw at 10 uA, 14.96 GHz
     - 500 or more
     - none
   * - fast_cold
     - 400
     - zt, bw and gd at 500 uA
     - 300
     - gd at 400 uA
   * - fast_hot
     - 500 or more
     - none
     - 200
     - power and vce at 300 uA

13.3 With the specification's polarity the core holds no average
photocurrent at slow_cold, where bw, 15.25 GHz with none, falls below
15 GHz at 10 uA. The current out of IN comes from GN through Rf and starves
Q3. At the other corners it holds 20 uA or more. With the opposite polarity
the limit is 200 uA at slow_hot, where bw falls, and at fast_hot, where the
power and Q5's Vce pass their limits.

13.4 The study ``doc/tia_range.md`` (``make range-study``) runs the rest
of the operating range on the extracted layout at the five corners and
code 3. With the photodiode at 100 fF in place of 150 fF the core misses
bw at slow_cold (14.85 GHz), and at 200 fF it misses bw (14.84 GHz) and gd
(10.13 ps) at slow_hot. Every other corner holds every row at both values.

13.5 The table below gives the gain from VCC to OUT from the same study,
in dB of V/V. The specification sets no limit on it.

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 MHz
     - 1 GHz
     - 10 GHz
   * - tt
     - -33.1
     - -33.7
     - -13.1
   * - slow_hot
     - -31.1
     - -28.2
     - -12.8
   * - slow_cold
     - -37.5
     - -39.3
     - -12.5
   * - fast_cold
     - -34.5
     - -41.1
     - -13.3
   * - fast_hot
     - -31.6
     - -31.0
     - -14.1

13.6 A supply step from 0 V to VCC in 1 ns does not converge with the
kit's settings at fast_hot. ngspice stops with a time step too small at Q4
at 1.92 ns, as the ramp ends. The other four corners converge and settle. With a 10 ns ramp every corner converges, and every
run that converged ends within 0.4 mV and 0.1 % of the op bench's
operating point, settled within 2 mV on OUT and 1 % of supply current
after 92 to 165 ns. Whether the core starts at fast_hot on a 1 ns ramp is
therefore not shown.

14. Trim
========

14.1 Two legs across Rf lower the transimpedance by code. Each leg is an
rppd from GN with its own cap_cmim beside it, so that each leg's resistance
times capacitance matches Rf times Cf, and an sg13_hv_pmos switch from the
leg's far end to X. TRIM0 switches the smaller leg and TRIM1 the larger.
A switch conducts with its gate at 0 V, so a trim pin at 0 V puts its leg
in. The table below gives the codes.

.. list-table::
   :header-rows: 1

   * - Code
     - TRIM1, TRIM0
     - Legs in
     - zt at tt, dBOhm
   * - 0
     - 0 V, 0 V
     - both
     - 51.46
   * - 1
     - 0 V, VCC
     - the larger, leg 1
     - 52.08
   * - 2
     - VCC, 0 V
     - the smaller, leg 0
     - 52.73
   * - 3
     - VCC, VCC
     - none
     - 53.44

14.2 The gate of each switch is fed from its trim pin through an rppd of
about 50 kOhm, and the shared n-well from VCC through another, as RF
switches are biased. Above a few hundred MHz gate and well follow the
channel, so that less of the switch's capacitance reaches AC ground, while
at 10 MHz the on-resistance is that of a gate at 0 V.

14.3 The switches sit at X and are 12 and 24 um wide, so that their
on-resistance of some 0.5 to 1.1 kOhm is a small part of the legs. Their
resistance rises with temperature and does not follow the rppd, so the
span is least at the hot corners. The leg weights, 4 and 2 segments of
5.2 um, set the steps in code order, and the three steps, which parallel
legs cannot make equal, run from 0.57 to 0.76 dB. The trim rows of section
1 give the span and the steps at every corner.

14.4 The table below gives each recorded trim attempt with its worst
figures over the five corners and four codes. The first two rows are the
review's runs, recorded in the plan, section 4.5. The others were run on
the schematic with the layout estimate by the scratch harness of section
12, except the last two, which are sign-off runs of the extracted layout
at the working tree. None of the scratch runs was kept.

.. list-table::
   :header-rows: 1

   * - Attempt
     - bw, GHz
     - gd, ps
     - peaking, dB
     - span, dB
     - greatest step, dB
   * - Review, the plan's faster core: switches of 6 and 12 um between leg
       halves
     - 14.74
     - 16.0
     - not recorded
     - not recorded
     - 0.88
   * - Review: switches at the gain-node end, gate through 50 kOhm rhigh
     - 13.54
     - 16.49
     - 1.52
     - not recorded
     - 0.89
   * - Switches of 6 and 12 um at GN, no bias resistors
     - 13.99
     - 18.96
     - 1.80
     - 1.67 to 2.18
     - 0.83
   * - The same with gate and n-well through 100 um of 0.5 um rppd
     - 14.53
     - 13.57
     - 0.75
     - 1.67 to 2.18
     - 0.83
   * - The same at X
     - 14.50
     - 12.37
     - 0.62
     - 1.68 to 2.17
     - 0.82
   * - The same between leg halves
     - 10.64
     - 10.32
     - 0.03
     - 1.65 to 2.14
     - 0.80
   * - Switches of 20 and 40 um at X, biased
     - 13.31
     - 9.29
     - 0.21
     - 1.99 to 2.22
     - 0.77
   * - Switches of 12 and 24 um at X, biased, Cf 3.1 um, leg caps 1.5 times
       (60 % of the estimate)
     - 16.25
     - 7.70
     - 0.01
     - 1.89 to 2.20
     - 0.77
   * - Extracted layout, legs beside CF, bias resistors in the last row,
       Cf 3.1 um
     - 13.64
     - 9.50
     - 0.01
     - 1.84 to 2.13
     - 0.76
   * - Extracted layout, switches beside MPX, bias resistors in the first
       row, Cf 3.05 um, RC5 8 um, delay span to 14.79 GHz
     - 15.21
     - 9.26
     - 0.23
     - 1.84 to 2.13
     - 0.76

14.5 The layout added 11 and 9 fF of wiring to X and GN when the legs were
first placed beside CF, and about 20 fF to each bias net, whose capacitance
to ground undoes the bootstrap. Placing the switches beside MPX, at the
other end of X, and the bias resistors above them in the first row, brought
X down from 26 to 20 fF and the bias nets to 5 to 13 fF. Cf was then set
on the extracted netlist at 3.05 um, between 3.0 um, which left 0.12 ps to
the gd row, and 3.1 um, which left 0.32 GHz to the bw row.

14.6 The codes run in code order, and the steps are taken in code order,
so a code out of order shows as a negative least step. The greatest step is
taken in code order too, which equals the greatest step in transimpedance
order whenever the codes are in order.

15. Wire resistance
===================

15.1 Magic leaves out the wire resistance of every net that ends on an
npn13G2. ``indgrid.wire_res`` measures it from the GDS for every such
terminal of ``rgc_tia``, as a network from the net's other connections to
each terminal with the kit's sheet and via resistances, and writes it as
resistors into a copy of the extracted netlist. ``make wire-res``
(``studies/tia_wire_res.py``) runs the ac, codes and trim benches on that
copy and on the unchanged extracted netlist at five corners and writes
``doc/tia_wire_res.md``, which names its commit. The table below gives the
worst figure of each row on both netlists from that run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Sign-off netlist
     - With wire resistance
   * - zt
     - 50 dBOhm or more
     - 52.74 (fast_hot)
     - 52.64 (fast_hot)
   * - bw
     - 15 GHz or more
     - 15.25 (slow_cold)
     - 9.87 (slow_hot), missed
   * - noise
     - 25 pA/rtHz or less
     - 19.23 (slow_hot)
     - 24.94 (slow_hot)
   * - peaking
     - 1.5 dB or less
     - 0.037 (slow_hot)
     - 0.621 (fast_hot)
   * - gd
     - 10 ps or less
     - 8.85 (slow_hot)
     - 19.92 (slow_cold), missed
   * - power
     - 10 mW or less
     - 9.65 (fast_hot)
     - 9.50 (fast_hot)
   * - vce
     - 1.6 V or less
     - 1.456 (fast_hot)
     - 1.420 (fast_hot)
   * - zt_codes
     - 50 dBOhm or more
     - 50.80 (fast_cold, code 0)
     - 50.71 (fast_cold, code 0)
   * - bw_codes
     - 15 GHz or more
     - 15.20 (slow_cold, code 2)
     - 9.82 (slow_hot, code 2), missed
   * - noise_codes
     - 25 pA/rtHz or less
     - 20.31 (slow_hot, code 0)
     - 26.51 (slow_hot, code 0), missed
   * - peaking_codes
     - 1.5 dB or less
     - 0.228 (fast_hot, code 0)
     - 0.621 (fast_hot, code 3)
   * - gd_codes
     - 10 ps or less
     - 8.85 (slow_hot, code 3)
     - 24.70 (slow_cold, code 0), missed
   * - trim_span
     - 1.8 dB or more
     - 1.836 (fast_hot)
     - 1.855 (fast_hot)
   * - trim_step_min
     - 0.3 dB or more
     - 0.575 (fast_hot)
     - 0.580 (fast_hot)
   * - trim_step_max
     - 0.8 dB or less
     - 0.758 (slow_cold)
     - 0.747 (slow_cold)

15.2 The 48 terminal resistances run from 9 to 71 Ohm at the kit's
nominal rules and up to 134 Ohm at its high rules. Most of each figure is
the router's single vias, 9 Ohm a cut. The greatest are the base of Q3C on
VCAS (71 Ohm), the emitters of the turn-round QXD and of the sink Q4S (64
Ohm each) and the emitter of Q3 to VSS (36 Ohm). In scratch runs of the
study's netlist at slow_hot, not kept, the four emitter resistances to VSS
alone took bw to 9.67 GHz, and all the others without those to 14.09 GHz
with 3.27 dB of peaking. The emitter of Q3 carries more than 1 mA, so
36 Ohm there is emitter degeneration that the design never had.

15.3 The layout is not mended yet. The remedy is the one of section 11.2:
via arrays and wide straps, above all on the emitter returns of Q3, Q4S
and the turn-round, which the router does not draw. Until then the rows
of the table are listed with their figures in ``part:tool:npn_wire_res``
of ``signoff/pending``, and the sign-off of section 1 stands on a netlist
that leaves this resistance out.

15.4 ``tests/test_wire_res.py`` compares the net ENB with a hand
calculation of its five single vias and 3.21 Ohm of wire (48.21 against
48.22 Ohm). The figure of a merged device is that of its units joined, as
its netlist line sees them. The MOS, rppd and cap_cmim terminals of each
net are joined at no resistance, so those devices still see none.

16. Crossings
=============

16.1 The study ``doc/tia_crossings.md`` (``make crossings``) runs the codes
bench at the four codes and the trim bench on the extracted layout at
twelve crossings of the specification's ranges, with the kit's corner
libraries. Four are the slow process at the high supply and the fast
process at the low supply, each at both temperature ends. Eight put the
transistors, HBT and MOS together, at one extreme and the resistors and
capacitors at the other, at both supply ends and both temperature ends.

16.2 Five of the twelve miss a row, as the table below gives. A crossing
is named by its MOS process, its resistor and capacitor corner, its
supply end and its temperature end.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Rows missed
   * - ss_bcs_high_hot
     - gd 10.67 to 13.42 ps at codes 3 to 0, trim_span 1.720 dB
   * - ss_bcs_low_hot
     - gd 11.55 to 12.30 ps at every code
   * - ss_wcs_high_hot
     - trim_span 1.782 dB
   * - ss_bcs_low_cold
     - zt 49.84 dBOhm at code 0
   * - ff_wcs_low_cold
     - bw 14.96 GHz at code 0

16.3 None is mended yet. Slow transistors with fast passives at the hot end
miss gd by up to 3.4 ps, which needs more speed in the core than a change
of Cf gives, and the span falls short where the switches are slow and the
rppd fast. The crossings stay listed with these figures in
``part:study:crossings`` of ``signoff/pending``. The other rows hold at
every crossing, the nearest peaking at 1.412 dB, trim_step_max at 0.779 dB,
vce at 1.468 V, power at 9.49 mW and noise at 20.46 pA/rtHz.

16.4 The typical process at the four ends of the supply and temperature
ranges is a sign-off corner (section 1.1), and holds every row. The table
below gives, from the sign-off run of section 1, the least zt_codes and
bw_codes and the greatest noise_codes over the four codes, gd_codes at
each code, and the trim span.

.. list-table::
   :header-rows: 1

   * - Corner
     - zt_codes, dBOhm
     - bw_codes, GHz
     - noise_codes, pA/rtHz
     - gd_codes at codes 0, 1, 2, 3, ps
     - trim_span, dB
   * - tt_low_cold
     - 50.91
     - 18.01
     - 15.63
     - 4.22, 4.73, 4.20, 4.56
     - 2.141
   * - tt_low_hot
     - 51.34
     - 17.97
     - 19.27
     - 8.16, 8.23, 8.20, 8.40
     - 1.908
   * - tt_high_cold
     - 51.62
     - 24.37
     - 14.59
     - 5.05, 5.78, 4.45, 3.11
     - 2.038
   * - tt_high_hot
     - 51.74
     - 20.93
     - 18.27
     - 8.65, 7.29, 7.14, 6.99
     - 1.810
