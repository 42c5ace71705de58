indgrid design review
=====================

1. Introduction
===============

1.1 This table holds every finding of the reviews of the plan, the indgrid
architecture, and of the primitives built to it. Rows 1 to 10 come from the
first review, in which three reviewers each looked for one kind of failure
across the whole design. Rows 11 to 13 come from the second review (issue
7), and rows 14 to 16 from a review of the revised plan that ran small
ngspice networks with the kit's models at all five corners. Rows 17 to 20
were found while the primitives were mended in issue 9, by a review that
ran the generators at sizes beyond the test cells and planted layout
mutations, and by the sweeps and reasoning of that work. Rows 21 to 27 were
found while rppd_array, mim_bank, fuse_link and the centroid and dummies
checks were built in issue 3, by trial sign-off runs, size sweeps and
reading the kit's rules. Rows 28 to 33 were found while the schematic of
``rgc_tia`` was designed in issue 4, by scratch ngspice runs at the five
corners and a design study of the group delay. Rows 34 to 41 were found
while the layout of ``rgc_tia`` was built in issue 5, by sign-off runs of
the extracted layout, scratch runs that loaded the schematic or the
extracted netlist with changed capacitance, the tests of the router and
the parts, and reading the kit's technology LEF. Rows 42 to 46 were found
while the schematic of ``fuse_read`` was designed in issue 10, by scratch
runs of its read bench at the five corners and over mismatch. Rows 47 to
59 take up entries 17 to 29 of the review of the revised core plan, and
rows 60 to 62 were found while the faster core was designed in issue 15,
by scratch runs with the layout estimate and sign-off runs of the
extracted layout. Rows 63 to 65 were found while the trim was built in
issue 16, rows 66 to 69 come from the third review (issue 17), row 70 from the own
wire resistance of issue 18, rows 71 and 72 from the operating range
of issue 19, and row 73 from issue 25. Each row gives the
failing case, its severity, the fix (or the reason there is none), the test
or run that must cover it, and the state of that test at this commit.

1.2 Cases 11 and 12 were found by reading the plan. Nothing was simulated
for them, and their figures are hand estimates. Case 13 was true of the
plan, whose section 3.3 then mirrored each route with the same layers. The
severities of cases 11 to 27 were set here from the cases.

1.3 At this commit the project holds the skeleton, the primitives
``guard_ring``, ``hbt_pair``, ``rppd_array``, ``mim_bank`` and
``fuse_link``, the own wire resistance extraction ``indgrid.extract``,
their test cells, the pair, rarray and mim benches and the own guard,
centroid and dummies checks, and the TIA core ``rgc_tia`` with its ac, op,
step, codes and trim benches, its output follower and its Rf trim, laid
out by ``indgrid.blocks.rgc_tia`` and signed off on its extracted netlist.
The fuse read path ``fuse_read`` exists as a schematic that meets every
fuse row, with no layout yet.

1.4 Row 17 changes the plan. Section 3.2 of the architecture draws two
units a half as one ABBA row. ``hbt_pair`` now draws them as an AB over BA
quad, for the reason given in the row, and the review of that change is
part of the row.

1.5 A state is either *exists* or *not built yet*. A row that is not built
yet names the part that will build its test. The row changes to *exists* in
the change that lands that part together with the test. When a pending part
must follow a rule from this review, the rule is recorded in that part's row
of ``signoff/pending``. That row leaves the list once the part is built and
meets its rows.

2. Findings
===========

