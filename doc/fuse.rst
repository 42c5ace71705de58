indgrid fuse-trim read path
===========================

1. Specification
================

1.1 The read path ``fuse_read`` has a schematic and no layout yet, so its
rows are measured on the schematic. The intact links of the read bench are
the drawn ``fuse_link`` cell as Magic extracts it, with its wiring
capacitance. The table below gives the rows of signoff/fuse.limits.toml as
measured by ``signoff run signoff/fuse.toml`` at commit 8383e99, at the five
corners and over 100 mismatch samples at tt for each pattern of the
mismatch rows. The margin is the distance of the worst value from its
limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
     - Status
   * - read
     - 0 errors
     - 0
     - every one of 80 runs
     - 0
     - met on the schematic; no layout yet
   * - static
     - 0 to 5 uW
     - 0.632 uW
     - slow_hot
     - 0.632 uW
     - met on the schematic; no layout yet
   * - read_time
     - 0 to 50 us
     - 0 us
     - every corner on the 1 ms ramp
     - 0 us
     - met on the schematic; no layout yet
   * - read_mc
     - 0 errors
     - 0
     - every one of 200 samples at tt
     - 0
     - met on the schematic; no layout yet
   * - margin_mc
     - 10 mV or more, 3 sigma
     - 66.29 mV
     - tt, pattern 2
     - 56.29 mV
     - met on the schematic; no layout yet
   * - read_mc_slow
     - 0 errors
     - 0
     - every one of 200 samples at tt
     - 0
     - met on the schematic; no layout yet
   * - margin_mc_slow
     - 10 mV or more, 3 sigma
     - 49.27 mV
     - tt, pattern 2
     - 39.27 mV
     - met on the schematic; no layout yet

1.2 Sign-off takes the value nearest either limit as the worst. The static
and read_time rows have a lower limit of 0, so their least values are
printed as the worst. The greatest static power is 1.629 uW at fast_cold,
3.37 uW under its limit. The longest read time is 0.353 us at slow_hot on
the 1 us ramp, 49.65 us under its limit. The 3-sigma figure is the mean
less three standard deviations of the 100 samples.

1.3 DRC, LVS and extraction of ``fuse_link`` passed in the same run.
``fuse_read`` is not laid out, so it was not checked, and the configuration
plants no faults. The run ended SIGNOFF OPEN. Every row was met on the
schematic and stays on ``signoff/pending`` until the layout is signed off.

2. Operation
============

2.1 The read path senses two fuse links against a reference once at
power-up and holds the two-bit trim word for as long as the supply stays
up. A power-on detector of four devices trips when VCC exceeds about one
NMOS and one PMOS threshold. The long PMOS MPR feeds the diode MND, and
once VCC is a PMOS threshold above the diode voltage n1, MS overcomes MNK
and x0 rises. Two inverters follow, and porb rises. MOS capacitors on n1
and x0 hold these weakly driven nodes against the kick of x0 at the trip.

2.2 Two current-starved delays follow the detector. MC1 charges the MOS
capacitor CAP1 once x1 falls, and d1 rises after the first delay. MC2 then
charges CAP2, and d2n rises after the second. The sense latches fire while
d1 is high and d2n is still low, so fire is one pulse.

2.3 While porb is high and d2n is low, the read enable ren is low. In each
bit k two PMOS head switches, MHAk and MHBk, then feed the link (from pin
FSk to pin Fk) and the reference rppd RRk (about 400 Ohm) from VCC. The
NMOS sinks MSAk and MSBk load both through rppd loads RLAk and RLBk of
about 8 kOhm. An intact link of tens of Ohm sets Fk above the reference
side bk, and a blown link of 2 kOhm or more sets Fk below it.

2.4 fire clocks a StrongARM comparator per bit, with Fk and bk on its input
pair MIkA and MIkB. The side that falls first sets an SR latch of two NAND
gates, which holds TRIMk and TRIMBk at full swing. Once d2n rises, ren goes
high, the heads and sinks turn off and the read current stops. From then
on only the detector and leakage draw current from VCC.

3. Ports
========

3.1 The block has ten pins, listed in the table below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VCC
     - supply
     - 2.375 to 2.625 V, ramped from 0 V in 1 us to 1 ms
   * - VSS
     - ground
     - Ground and substrate
   * - FS0, FS1
     - output
     - Supply side of the link of bit 0 and bit 1, driven from VCC by the
       head switch during the read
   * - F0, F1
     - input
     - Sense side of the link of bit 0 and bit 1, loaded by an rppd to the
       sink during the read
   * - TRIM0, TRIM1
     - output
     - Trim bit, high for a blown link
   * - TRIMB0, TRIMB1
     - output
     - Complement of the trim bit

