indgrid design review
=====================

1. Introduction
===============

1.1 This table holds every finding of the two reviews of the plan in
``architecture.md``. Rows 1 to 10 come from the first review, in which three
reviewers each looked for one kind of failure across the whole design. Rows
11 to 13 come from the second review (issue 7). Each row gives the failing
case, its severity, the fix made in the plan (or the reason there is none),
the test or run that must cover it, and the state of that test at this
commit.

1.2 Cases 11 and 12 were found by reading the plan. Nothing was simulated
for them, and their figures are hand estimates. Case 13 was true of the
plan, whose section 3.3 mirrors each route with the same layers, and the
``hbt_pair`` generator was drawn to the fix. The severities of cases 11 to
13 were set here from the cases.

1.3 At this commit the project holds only the skeleton, the ``guard_ring``
and ``hbt_pair`` primitives, their test cells, the pair bench and the own
guard check. The TIA core ``rgc_tia`` is the work of issues 4 and 5.

1.4 A state is either *exists* or *not built yet*. A row that is not built
yet names the part that will build its test. The row changes to *exists* in
the change that lands that part together with the test. When a pending part
must follow a rule from this review, the rule is recorded in that part's row
of ``signoff/pending``. That row leaves the list once the part is built and
meets its rows.

2. Findings
===========

The table below gives one row for each finding of the two reviews.