The table below gives one row for each finding.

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
     - Exists on the schematic (``rgc_tia``, issue 4). The DC table is
       ``doc/tia_dc.rst``, and the stretch row rf_current reads -11.6 to
       15.0 uA in ``signoff run signoff/tia.toml`` at commit c9732f7.
   * - 2
     - At fast_hot (2.625 V, 85 C, rppd 10 % low) every branch fed by a
       resistor from the supply rises together. The core then draws 11.1 to
       11.5 mW against the 10 mW row.
     - high
     - Every branch current comes from one supply-independent reference
       through common-centroid HBT mirrors. Power is budgeted at fast_hot
       from the DC solution, at 9.5 mW or less. fast_hot is a spec corner.
     - The power row at fast_hot, and power_mc.
     - Exists on the schematic (``rgc_tia``, issue 4). power reads
       8.55 mW at fast_hot in ``signoff run signoff/tia.toml`` at commit c9732f7. The
       mirrors are not yet drawn as common-centroid pairs (issue 5).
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
     - Exists on the schematic (``rgc_tia``, issue 4). RD and CD are 4 by
       4 um of rppd and 16 by 16 um of MIM. peaking reads 0.16 dB and
       noise 19.84 pA/rtHz at worst in ``signoff run signoff/tia.toml`` at commit c9732f7.
       The step bench is in ``doc/tia.rst`` section 7.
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
       rarray_ratio while LVS passes (fault rarray_short,
       ``tests/faults/rarray_short.patch``). pair_cap with a planted asymmetric
       collector route (fault pair_c_long,
       ``tests/faults/pair_c_long.patch``, caught by spec:pair_cap).
     - Exists. The fault rarray_short gives 0.245 % at worst in the fault
       run of doc/prims.rst section 1. LVS stayed clean on the patched copy
       in a scratch run of issue 3.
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
     - Met on the schematic at 8383e99: at most 0.35 us (slow_hot, 1 us
       ramp), and 0 us on the 1 ms ramp, where the word is latched before
       the 90 % crossing. ``tests/test_fuse_read.py`` computes one read
       time by hand.
   * - 8
     - The plan's wording, "root of the integral divided by the span",
       gives A/Hz: about 1.6e-16 for a flat 20 pA/rtHz. The noise row would
       pass at any noise.
     - low
     - The wording is now the square root of the integral divided by the
       span, as in the specification.
     - The noise measure, checked against 4kT/R and a flat density by hand.
     - Exists (``benches/tia_ac.py``, ``tests/test_tia_ac.py``), compared
       with 4kT/R of a lone resistor within 1e-4 and with a flat density.
   * - 9
     - In the resistor-fed network, Q4 reaches a Vce of 1.63 V at tt with
       no collector resistor, and Q3C reaches 1.51 to 1.58 V at slow_cold.
       Both are near or over the 1.6 V limit.
     - medium
     - The DC table lists every npn13G2's Vce. Q4 gets a collector resistor.
     - The vce row at every corner.
     - Exists on the schematic (``rgc_tia``, issue 4). The vce row reads
       1.04 V at worst (fast_hot) in ``signoff run signoff/tia.toml`` at commit c9732f7.
       Q4's collector sits at OUT (row 28), which keeps its Vce at 0.76 to
       0.90 V without a collector resistor.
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
     - The locked fuse specification gained read_mc_slow and
       margin_mc_slow, the same 100 samples and limits at a 1 ms ramp. The
       sense current is to be sized at the lowest POR trip voltage.
     - read_mc_slow and margin_mc_slow.
     - Met on the schematic at 8383e99: no error in 200 samples and a
       margin of 49.3 mV less three sigma on the 1 ms ramp, where the read
       fires at 1.10 V (fast_hot) to 1.87 V (slow_cold). The rows stay
       pending until the layout exists.
   * - 12
     - The X feed must source Q1's current, but npn mirrors only sink
       current and the plan named no sourcing device. At slow_cold with
       rppd 10 % high a resistor feed gives 0.47 mA against RE's 0.66 mA.
       RC2 and RC3 also set the currents of Q2 and Q3, whatever the
       reference does.
     - high: the planned bias cannot be built
     - The plan compares an undegenerated sg13_hv_pmos source, mirrored
       from a Vbe/R replica of RE, with an rppd feed at all five corners
       and keeps one. The feed's budget is 6 pA/rtHz averaged over the
       noise span, 20 fF at X and no saturation at slow_cold. Q2 and Q3
       are budgeted as currents set by RC2 and RC3, at 0.3 mA and 1.0 mA
       at tt.
     - The five-corner DC table with the Rf current and both feeds, the
       power row at fast_hot, the noise and bw rows at slow_cold.
     - Exists on the schematic (``rgc_tia``, issue 4). The MOS feed is
       kept (``doc/tia.rst`` section 6). Rf carries -11.6 to 15.0 uA at
       the corners, and the rppd feed 195 uA at slow_cold. The pending row
       part:block:rgc_tia stays until the layout is signed off.
   * - 13
     - Routes mirrored with the same layers fail a pair. In ABBA, the
       mirror about the centre maps A onto A, so B is never reached. In
       ABBA/BAAB, A and its mirror B cross between the rows at one point on
       one layer, and the collectors short.
     - high: every matched pair is open or shorted
     - Matched crossings. In an ABBA row each of C, B and E runs on two
       tracks that trade places twice. At one crossing A jogs and B jumps
       over on the next metal, and at the other the roles swap. The second
       row and B's links are the first row and A's links turned 180
       degrees about the centre. Two units a half became a mirrored quad
       with one crossing, as row 17 gives.
     - LVS of the five pair test cells (every port matched, no short), the
       pair_cap and pair_res rows, and the symmetry test of
       ``tests/test_hbt_pair.py`` at every Nx.
     - Exists.
   * - 14
     - An sg13_hv_pmos trim switch of 2 um (L = 0.4 um) is 4.0 to 7.9 kOhm
       at the 1.6 to 1.8 V of X and OUT. With 2 um and 4 um switches the
       span at slow_hot is 1.55 dB even with legs of no resistance, short
       of the 1.8 dB of trim_span. With one span for all corners, the
       lowest code at fast_cold read 49.95 dBOhm.
     - high: trim_span and zt_codes fail
     - Switches of at least 6 um and 12 um, wider for mismatch. Their 31 to
       82 fF is carried in the bw and peaking budgets at every code, and
       the gain plan takes the span per corner, so the highest code at tt
       is 53.4 dBOhm or more.
     - trim_span, trim_step_min, trim_step_max and the codes rows at every
       corner, with the switches in the extracted netlist.
     - Not built yet (``rgc_tia``, trim).
   * - 15
     - Holding 4kT/Rs of a degenerated MOS feed of X to 6 pA/rtHz needs Rs
       of 460 Ohm or more. The PMOS must then be 80 um or wider at
       slow_cold. Its source capacitance bypasses Rs above 1 to 2 GHz, so
       its noise averages 7.2 pA/rtHz, and its 94 fF at X leaves the gain
       stage alone at 15.1 GHz.
     - medium
     - No degeneration. A MOS feed is a short device at high overdrive
       (about 20 um by 0.5 um, 5.0 to 5.9 pA/rtHz, 12 to 15 fF). The rppd
       feed gives 3.2 to 4.4 pA/rtHz and about 2 fF.
     - The five-corner comparison of both feeds in the TIA datasheet, and
       the noise and bw rows.
     - Exists on the schematic (``rgc_tia``, issue 4). The comparison is
       ``doc/tia_feed.md``. The product's MOS feed is 35 um by 0.7 um and
       puts 14 to 21 fF on X, the rppd feed 1.3 fF.
   * - 16
     - The plan's hand DC figures disagreed with the kit's models. X sits
       at 1.75 to 1.81 V at slow_cold, Q2 runs at 1.41 and 0.65 times its
       tt current, Q3 with a resistor feed at 1.79 and 0.35 times, and Q4
       without a collector resistor reaches a Vce of 1.77 to 1.86 V at
       fast_hot. No row failed on these numbers.
     - low
     - The plan carries the solved figures, sizes Q4's collector resistor
       at fast_hot (0.65 to 0.95 kOhm at 0.3 mA), and budgets the resistor
       feed with Q3 at 0.35 times for bandwidth and 1.79 times for power.
     - The five-corner DC table, and the vce and power rows.
     - Exists on the schematic (``rgc_tia``, issue 4). The DC table is
       ``doc/tia_dc.rst``. Q4's collector sits at OUT instead of on a
       resistor, for the reason of row 28, and its Vce is 0.76 to 0.90 V.
   * - 17
     - A one-row ABBA pair drew more capacitance imbalance the larger its
       Nx: 0.91 % at Nx 1 and 2.23 % at Nx 10, over the 2 % of pair_cap from
       Nx 7 (emitter nets, a sweep of the generator at commit 41a6f02 with
       ``signoff extract`` and the pair bench's capacitance sum, by a
       study script that was not kept). The tracks ended at the outer units' centres
       and crossed a quarter pitch into the inner units, so the near track
       of each half ran over a different share of emitter pads and of the
       gaps between them, and the gaps grow with the pad. Crossings on the
       unit boundaries and tracks to the row ends brought it to 0.54 %,
       falling with Nx, in a sweep of that intermediate generator, which
       was not kept. A one-row pair still cannot balance wiring
       resistance, since no turn or mirror maps A's taps, three pitches
       apart, onto B's, one pitch apart.
     - medium: pair_cap fails at large Nx, pair_res on every one-row pair
     - Two units a half are drawn as an AB over BA quad that is its own
       mirror image with the halves exchanged. The halves must cross once
       on the axis, where A goes over on Metal4 and B under on Metal2. The
       review of this change found two cases. The crossing is the one
       asymmetry and leaves 0.725 % of capacitance imbalance at Nx 1. The
       resistance balance rests on the kit's extraction rules giving Metal2
       and Metal4, and Via2 and Via3, equal values at every corner, which
       the pair bench reads from the kit on every run, so a kit that broke
       it would show in pair_res.
     - pair_cap and pair_res on pair_n1_u2, pair_n2_u2 and pair_n10_u2 at
       three corners, the symmetry test at every Nx, and ``make sweep``
       (doc/pair_sweep.md, 60 sizes).
     - Exists.
   * - 18
     - Magic extracts no resistance in the wires to an npn13G2, so a layout
       mutation that took six vias out of one unit's tap passed DRC, LVS,
       the guard check and pair_cap.
     - high: a matched pair may carry any resistance mismatch
     - ``indgrid.extract`` measures wire resistance from a net's pin to its
       npn13G2 terminals with klayout.pex and the kit's Magic sheet and via
       values. The pair bench prints res_imbalance_pct from it for the new
       pair_res row. signoff/pending holds part:tool:npn_wire_res while
       Magic leaves these wires out.
     - pair_res on every pair cell, the planted fault emitter_tap_vias
       (caught by spec:pair_res with LVS clean), and
       ``tests/test_extract.py`` against a hand calculation of a straight
       track with two vias.
     - Exists.
   * - 19
     - hbt_pair took any Nx and any pitch of at least the device width.
       The npn13G2 PCell draws a broken device outside its declared range
       of Nx without a word, and a gap between units under pSD.b (0.31 um)
       fails DRC rule pSD.b, as pitches of 6.75, 6.8 and 7.0 um did at Nx
       1 in a DRC sweep of the intermediate generator of row 17.
     - medium: a size that a review tries gives a broken pair
     - hbt_pair refuses an Nx outside the PCell's declared range, read from
       the kit, and a pitch whose gap is neither zero nor at least pSD.b,
       with an error that names the range.
     - The refusal tests of ``tests/test_hbt_pair.py``, and ``make sweep``
       at the least spaced pitch.
     - Exists.
   * - 20
     - Half B's pin of the four-unit pair lay at the left end of the upper
       row, which is not the turned image of half A's pin. The capacitance
       balance does not see where a pin is, but the resistance from the
       pin to the units differs between the halves. This was found by
       reasoning and not measured on the old layout.
     - medium: pair_res fails on every four-unit pair
     - Half B's pin is placed at the turned image of half A's.
     - pair_res on pair_n1_u4 and pair_n10_u4, and the pin check of the
       symmetry test.
     - Exists.
   * - 21
     - rppd segments at the least spacing merge their SalBlocks. Magic then
       takes every body's length from the merged block, so a segment drawn
       0.5 % short was extracted at the full 10 um and rarray_ratio could
       not see it. The same layout failed DRC rules Rppd.c, Sal.e, Rppd.a
       and Rppd.e.
     - high: rarray_ratio could never fail
     - The array pitch keeps the SalBlock, pSD and EXTBlock of neighbouring
       segments apart by their spacing rules (w plus 0.82 um).
     - The fault rarray_short, caught by spec:rarray_ratio with LVS clean,
       the dummies check, which fails a neighbour whose SalBlock differs
       (``tests/test_dummies.py``, merged blocks at a 0.8 um pitch), and
       the sizes of ``make sweep`` (doc/prims_sweep.md).
     - Exists.
   * - 22
     - mim_bank accepted units that miss the rows. Wiring and plate fringes
       add a share of capacitance that grows as the unit shrinks, and the
       joints beside a bank load a small section as much as a large one:
       8 um units gave 4.7 % and 1.1 %, and sections of 2 and 14 failed
       the ratio at every size up to 30 um.
     - medium: a size that a review tries misses mim_value or mim_ratio
     - The columns stand 3.64 um apart, and the generator refuses units
       under 16 um, rings deeper than 2, and unequal sections that differ
       by more than 4 units or take more than two rows.
     - The refusal tests of ``tests/test_mim_bank.py`` just past each bound,
       ``make sweep``, which draws each bound on both sides
       (doc/prims_sweep.md), and a sweep of 208 banks through signoff at
       three corners, whose scratch scripts were not kept (doc/prims.rst
       section 6.1).
     - Exists.
   * - 23
     - A bank of large units could hold more MIM than the kit allows on a
       chip (MIM.gR, 174800 um2), as a 75 um bank of 8 and 8 units with a
       ring of 2 did at 360000 um2. The rule is in the kit's DRC deck and
       not in the PCell rules that indgrid read.
     - medium: a generated bank fails the kit's DRC alone
     - mim_bank reads MIM.gR from the kit's deck and refuses a bank whose
       units, dummies included, exceed it.
     - The refusal test just past the bound and the accepted bank just
       under it, in ``tests/test_mim_bank.py``.
     - Exists.
   * - 24
     - ``draw.via_array`` spaced every array at the plain via space. An
       array of more than 3 by 3 cuts needs the wider space of rules V1.b1
       and Vn.b1 in one direction. No test cell drew such an array.
     - low: a wide tap of a later block fails DRC
     - Arrays of more than 3 by 3 cuts space their rows at the array
       space, and keep 3 rows where the wider space would leave fewer.
     - ``tests/test_draw.py`` at the edge of 3 by 3.
     - Exists.
   * - 25
     - fuse_link sizes its heads as if every contact carried an equal share
       of the programming current. The PCell's own contact bar next to the
       link carries more than its share. The kit gives no programming
       current for an rsil link, so the 15 mA of the test cell is a design
       value.
     - low: a head may fail before the link on silicon
     - None here. The heads hold contacts for the whole current beyond the
       PCell's bar, and the figures are stated in doc/prims.rst section 7.
     - None. It needs a programming bench with a thermal model, which the
       kit lacks.
     - Not built yet.
   * - 26
     - The centroid check takes a resistor as the one net through its
       bodies. Resistors that share a node, as in a divider, form one net,
       and the check stops with an error instead of judging them.
     - low: the check cannot judge a divider, and says so
     - None yet. The rppd arrays keep every resistor's ends apart.
     - The error case of ``tests/test_centroid.py``.
     - Exists as a refusal.
   * - 27
     - The dummies check judges rppd segments only. A MIM bank's dummy ring
       has no own check in ``make check``.
     - low: a bank without dummies would pass ``make check``
     - The dummy ring of every bank is checked in the bank's tests at every
       size of their sweep, and the generator refuses a bank with no ring.
     - ``tests/test_mim_bank.py``.
     - Exists.
   * - 28
     - The kit's npn13G2 heats itself, with a time constant of about 5 to
       11 ns. Q3's power follows the output current, and its Vbe shift is
       an offset inside the main loop. With Q3 as one device of Nx 2 this
       gave about 40 ps of group-delay variation near 30 MHz at tt in
       scratch runs of issue 4.
     - high: gd failed at every corner
     - Q4's collector moves to OUT, so that Q4's power moves against Q3's
       and its Vbe shift cancels Q3's. Q3 is drawn as eight devices of
       Nx 1, so that both share the time constant of Nx 1, and Q4's
       current is set to balance them.
     - The gd and gd_mc rows.
     - Exists on the schematic (issue 4). gd reads 5.57 ps and gd_mc
       4.41 ps at worst in ``signoff run signoff/tia.toml`` at commit
       c9732f7. The model has no thermal coupling between devices, so the
       layout must be checked again.
   * - 29
     - The hv PMOS carries about 10 uA per um at the overdrive that
       slow_cold leaves, so a feed of X in saturation there needs 60 um or
       more, and a short feed works near the edge of saturation. Its
       current then moves with the supply and its mirror ratio with
       mismatch.
     - medium: the Rf current rule of row 1 failed at fast_cold and
       slow_cold with a 0.5 um feed (-34 and 24 uA in ``signoff run
       signoff/tia.toml`` at commit 1d86611)
     - MPX is 35 um by 0.7 um, the reference mirror runs at 1 um length,
       and QXD and QXM carry emitter resistors.
     - The stretch row rf_current at every corner.
     - Exists on the schematic (issue 4), -11.6 to 15.0 uA at the corners.
       Over mismatch the spread is -34 to 28 uA in scratch runs, not
       measured by the run.
   * - 30
     - A servo that holds the DC current of Rf at zero also removes the
       photocurrent below its unity-gain frequency. In a scratch run of
       this design a servo at about 350 kHz added 560 ps of group delay at
       10 MHz. Below 1 ps it would need a unity-gain frequency under about
       600 Hz.
     - high, had it been built
     - None. The feed follows Q1 by construction (row 29), with no loop
       that sees the signal.
     - None.
     - Not built, by choice.
   * - 31
     - The main loop gain is the drop across RC3 over kT/q, about 30,
       pinned like the local loop's. With the 50 fF load the two poles of
       the main loop gave 8 to 9 dB of peaking at tt in scratch runs of
       issue 4.
     - high: peaking failed
     - Cf of 4.5 by 4.5 um of MIM across Rf.
     - The peaking and bw rows.
     - Exists on the schematic (issue 4). peaking reads 0.16 dB at worst.
   * - 32
     - Q3's current follows the supply and the rppd corner through RC3,
       from 0.55 to 1.50 times its tt value. bw falls to 16.76 GHz at
       slow_hot.
     - medium: the 20 GHz aim of issue 4 is missed at the two slow
       corners, the row is met
     - None yet. A lower RC3 gives 17.4 GHz and 9.24 mW at fast_hot in a
       scratch run, too close to the 9.5 mW budget.
     - The bw row.
     - Open as an aim, listed in ``doc/tia.rst`` section 10.
   * - 33
     - Extra capacitance breaks the core. In scratch runs 10 fF more at X
       gave 8.8 ps and 15.5 GHz at slow_hot, and 40 fF more at OUT gave
       13.4 ps and 14.1 GHz. The plan's trim switches put 31 to 82 fF on X
       or OUT.
     - high for issue 5 and the trim
     - None yet. The layout must keep X, IN and OUT short, and the trim
       needs a new gain plan.
     - The rows on the extracted netlist (issue 5) and the codes rows.
     - Met on the extracted layout at d2a7035 with Cf of 5 um (rows 34 and
       35). The trim is not built yet.
   * - 34
     - The first extracted layout failed three rows: 14.09 GHz at
       slow_hot, 1.97 dB at fast_hot and 18.14 ps at slow_hot. Q3 drawn by
       hbt_pair put 25 and 23 fF on B3 and C3.
     - high: bw, peaking and gd failed
     - Q3 drawn as one row of eight units with plain buses, the signal nets
       routed first with a free grid line beside them, and Cf enlarged
       from 4.5 to 5 um on the extracted netlist.
     - The bw, peaking, gd and gd_mc rows on the extracted netlist.
     - Met at d2a7035. Every attempt is in ``doc/tia.rst`` section 5.5.
   * - 35
     - The margins are thin, and the group delay follows the capacitance
       of VCAS, the cascode bias fed by the diode stack QD1 and QD2. Layout
       trials that put 23 and 26 fF on VCAS in place of 17 fF gave 11.4 and
       11.3 ps at slow_hot. A 20 by 20 um MIM bypass on VCAS gave 20.9 ps.
     - high: 0.13 GHz of bw and 0.54 ps of gd to spare
     - VCAS routed short. No fix in this core. The faster core of issue 15
       needs a stiff cascode bias.
     - The gd and bw rows on the extracted netlist.
     - Met at d2a7035, open as a design risk, listed in ``doc/tia.rst``
       section 11.1.
   * - 36
     - The router draws 0.4 um wires and single-cut vias. The kit's LEF
       rates a via at 0.4 mA a cut and Metal2 to Metal5 at 2 mA per um.
       X carries up to 0.76 mA, C3 1.54 mA and VCC and VSS 3.3 mA at
       fast_hot.
     - high for reliability, unseen by sign-off
     - None yet. Wide nets with via arrays add capacitance that this core
       cannot carry. The faster core must leave room for them.
     - None. Sign-off judges no current density.
     - Open, listed in ``doc/tia.rst`` section 11.2.
   * - 37
     - The schematic alone misses gd at slow_cold (11.97 ps) with the Cf
       that the extracted layout needs.
     - medium: the rows hold the layout, but the schematic is no longer a
       proxy for it
     - None. The datasheet gives both, and the margin study of issue 15
       adds the extracted capacitance to the schematic.
     - ``signoff sim signoff/tia.toml ac --schematic`` in ``doc/tia.rst``
       section 1.3.
     - Open, stated.
   * - 38
     - A stub bent from an off-grid pin beside a wire of its own net left
       a 195 nm notch on Metal2, and the bank's BOT pin was the bounding
       box of a frame with holes, so a via could land off metal.
     - medium: DRC errors and an open in other blocks, none in this one
     - The nodes beside a stub stay empty, and the bank's pin is its widest
       solid slab.
     - ``tests/test_route.py``, ``tests/test_parts.py``.
     - Fixed, tests pass.
   * - 39
     - The router's result depends on the order in which a net's pins are
       added, so reordering parts in the generator moves wires.
     - low: deterministic for one source
     - None. The generator adds pins in a fixed order.
     - ``tests/test_route.py``, a strict xfail.
     - Listed miss.
   * - 40
     - The op bench read Rf by its schematic name, which the extracted
       netlist renames, so rf_current got no value.
     - medium: a stretch row went unmeasured
     - A replica of Rf's drawn size in the testbench, and a test holds it to
       the schematic.
     - ``tests/test_tia_op.py``; rf_current in the run of section 1 of
       ``doc/tia.rst``.
     - Fixed. Under the fault rf_halved the replica keeps the full size.
   * - 41
     - Magic extracts no wiring resistance in the nets to an npn13G2, so
       the VSS routes of Q2 and Q3 are not seen as emitter resistance.
     - medium
     - The own extraction for the TIA, ``make wire-res`` (row 70).
     - ``part:tool:npn_wire_res`` in ``signoff/pending``.
     - Open. Measured, not mended.
   * - 42
     - A sense latch that regenerates on the sense nodes themselves read
       wrong with 150 mV at its inputs. The link side sits behind about
       30 Ohm and the reference side behind 400 Ohm, so turning the sinks
       off or the head switches off moved the two nodes by different
       amounts and set the latch.
     - high: wrong words at tt
     - A StrongARM comparator per bit, whose inputs are only the gates of
       its input pair, fired while the sense current flows, and an SR
       output latch that holds the bit after the read.
     - The read and read_mc rows.
     - Met on the schematic at 8383e99.
   * - 43
     - With trapezoidal integration the simulated StrongARM rang for one
       step at its firing edge and decided against a 165 mV input.
     - high for the bench: a wrong figure, not a wrong circuit
     - The read bench integrates by gear with trtol 1 and reltol 1e-4, and
       limits the step to the ramp time over 3000, plus 20 ns.
     - The read rows; the comparator alone decides right with the same
       models (scratch run).
     - Fixed.
   * - 44
     - The logic glitches while the supply is still below the thresholds
       of its devices, so the first rise of fire can come at 0.6 V, where
       the sense nodes are equal, and the margin read there is zero.
     - medium: margin_mc would read low on slow ramps
     - margin_mv is taken at the last rise of fire, which fires once a
       read.
     - ``tests/test_fuse_read.py``, case margin_glitch.
     - Fixed.
   * - 45
     - The margin follows the supply at the firing instant (correlation
       0.99), and the trip of the first detector, drawn with a 0.3 um PMOS
       and 1 by 1 um mirrors, spread from 1.12 to 1.79 V over the 100
       samples at tt. margin_mc read 10.19 mV less three sigma against
       10 mV.
     - high: a row met by 0.19 mV
     - The detector's MS, MND and MNK drawn larger at the same W/L (1 by
       33 um and 4 by 4 um). The spread of the margin fell from 14.1 to
       about 1.8 mV.
     - margin_mc and margin_mc_slow.
     - Met on the schematic at 8383e99: 66.3 and 49.3 mV less three sigma.
   * - 46
     - On 1 ms ramps a few runs in 400 stopped with a time step too small
       at the detector node n1, near the trip, where x0 kicks the weakly
       held n1 through the gate-drain capacitance of MS and MNK.
     - high for CI: a run that cannot finish fails the configuration
     - A MOS capacitor on n1 and on x0, and a step limit of a three
       thousandth of the ramp. A positive-feedback PMOS from x1 to x0 was
       tried and raised both the failures and the read errors, so it was
       taken out.
     - Every run of ``signoff run signoff/fuse.toml``.
     - None in the runs of the sign-off at 8383e99. Nothing shows that
       none can occur.
   * - 47
     - Review entry 17. With the layout estimate the first core fell to
       14.48 GHz and 15.68 ps at slow_hot.
     - high
     - The core of issue 15: an output follower Q5 outside the loop, Q4
       of two emitters at about twice the current, Q3 as one device of nine
       emitters, Cf of 3.6 um.
     - ``make margin-study`` (``doc/tia_margin.md``) and the sign-off run
       of the extracted layout, section 1 of ``doc/tia.rst``.
     - Exists.
   * - 48
     - Review entry 18. A fixed Cf peaks 1.82 dB and gives 11.19 ps at the
       lowest-Rf code of a switch-free trim.
     - high
     - Each leg carries its own cap_cmim so that Rf times Cf holds at
       every code (section 14 of ``doc/tia.rst``).
     - The ``*_codes`` rows.
     - Exists. Met on the extracted layout at 6a89bec.
   * - 49
     - Review entry 19. Switches of 6 and 12 um cost about 2 GHz and 7 to
       9 ps wherever they sit.
     - high
     - The faster core of issue 15, switches at X with gate and n-well
       fed through rppd, and the switches placed beside MPX.
     - The ``*_codes`` and ``trim_*`` rows.
     - Exists. Met on the extracted layout at 6a89bec, bw_codes by
       0.21 GHz. With the layout estimate of the margin study gd_codes is
       missed by 0.33 ps at slow_hot (``doc/tia_margin.md``).
   * - 50
     - Review entry 20. The switch resistance spreads the span from 1.95
       to 2.41 dB and gives a greatest step of 0.85 dB.
     - medium
     - Switches of 12 and 24 um, so that their resistance is a small
       part of each leg, and leg weights of 4 and 2 segments.
     - ``trim_span`` and ``trim_step_max``.
     - Exists. Span 1.84 to 2.13 dB, greatest step 0.76 dB.
   * - 51
     - Review entry 21. Rf and Cf cannot be taken from the follower's
       emitter, because the gain node would need one Vbe more than X.
     - medium
     - Q5 drives only the pin. Rf and Cf stay at GN.
     - The DC table ``doc/tia_dc.rst`` at five corners.
     - Exists.
   * - 52
     - Review entry 22. Q5's self-heating adds up to 17 ps of group delay
       between 10 and 30 MHz.
     - medium
     - Q5's collector has an rppd of 2 by 8 um, bypassed to VSS by a
       22 by 22 um cap_cmim above the thermal corner, and its sink is an
       rppd of 2 by 17 um, so that the dissipation changes little with the
       output level near the slow corners (section 9 of ``doc/tia.rst``).
     - The gd rows on the extracted netlist, and the photocurrent study.
     - Exists.
   * - 53
     - Review entry 23. Crossed corners fail gd and bw.
     - high
     - The crossing study of issue 19, ``make crossings``.
     - ``part:study:crossings`` in ``signoff/pending``.
     - Exists. Five of twelve crossings miss, listed with their figures
       (section 16 of ``doc/tia.rst``). None mended.
   * - 54
     - Review entry 24. A DC photocurrent into IN starves Q1.
     - medium
     - None in the specification. The datasheet states the photocurrent up
       to which every row holds.
     - ``make photo-study`` (``doc/tia_photo.md``).
     - Exists. With the specification's polarity the core holds none at
       slow_cold (section 13 of ``doc/tia.rst``).
   * - 55
     - Review entry 25. The lever table left out most of the estimate, and
       the gain node had none.
     - high
     - The margin study adds the whole estimate, with GN and the pin
       apart.
     - ``make margin-study``.
     - Exists.
   * - 56
     - Review entry 26. A switch at the gain-node end fails four rows.
     - high
     - First recorded trim attempt. The switches went to X with the
       RF-switch bias (section 14.4 of ``doc/tia.rst``).
     - The ``*_codes`` and ``trim_*`` rows.
     - Exists.
   * - 57
     - Review entry 27. No leg weighting meets trim_step_max when the span
       moves with the corner.
     - medium
     - The switch is sized from the span ratio first. The greatest span
       is 1.16 times the least.
     - ``trim_span`` and ``trim_step_max``.
     - Exists.
   * - 58
     - Review entry 28. A collector resistor and a resistor sink hold Q5's
       dissipation steady at one output level only.
     - medium
     - No full fix. A bootstrapped collector, a PMOS source follower from
       OUT holding C5 one Vsg above the output with a current-source sink,
       was tried in scratch runs. The sg13_hv_pmos needs 1.2 to 1.4 V of
       Vsg, which leaves its feed in the triode region at 2.375 V, and
       bandwidth fell to 11 to 14 GHz. The resistor pair was kept, with
       the collector bypassed above the thermal corner.
     - The gd rows at five corners, and gd and Vce in the photocurrent
       study.
     - Exists. The balance is not exact at any corner.
   * - 59
     - Review entry 29. The specification's photodiode draws its DC current
       out of IN, which starves Q3.
     - medium
     - The datasheet states the polarity, and the photocurrent study
       sweeps both.
     - ``make photo-study``.
     - Exists.
   * - 60
     - Extraction merges the parallel units of Q3 into one npn13G2 of
       their summed Nx, which has one thermal node. Six units drawn apart
       in the schematic gave 3 to 8 ps of group delay with the estimate,
       and the extracted netlist of the same layout 12.6 to 19.6 ps.
     - high: gd missed at every corner after extraction
     - The schematic draws Q3 as one device of Nx 9, as extraction sees
       it, and Q4 of two emitters sets the thermal balance of Q3 and Q4
       against the gain node.
     - The gd rows on the extracted netlist.
     - Exists.
   * - 61
     - The follower's collector rppd without a bypass gave 15 ps of group
       delay at slow_hot. The load current through the collector moves C5,
       which reaches GN through Q5's base-collector capacitance.
     - medium
     - CB5 from C5 to VSS, now 22 by 22 um.
     - The gd rows.
     - Exists.
   * - 62
     - The core's compensation counts on wiring capacitance. With Cf of
       3.6 um the schematic alone gives 13.68 GHz at slow_hot (section 1.3 of
       ``doc/tia.rst``).
     - medium: the schematic alone does not meet bw
     - None. The specification is judged on the extracted layout. Cf was
       chosen for the range from no wiring to the layout estimate.
     - The sign-off run of the extracted layout.
     - Listed in ``doc/tia.rst``, section 11.
   * - 63
     - The trim legs, first placed beside CF with their bias resistors in
       the last row, added 11 fF to X, 9 fF to GN and about 20 fF to each
       bias net. The extracted layout gave 13.64 GHz at slow_cold.
     - high: bw missed at every code
     - The switches beside MPX and the bias resistors in the first row,
       then Cf of 3.05 um set on the extracted netlist.
     - The bw and bw_codes rows on the extracted layout.
     - Exists. Met by 0.26 and 0.21 GHz.
   * - 64
     - A net of one pin, such as TRIM0, which reaches only its rppd, has
       no route, and the router refused to label it, so the port had no
       label.
     - medium: extraction stopped
     - Such a net is labelled on its access stub.
     - ``tests/test_route.py``, case of one pin.
     - Fixed.
   * - 65
     - The router found no via on some 0.29 um Metal2 pins, the top end of
       a one-segment rppd leg and a VSS pin of the RX array, whose grid
       lines fell outside the pin.
     - medium: the block did not build
     - None in the router. The legs are drawn as two and four segments,
       whose ends lie together, and the parts were placed again.
     - ``make blocks-gds`` in CI.
     - Open in the router. A part moved by a grid step can meet it again.
   * - 66
     - Third review. .ci/run checked the machine tools but installed none,
       so CI on an image without one of them failed at once.
     - medium
     - .ci/run installs a missing xschem, ngspice, magic, netgen or
       klayout from Debian's packages, and fails only if apt-get fails.
     - A run of the install step with those tools hidden and a stand-in
       apt-get (scratch run, not kept).
     - Fixed.
   * - 67
     - Third review. In a random draw of 84 layout mutations on the 14
       test cells, eleven that changed a dummy unit of a MIM bank or its
       tie passed every check.
     - medium
     - The own dummies check judges mim_bank cells too: an identical
       neighbour at the bank pitch on each side of every matched unit,
       identical dummies, dummies tied to BOT.
     - ``tests/test_dummies.py``, ``make check``, fault mim_dummy_tie.
     - Exists. Corner dummies, partial ties and layers the check does not
       compare are still missed (section 9 of ``doc/prims.rst``).
   * - 68
     - Third review. A mutant that narrowed the Activ of one npn13G2 unit
       by 35 nm passed LVS, whose extracted device carries only Nx.
     - medium
     - The own devices check compares each npn13G2, rppd and cap_cmim
       with the kit's PCell at its parameters.
     - ``tests/test_devices.py``, ``make check``, fault npn_activ_narrow,
       and ``part:tool:device_shapes`` in ``signoff/pending``.
     - Exists. Shapes beyond the footprint, layers the PCell does not draw
       and wire-wide growth on metal are still missed.
   * - 69
     - Third review. benches/ held the studies beside the scripts that
       signoff runs.
     - low
     - The studies moved to studies/.
     - The make targets of the studies.
     - Fixed.
   * - 70
     - With the project's own wire resistance at every npn13G2 terminal the
       core misses bw (9.87 GHz), gd (19.92 ps), bw_codes, noise_codes and
       gd_codes. The router's single vias of 9 Ohm a cut give Q3 36 Ohm of
       emitter resistance to VSS.
     - high: the core would not meet the specification in silicon
     - None yet. Via arrays and wide straps on the emitter returns.
     - ``make wire-res`` (``doc/tia_wire_res.md``), and
       ``part:tool:npn_wire_res`` in ``signoff/pending``.
     - Open. Listed with its figures.
   * - 71
     - A supply step from 0 V to VCC in 1 ns stops with a time step too
       small at Q4 at fast_hot. A 10 ns ramp converges at every corner.
     - medium: start-up on a fast ramp is not shown
     - None yet.
     - ``make range-study`` (``doc/tia_range.md``).
     - Open.
   * - 72
     - The photodiode at 100 fF misses bw at slow_cold and at 200 fF misses
       bw and gd at slow_hot.
     - medium: outside the specification's test condition
     - None. The specification fixes 150 fF.
     - ``make range-study``.
     - Listed in section 13 of ``doc/tia.rst``.
   * - 73
     - gd_codes 10.3 ps at tt, 2.625 V, 85 C, code 0, from Q5's
       self-heating. No sign-off corner held that point.
     - medium
     - RC5 of 9.5 um splits Q5's imbalance between hot and cold ends.
     - The four tt corners of ``signoff/tia.toml``.
     - Fixed.