3.2 The trim outputs are full-swing levels at the supply, as the table
below gives for each link state.

.. list-table::
   :header-rows: 1

   * - Link of bit k
     - Resistance
     - TRIMk
     - TRIMBk
   * - intact
     - tens of Ohm
     - VSS
     - VCC
   * - blown
     - 2 kOhm or more
     - VCC
     - VSS

4. Power-on trip and sense current
==================================

4.1 On a 1 ms ramp the read fires while the supply is still near the trip
of the detector. The table below gives, at each corner, the supply where
porb rises, the supply where fire rises and the read fires, the supply
current 50 ns before fire rises (the sense current of both bits with the
detector), the peak supply current, and the time for which ren is low. The
fire supply and the currents are from ``signoff sim signoff/fuse.toml read
--schematic --samples 0 --at pattern=1 --at tramp=1m --at rblown=2k`` at
commit 8383e99. The porb supply and the read window are from scratch copies
of those decks that also wrote v(xdut.porb) and v(xdut.ren). They were not
kept.

.. list-table::
   :header-rows: 1

   * - Corner
     - porb rises, V
     - Read fires, V
     - Sense current, uA
     - Peak current, uA
     - ren low, us
   * - tt
     - 1.504
     - 1.505
     - 645
     - 815
     - 1.07
   * - slow_hot
     - 1.375
     - 1.377
     - 513
     - 604
     - 1.64
   * - slow_cold
     - 1.869
     - 1.870
     - 767
     - 1111
     - 0.70
   * - fast_cold
     - 1.607
     - 1.608
     - 790
     - 1090
     - 0.73
   * - fast_hot
     - 1.095
     - 1.097
     - 467
     - 526
     - 2.04

4.2 The read fires between 1.097 V and 1.870 V over the corners. The lowest
trip voltage is 1.097 V, at fast_hot, where the sense current is least and
the margin of an intact link is least (section 5). The peak read current is
1.11 mA, at slow_cold, and it comes when the latches fire. On the 1 us ramp
the read fires after the supply has reached its final value, at every
corner.

5. Figures at every corner
==========================

5.1 The table below gives the bench figures at each corner on both ramps,
with blown links of 2 kOhm. The errors are the greatest over the four
patterns and both blown resistances, the read time the greatest over
patterns 1 and 2, and the static power the range over patterns 0 and 3.
These three come from the run of section 1. The margin is the least over
patterns 1 and 2, from ``signoff sim signoff/fuse.toml read --schematic
--samples 0 --at pattern=1,2 --at tramp=1u,1m --at rblown=2k`` at commit
8383e99, since sign-off measures it only over mismatch. That margin is the
intact link's at every corner. The static row is measured on the 1 us ramp
only.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ramp
     - Errors
     - Margin, mV
     - Read time, us
     - Static power, uW
   * - tt
     - 1 us
     - 0
     - 102.69
     - 0.262
     - 0.993
   * - tt
     - 1 ms
     - 0
     - 54.36
     - 0
     - not a row
   * - slow_hot
     - 1 us
     - 0
     - 87.06
     - 0.353
     - 0.632
   * - slow_hot
     - 1 ms
     - 0
     - 44.01
     - 0
     - not a row
   * - slow_cold
     - 1 us
     - 0
     - 96.69
     - 0.298
     - 0.944
   * - slow_cold
     - 1 ms
     - 0
     - 74.35
     - 0
     - not a row
   * - fast_cold
     - 1 us
     - 0
     - 133.21
     - 0.163
     - 1.629
   * - fast_cold
     - 1 ms
     - 0
     - 65.26
     - 0
     - not a row
   * - fast_hot
     - 1 us
     - 0
     - 115.73
     - 0.212
     - 1.077
   * - fast_hot
     - 1 ms
     - 0
     - 32.24
     - 0
     - not a row

5.2 The simulation runs of this table use the schematic of ``fuse_link``,
and the sign-off run its extraction. Where both measured the same figure,
they agree within 0.1 %.

6. Waveforms
============