.. list-table::
   :header-rows: 1
   :widths: 3 27 8 27 20 15

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - 1
     - Rf closes a DC loop. At tt, X sits at Vbe3 + Vbe4 (about 1.70 V)
       and not at the 1.95 V of the node table. Any gap between the feed of
       X and Q1's collector current flows through Rf, so Q3 runs from
       0.41 mA at slow_cold to 2.37 mA at fast_hot.
     - high
     - The DC feed of X tracks Q1, so Rf carries 20 uA or less at every
       corner. The first design step is a DC table of every node, branch
       current and Vce at all five corners.
     - The DC table in the TIA datasheet, from an op bench at five corners
       that prints the Rf current. The vce and power rows.
     - Not built yet (``rgc_tia``).
   * - 2
     - At fast_hot (2.625 V, 85 C, rppd 10 % low) every branch fed by a
       resistor from the supply rises together. The core then draws 11.1 to
       11.5 mW against the 10 mW row.
     - high
     - Every branch current comes from one supply-independent reference
       through common-centroid HBT mirrors. Power is budgeted at fast_hot
       from the DC solution, at 9.5 mW or less. fast_hot is a spec corner.
     - The power row at fast_hot, and power_mc.
     - Not built yet (``rgc_tia``).
   * - 3
     - A switch that shorts a segment of Rf must be 125 to 540 um wide.
       That puts 0.3 to 1.7 pF on OUT or X, and a rough loop model falls
       from 36 GHz to 11.4 GHz (2.3 GHz with both switches on).
     - high
     - Rf is fixed. Binary-weighted legs of high-value rppd sit in parallel
       with it, each switched at one end by a switch a few um wide. The
       switch's on-resistance spread is budgeted into the step.
     - The zt, bw, peaking, gd and noise codes rows and the trim step rows,
       with the switches in the extracted netlist.
     - Not built yet (``rgc_tia``, trim).
   * - 4
     - The local loop gain is the drop across RC2 over kT/q (30 at tt, 41
       at fast_cold). A shunt across RC2 leaves that gain unchanged. Putting
       100 Ohm of degeneration on Q2 raises the average noise to 26 to
       31 pA/rtHz, over the limit of 25.
     - high
     - Q2 is not degenerated. An AC-coupled shunt (rppd and MIM) from B1
       to ground damps the loop and draws no DC current. The review's
       simulation at tt gave 0.14 dB of peaking, 39.6 GHz and 17.5 pA/rtHz.
     - The peaking and peaking_mc rows at every corner (fast_cold is the
       worst). The noise rows. A transient step bench in the datasheet.
     - Not built yet (``rgc_tia``).
   * - 5
     - The lowest-Rf code at fast_cold gives 49.5 to 50.1 dBOhm. A 1.5 dB
       trim span also cannot cover the 1.74 dB spread of the rppd corners,
       and covering that spread is the trim's purpose.
     - medium
     - Before any design existed, trim_span was raised to 1.8 dB and
       trim_step_max to 0.8 dB. zt is budgeted at the lowest-Rf code at
       the low-R corner, and bw and peaking at the highest-Rf code at the
       high-R corner.
     - zt_codes, bw_codes, peaking_codes and the trim rows.
     - Not built yet (``rgc_tia``, trim).
   * - 6
     - The primitive test cells have no MOS, so Magic extracts them with
       capacitance only. Without wire resistance or mismatch, the pair's Vbe
       difference is 0 uV for any layout, so pair_vbe could never fail.
     - medium
     - pair_vbe is no longer a binding row. It stays in the datasheet as a
       stretch row over mismatch. rarray_ratio stays, because the extracted
       device sizes follow the drawn geometry below LVS's 1 % tolerance.
     - A planted fault with one rppd segment 0.5 % short, which must fail
       rarray_ratio while LVS passes. pair_cap with a planted asymmetric
       collector route (fault pair_c_long,
       ``tests/faults/pair_c_long.patch``, caught by spec:pair_cap).
     - pair_cap fault: exists. rarray_ratio fault: not built yet
       (``rppd_array``).
   * - 7
     - On a 1 ms ramp the full-swing trim outputs settle only when the
       supply does, 100 us after its 90 % crossing. Any fixed settling band
       therefore fails the 50 us read_time row, whatever the circuit does.
     - medium
     - read_us is measured against the supply at each moment, from the
       90 % crossing until the outputs stay above 90 % or below 10 % of it.
       The limit is unchanged.
     - The read_time row at both ramps. The bench's measure is checked by
       hand on one waveform.
     - Not built yet (``fuse_read``).
   * - 8
     - The plan's wording, "root of the integral divided by the span",
       gives A/Hz: about 1.6e-16 for a flat 20 pA/rtHz. The noise row would
       pass at any noise.
     - low
     - The wording is now the square root of the integral divided by the
       span, as in the specification.
     - The noise measure, checked against 4kT/R and a flat density by hand.
     - Not built yet (``rgc_tia``).
   * - 9
     - In the resistor-fed network, Q4 reaches a Vce of 1.63 V at tt with
       no collector resistor, and Q3C reaches 1.51 to 1.58 V at slow_cold.
       Both are near or over the 1.6 V limit.
     - medium
     - The DC table lists every npn13G2's Vce. Q4 gets a collector resistor.
     - The vce row at every corner.
     - Not built yet (``rgc_tia``).
   * - 10
     - CI holds about 100 TIA runs, some hundreds of fuse transients, the
       primitive benches and the faults on two cores. With no time per run
       known, no overrun of the 60 minutes could be shown.
     - low
     - The first landing of each configuration times a whole CI run on two
       cores and keeps the table. If a run is over the limit, the benches
       are made faster, never fewer.
     - The timing table ``doc/ci_time.md``.
     - Exists (a whole CI run timed on two cores).
   * - 11
     - read_mc and margin_mc use only a 10 us ramp. On a 1 ms ramp the
       latch fires while the supply is still near the POR trip (about
       1.5 V). The sense current is under half its 2.5 V value, and a 12 mV
       differential falls to about 5 mV, so parts misread on a slow supply
       while every row passes.
     - medium: a wrong word, but on slow ramps only
     - Run the 100 mismatch samples at the 1 ms ramp as well, in a project
       study held to the same limits. Size the sense current at the lowest
       POR trip voltage.
     - That study, with read_mc and margin_mc.
     - Not built yet (``fuse_read``). The rule is recorded in the pending
       row part:block:fuse_read.
   * - 12
     - The X feed must source Q1's 0.7 mA within 20 uA, but npn mirrors
       only sink current and the plan's only PMOS are small switches. A
       resistor feed is forbidden, and it would also fail: at slow_cold
       with rppd 10 % high it gives 0.47 mA against RE's 0.66 mA, and Q3
       falls to about 0.5 mA. RC2 and RC3 also set the currents of Q2 and
       Q3, whatever the reference does.
     - high: the planned bias cannot be built
     - X is fed from an sg13_hv_pmos mirror that copies Q1's current. Its
       noise, headroom and capacitance at X are budgeted. Q2 and Q3 are
       budgeted as currents set by RC2 and RC3.
     - The Rf current in the five-corner DC table, and the power, noise
       and bw rows.
     - Not built yet (``rgc_tia``). The rule is recorded in the pending
       row part:block:rgc_tia.
   * - 13
     - Routes mirrored with the same layers fail a pair. In ABBA, the
       mirror about the centre maps A onto A, so B is never reached. In
       ABBA/BAAB, A and its mirror B cross between the rows at one point on
       one layer, and the collectors short.
     - high: every matched pair is open or shorted
     - One row (ABBA): each of C, B and E runs on two tracks that trade
       places at two crossings, a quarter pitch inside the outer units. At
       one crossing A jogs and B jumps over on the next metal. At the other
       crossing the roles swap. Each net then has equal length on each
       track, one jog, one jump and the same via count. Two rows
       (ABBA/BAAB): the second row and B's links between the rows are the
       copy of the first row and A's links turned 180 degrees about the
       centre. A's links lie at the left end and B's at the right, so they
       never meet.
     - LVS of the three pair test cells (every port matched, no short),
       and the pair_cap row.
     - Exists (fixed in ``hbt_pair``).