6.1 The pictures below show one read on each ramp at tt, pattern 1 (bit 0
blown with 2 kOhm, bit 1 intact), with VCC, TRIM0, TRIM1 and fire. The
left panel shows the whole run and the right one the read. They are drawn
by ``make fuse-plots``, which runs ``signoff sim signoff/fuse.toml read
--schematic --samples 0 --corner tt --at pattern=1 --at tramp=1u,1m --at
rblown=2k`` and ``studies/fuse_plot.py`` on its raw files. The pictures
here were made at commit 8383e99.

.. image:: images/fuse_read_1u.png

.. image:: images/fuse_read_1m.png

6.2 While the supply is under about 0.7 V, before the detector works, fire
rises to 0.16 V (1 ms ramp) or 0.32 V (1 us ramp) and the trim outputs to
0.12 V, and both fall back. The bench takes the last rise of fire as the
firing.

7. Verification
===============

7.1 The read bench is the xschem testbench ``xschem/fuse_read_tb.sch``. It
writes each pattern as link states, ramps the supply and includes the
control script ``benches/fuse_read.ctl``, which writes an ASCII raw file.
``benches/fuse_read.py`` reads it and prints errors, margin_mv, static_uw
and read_us. It is tested in ``tests/test_fuse_read.py`` on short fixed raw
files in ``tests/cases/fuse_read/`` for a case just past each limit,
unequal values in both orders, and missing or garbled files, which must
fail.

7.2 Each figure is compared once with a second calculation, in pytest on
ngspice runs of the same control script at tt on the 1 ms ramp, with the
schematic link, one thread and seed 1. The table below lists them with the
figures of a run at commit 8383e99.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second calculation
     - Bench
     - Second
     - Test
   * - errors
     - a copy of the bench with bit 0's link on bit 1's pins and the other
       way round, ``tests/cases/fuse_read/swapped_links.spice``: pattern 1
       must give 2 errors, patterns 0 and 3 none
     - 0, 2, 0
     - 0, 2, 0
     - ``tests/test_fuse_read_checks.py``
   * - static_uw
     - ngspice's average of i(vcc) over the last 10 us of the same deck,
       times 2.5 V
     - 0.993186 uW
     - 0.993186 uW
     - ``tests/test_fuse_read_checks.py``
   * - margin_mv, intact link
     - a DC operating point of bit 0's sense path, heads and sinks on and
       latch off, at the supply where the bench fires (1.5051 V)
     - 54.369 mV
     - 54.313 mV
     - ``tests/test_fuse_read_checks.py``
   * - margin_mv, blown link
     - the same operating point with a 2 kOhm link
     - 197.88 mV
     - 198.04 mV
     - ``tests/test_fuse_read_checks.py``
   * - read_us
     - the crossings of one fixed waveform, by hand
     - 1.515 us
     - 1.515 us
     - ``tests/test_fuse_read.py``

7.3 Static power agrees within 1e-4 and margin within 0.5 mV. The tests
also show that these tolerances refuse a swapped sign, the average over the
whole run and an operating point at the final supply.

8. Known limits
===============

8.1 ``fuse_read`` has no layout. DRC, LVS and extraction have not run on
it, and every row stands on the schematic only.

8.2 The trip spreads from 1.097 V to 1.870 V, wider than the plan's about
1.5 V. The intact link's margin is least where the trip is lowest, 32.2 mV
at fast_hot on the 1 ms ramp against 54.4 mV at tt. The mismatch rows run
at tt only, so the 3-sigma margin at fast_hot has not been simulated.

8.3 The bench's supply is an ideal source. The read draws 0.47 to 0.79 mA
just above the trip, and the detector has no hysteresis, so a supply with
source resistance might sag below the trip during the read. This has not
been simulated.

8.4 The SR latches have no defined state before the read. If the supply
stops below the trip, the trim word is whatever the latches came up with.

8.5 On the 1 ms ramp the step limit of the control script is 0.353 us,
about the width of the fire pulse at slow_cold and fast_cold (0.33 and
0.36 us). ngspice's truncation control found every edge in these runs, but
the step limit alone does not ensure it.

8.6 The margin is read while fire is rising, so the latch's kickback on its
inputs is part of it. It differs from the operating point by 0.16 mV for a
blown link.

8.7 The static current is flat over the last 10 us, so the second
calculation of static power confirms the sign, the unit and the supply
product but not the span.

8.8 The pins of ``xschem/fuse_read.sym`` are all inout. Magic extracts
``fuse_link`` with an untied substrate, which sign-off ties to ground.
