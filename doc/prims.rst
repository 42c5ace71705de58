indgrid primitives
==================

1. Specification
================

The table below gives the rows of signoff/prims.limits.toml as measured by
``signoff run signoff/prims.toml`` at commit d67552a, at the corners tt,
slow_hot and fast_cold and over 30 mismatch samples at tt. The worst value
is the greatest over the cells and corners. The extracted wiring
capacitance does not change with the corner, so pair_cap reads the same at
all three.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - pair_cap
     - 2 % at most
     - 0.725 %
     - pair_n1_u2, collector nets
     - met
   * - pair_res
     - 2 % at most
     - 0.000 %
     - every pair cell, every corner and sample
     - met
   * - rarray_ratio
     - 0.1 % at most
     - 0.00001 %
     - every rarray cell, every corner
     - met
   * - mim_value
     - 3 % at most
     - 1.408 %
     - mim_u4u4, section T1, fast_cold
     - met
   * - mim_ratio
     - 0.5 % at most
     - 0.269 %
     - mim_u2u6, fast_cold
     - met
   * - pair_sigma (stretch)
     - none
     - 2871 uV
     - pair_n1_u2, sigma of 30 samples at tt
     - printed

DRC, LVS and extraction passed on all fourteen test cells in the same run,
and the nine planted faults of section 9 were each caught. The run ended
SIGNOFF PASS.

2. Test cells
=============

Each test cell is drawn by ``python3 -m indgrid gds build/gds`` and has its
own xschem schematic in xschem/, netlisted by benches/netlist.sh. LVS
compares the two. The schematics of the rarray and mim cells are written by
benches/schematics.py from the test-cell tables, without the dummies, which
LVS drops as shorted. They are committed, and tests/test_schematics.py
holds them to their generator. The table below lists the cells.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Ports
     - Area (um2)
   * - pair_n1_u2
     - hbt_pair, Nx 1, two units a half, AB over BA
     - C_A B_A E_A C_B B_B E_B VSS
     - 268.8
   * - pair_n2_u2
     - hbt_pair, Nx 2, two units a half, AB over BA
     - C_A B_A E_A C_B B_B E_B VSS
     - 327.8
   * - pair_n10_u2
     - hbt_pair, Nx 10, two units a half, AB over BA
     - C_A B_A E_A C_B B_B E_B VSS
     - 800.2
   * - pair_n1_u4
     - hbt_pair, Nx 1, four units a half, ABBA over BAAB
     - C_A B_A E_A C_B B_B E_B VSS
     - 482.6
   * - pair_n10_u4
     - hbt_pair, Nx 10, four units a half, ABBA over BAAB
     - C_A B_A E_A C_B B_B E_B VSS
     - 1545.6
   * - ring_ptap
     - guard_ring, ptap, round one npn13G2
     - C B E VSS
     - 74.7
   * - ring_ntap
     - guard_ring, ntap, round the ring_ptap ring
     - C B E VSS VDD
     - 186.7
   * - rarray_r11
     - rppd_array, w 1 um, l 10 um, two resistors of 2 segments, 1 dummy a side
     - R1A R1B R2A R2B VSS
     - 172.6
   * - rarray_r12
     - rppd_array, w 1 um, l 10 um, ratio 1 to 2 on 2 segments, 1 dummy a side
     - R1A R1B R2A R2B VSS
     - 231.9
   * - rarray_q4
     - rppd_array, w 0.5 um, l 4 um, four resistors of 2 segments, 2 dummies a side
     - R1A R1B R2A R2B R3A R3B R4A R4B VSS
     - 156.2
   * - mim_u4
     - mim_bank, 20 x 20 um units, one section of 4, ring of 1
     - T1 BOT
     - 8682.8
   * - mim_u4u4
     - mim_bank, 20 x 20 um units, sections of 4 and 4, ring of 1
     - T1 T2 BOT
     - 13697
   * - mim_u2u6
     - mim_bank, 20 x 20 um units, sections of 2 and 6, ring of 1
     - T1 T2 BOT
     - 13697
   * - fuse_link
     - fuse_link, rsil link of 0.5 x 2 um, heads for 15 mA
     - A B
     - 64.0

The areas are the lvs figures of the run of section 1. Nx 10 is the largest
emitter count that hbt_pair accepts. The pictures in doc/images are drawn
from the GDS by ``make pictures``.

.. image:: images/pair_n1_u2.png
   :width: 45%
.. image:: images/pair_n1_u4.png
   :width: 45%
.. image:: images/pair_n10_u2.png
   :width: 45%
.. image:: images/ring_ntap.png
   :width: 45%
.. image:: images/rarray_r12.png
   :width: 45%
.. image:: images/rarray_q4.png
   :width: 45%
.. image:: images/mim_u2u6.png
   :width: 45%
.. image:: images/fuse_link.png
   :width: 45%

3. guard_ring
=============

guard_ring draws a closed ring of Activ, Metal1 and a row of contacts round
a given box, with pSD for a ptap ring or NWell for an ntap ring, and a
Metal1 label of its net. The ring is 0.5 um wide by default. Contact size,
spacing and enclosures are read from the kit's PCell rules. A pair's ring
lies pSD.b plus pSD.c1 outside the units and their wiring, so that its pSD
clears the units' own pSD.

4. hbt_pair
===========

4.1 Sizes
---------

hbt_pair draws two matched halves of npn13G2 units. The table below gives
the parameters and the range that it accepts. It refuses any other value
with an error that names the range.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Accepted
     - Reason
   * - nx
     - a whole number in the range that the kit's npn13G2 PCell declares
       (1 to 10 in this kit)
     - the PCell draws any value, and a broken device outside its range
   * - units
     - 2 or 4 a half
     - the two arrangements of section 4.2
   * - pitch
     - the device width, or at least the width plus pSD.b
     - a narrower gap leaves a pSD notch that fails pSD.b

Every accepted Nx and unit count was drawn at three pitches and checked by
``make sweep``, which writes doc/pair_sweep.md. All 60 cells passed DRC and
LVS. The greatest pair_cap there is 0.725 % and the greatest pair_res
0.000 %, both at Nx 1 with two units a half.

4.2 Placement
-------------

The units are the kit's npn13G2 PCell, placed by the centre of their
outline, because the PCell's origin is its first emitter. At the default
pitch their pSD and substrate Activ abut.

Four units a half form one row ABBA and a second row that is the first
turned by 180 degrees about the pair's centre, which reads BAAB. The turn
maps every unit of half A onto one of half B, so the pair is point
symmetric.

Two units a half form a cross quad, AB over BA. The lower row is the upper
one turned, and the quad is the mirror image of itself about its vertical
axis with the halves exchanged. A one-row ABBA pair cannot be balanced in
wiring resistance, because no turn or mirror maps the taps of half A, three
pitches apart, onto those of half B, one pitch apart.

4.3 Taps and routes
-------------------

Collector, base and emitter each run on two Metal3 tracks along a row. The
near track lies over the unit's collector strip, base strip or emitter pad,
and each unit taps it with a row of vias along the whole strip or pad. A
long Metal2 landing bar is only as tall as its vias need, so that it keeps
the wider Metal2 spacing of rule M2.e to the emitter pad.

In an ABBA row the two tracks of a signal trade places at two crossings on
the unit boundaries beside the outer units. At the first crossing half A
jogs on Metal3 and half B jumps over on Metal4, and at the second the roles
swap. Each half then has the same length on each track, one jog, one jump
and the same via count. The Metal5 links between the rows lie at the left
end for half A and, turned, at the right end for half B. Half B's pin is
the turned image of half A's pin.

In a quad each half taps its upper unit from the near track and reaches its
lower unit by a Metal5 link at its own outer end. In the lower row the
halves must cross once on the axis. Half A goes over on Metal4 and half B,
its mirror image, goes under on Metal2. The kit's extraction rules give
Metal2 and Metal4 the same sheet resistance, and Via2 and Via3 the same
resistance per cut, at all three rule corners, so the halves keep equal
wiring resistance. The crossing is the only asymmetry, and it leaves the
0.725 % of capacitance imbalance at Nx 1, falling to 0.157 % at Nx 10.

The table below gives the balance of each test cell, as printed by the pair
bench at tt in the run of section 1. The resistance is from the pin to all
unit terminals of the worst signal joined, with the nominal rules.

.. list-table::
   :header-rows: 1

   * - Cell
     - pair_cap (%)
     - Worst signal
     - pair_res (%)
     - Resistance of each half (Ohm)
   * - pair_n1_u2
     - 0.725
     - collector
     - 0.000
     - 4.792
   * - pair_n2_u2
     - 0.587
     - collector
     - 0.000
     - 2.204
   * - pair_n10_u2
     - 0.157
     - collector
     - 0.000
     - 2.744
   * - pair_n1_u4
     - 0.000
     - none
     - 0.000
     - 2.275
   * - pair_n10_u4
     - 0.000
     - none
     - 0.000
     - 1.963

Where the halves are exact images, the signal that the bench names for
pair_res is picked by rounding, so the last column gives the value that it
printed and no signal.

5. rppd_array
=============

5.1 Sizes
---------

rppd_array draws matched resistors from identical segments of the kit's
rppd PCell. The table below gives the parameters and the range that it
accepts. It refuses any other value with an error that names the rule.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Accepted
     - Reason
   * - w, l
     - the kit's least rppd width and length (0.5 um) or more, on the
       5 nm grid
     - the PCell's range
   * - segments
     - 1 or more a unit resistor
     - none
   * - ratio
     - two or more positive whole numbers, resistor i having segments
       times ratio i segments, with at most one odd segment count
     - an order with one centroid for every resistor puts an odd count
       on the centre, and there is only one centre
   * - dummies
     - 1 or more a side
     - the dummies check needs a neighbour beside every matched segment

A sweep of 49 sizes (w 0.5 to 5 um, l 0.5 to 40 um, five ratios, one and
two dummies a side) passed DRC and LVS in a scratch configuration of this
issue, whose scripts were not kept. The committed study ``make sweep``
draws nine of these sizes at the edges of the range and writes
doc/prims_sweep.md, where every array passes DRC, LVS and rarray_ratio.

5.2 Placement and routes
------------------------

The segments stand in one row at one pitch, in a palindromic order that
spreads each resistor evenly along the row. Every resistor then has its
centroid on the row's centre. The order of rarray_r12, for example, is D B
A B B A B D, with D a dummy. The pitch is w plus 0.82 um, set by the
spacing of the segments' SalBlock, pSD and EXTBlock. Magic takes a body's
length from the SalBlock over it, so two merged blocks would give a short
segment the length of its neighbour and hide it from LVS and from
rarray_ratio.

The dummies at each end are identical segments whose heads are tied on
Metal1 to the ptap ring round the array, net VSS. A resistor's segments
are joined in series by Metal2 drops from their heads to one Metal3 track
a resistor above and below the row, and its pins R{i}A and R{i}B are
labelled on Metal2 inside the ring. The rppd body terminal is VSS, as Magic
extracts it.

5.3 Ratio
---------

The rarray bench, benches/rarray.py, feeds every resistor of the extracted
netlist 10 uA and reads its DC drop in one operating point, so that all
segments see the same field. It prints the greatest error of R_i / R_1
against the drawn ratio. The table below gives the resistances that it
printed in the run of section 1.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt (Ohm)
     - slow_hot (Ohm)
     - fast_cold (Ohm)
   * - rarray_r11, each resistor
     - 5278.3
     - 5847.8
     - 4729.1
   * - rarray_r12, R2
     - 10556.7
     - 11695.6
     - 9458.1
   * - rarray_q4, each resistor
     - 4342.5
     - 4783.4
     - 3919.0

The resistance of one segment of 1 by 10 um at tt is compared in
tests/test_rarray_bench.py with the kit model's formula, sheet resistance
times l over w plus its width offsets plus the end resistance of both
heads, 2639.2 Ohm, to within 0.1 %. With identical segments the ratio error
is rounding only. A segment drawn 0.5 % short (fault rarray_short) gives
0.243 to 0.245 % over the three corners in the fault run of section 1. A
scratch run of the patched copy in this issue gave 0.24 % at rarray_r11 and
0.12 % at rarray_r12, where the short segment sits in the resistor of four
segments, with DRC and LVS clean.

6. mim_bank
===========

6.1 Sizes
---------

mim_bank draws a bank of identical units of the kit's cmim PCell with one
or two sections and a ring of dummy units. The table below gives the range
that it accepts. The bounds beyond the kit's own keep mim_value at 2.5 % and
mim_ratio at 0.4 % or less at every corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Accepted
     - Reason
   * - w, l
     - 16 um or more each, on the 10 nm grid, with w times l within the
       kit's largest MIM (5625 um2)
     - wiring and plate fringes load a smaller unit more than 2.5 %
   * - sections
     - one or two even unit counts
     - units go in pairs turned about the bank's centre
   * - unequal sections
     - counts that differ by 4 or less and fit in two matched rows
     - the joints beside a bank of several channels load a small section
       as much as a large one
   * - dummies
     - a ring of 1 or 2 units
     - a deeper ring lengthens the buses
   * - whole bank
     - MIM of all units, dummies included, within the kit's 174800 um2
       for a chip (MIM.gR)
     - a larger bank fails the kit's DRC alone

The bounds come from a sweep of 208 banks (units of 6.18 to 40 um, one
section of 2 or 4, two sections from 2 and 2 up to 8 and 8 and to 2 and 14,
rings of 1 to 4) through
signoff's DRC, LVS and the mim bench at the three corners, in scratch
configurations of this issue whose scripts were not kept. Every bank passed
DRC and LVS. The table below gives the worst figures of square units with a
ring of 1, value and ratio, all at fast_cold.

.. list-table::
   :header-rows: 1

   * - Unit (um)
     - 4
     - 4 and 4
     - 2 and 6
     - 8 and 8
   * - 12
     - 1.529 %
     - 2.735 %, 0.053 %
     - 2.683 %, 0.583 %
     - 3.245 %, 0.028 %
   * - 16
     - 1.061 %
     - 1.880 %, 0.030 %
     - 1.824 %, 0.376 %
     - 2.237 %, 0.016 %
   * - 20
     - 0.797 %
     - 1.408 %, 0.019 %
     - 1.355 %, 0.269 %
     - 1.680 %, 0.011 %

The worst accepted banks were 16 x 16 um units in sections of 6 and 6 with
a ring of 2 (2.443 %) and 16 x 16 um units in sections of 2 and 6 (0.376 %).

``make sweep`` draws every bound of the table on both sides, with the test
cells, and writes doc/prims_sweep.md. It draws a refused size with
``draw_bank``, the part of mim_bank that holds the kit's limits only. Every
bank passes DRC and LVS there and every accepted bank holds both rows. Of
the refused banks only sections of 4 and 10 miss a row (0.516 %). The
bound on the count difference is stricter than it needs to be, since
sections of 2 and 8 give only 0.095 %.

6.2 Placement and routes
------------------------

Each unit of the upper half is paired with its image turned by 180 degrees
about the bank's centre, and both belong to one section, so every section's
centroid is the centre. The matched rows go in pairs about a channel. Each
unit sends one TopMetal1 stub into its channel and drops by a TopVia2 onto
its section's TopMetal2 bus, which runs only in the channel. With two or
more channels the buses are joined beside the bank, section T1 on the left
and T2 on the right. The columns stand 3.64 um apart, which lowers the
sidewall capacitance between plates of two sections. The Metal5 bottom
plates are joined across the plain gaps and down the dummy columns into
BOT. Each dummy's top plate is tied to BOT by TopVia1.

6.3 Value and ratio
-------------------

The mim bench, benches/mim.py, drives one section of the extracted bank at a
time with 1 V at 1 GHz, the other sections and BOT at ground, and takes
C = -Im(I) / (2 pi f V). A lone kit cap_cmim of the unit size in the same
deck gives the unit value at that corner. The table below gives the
section values that it printed in the run of section 1.

.. list-table::
   :header-rows: 1

   * - Cell, section
     - tt (fF)
     - slow_hot (fF)
     - fast_cold (fF)
   * - unit 20 x 20 um
     - 603.2
     - 663.3
     - 543.1
   * - mim_u4, T1
     - 2430.1
     - 2670.7
     - 2189.6
   * - mim_u4u4, T1
     - 2443.4
     - 2684.0
     - 2202.9
   * - mim_u4u4, T2
     - 2443.0
     - 2683.5
     - 2202.5
   * - mim_u2u6, T1
     - 1221.1
     - 1341.4
     - 1100.9
   * - mim_u2u6, T2
     - 3654.4
     - 4015.3
     - 3293.7

The lone unit is compared in tests/test_mim_bench.py with the model's area
and perimeter terms read from the kit's model files, 138.1 fF for a 7 by
13 um unit at tt, to within 0.01 %.

7. fuse_link
============

7.1 Parameters
--------------

fuse_link draws one rsil link of the kit's PCell between two heads that
carry the programming current. The link is the narrowest and hottest place
of the path, so the link alone blows. It is read by the fuse-trim read path
of architecture section 5. The table below gives the parameters.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Accepted range
   * - w
     - link width in um
     - the kit's rsil minimum of 0.5 um or more, in steps of 10 nm, while
       the head stays within 20 um
   * - l
     - link length in um
     - the kit's rsil range of 0.5 um to 1 mm, in steps of 5 nm
   * - current_ma
     - programming current in mA
     - above zero, while the head stays within 20 um

The test cell fuse_link has w 0.5 um, l 2 um and current_ma 15. It and five
links at the edges of the range (w 0.5 and 10 um, l 0.5 um and 1 mm, 0.01
and 40 mA) pass DRC and LVS in doc/prims_sweep.md.

7.2 Pins and heads
------------------

The pins A (the head below the link) and B (the head above) are labelled on
the Metal2 plate of their head. The cell has no guard ring and no substrate
pin. The kit's xschem rsil symbol puts the bulk node on the global net
sub!, and Magic extracts it on the substrate, so LVS matches without a tie.
A bench that simulates the schematic netlist declares sub! global and ties
it to ground.

Each head widens the poly at the end of the link to at least twice the link
width. It holds a grid of contacts under a Metal1 plate, and a grid of Via1
cuts over the same area up to a Metal2 plate. The grid lies beyond the
PCell's own contact bar, which is not counted. The generator sizes each
head from the ratings below, which it reads from the kit.

.. list-table::
   :header-rows: 1

   * - Rating
     - Value
     - Source in the kit
   * - contact on rsil
     - 0.11 mA a contact
     - rsilG2_ikspec in sg13g2_tech.json
   * - Via1
     - 0.4 mA a cut
     - DCCURRENTDENSITY in sg13g2_tech.lef
   * - Metal2
     - 2 mA a um of width
     - DCCURRENTDENSITY in sg13g2_tech.lef

The contact rating is the rsil PCell's own, below the 0.3 mA a contact of
the process specification. The ratings are set for 11 years of operation at
105 C, far more than one programming pulse asks of the heads.

7.3 Test cell
-------------

The test cell uses the narrowest link that the kit allows, which gives the
highest current density for a given current. Its length of four squares
keeps the intact resistance in the tens of Ohm and puts the hot spot away
from the heads. The table below gives its figures at 15 mA, as fuse_link
plans the heads at commit 6639630.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - current a um of link width
     - 30 mA, 15 times the link's rating of 2 mA (rsilG2_ipspec)
   * - contacts a head
     - 154, at 0.097 mA each
   * - Via1 cuts a head
     - 90, at 0.17 mA each
   * - Metal2 plate width
     - 7.5 um, at 2 mA a um
   * - voltage across the cell at tt
     - 0.67 V before the link heats

The kit gives no programming current for an rsil link. The 15 mA is a
design value that the first silicon must confirm. The table below gives the
intact resistance from an ngspice operating point of the schematic netlist
at 1 mA, with the cornerRES section and temperature of each prims corner,
run in a scratch folder of this issue.

.. list-table::
   :header-rows: 1

   * - Corner
     - cornerRES
     - Temperature
     - Resistance
   * - tt
     - res_typ
     - 27 C
     - 44.9 Ohm
   * - slow_hot
     - res_wcs
     - 85 C
     - 57.5 Ohm
   * - fast_cold
     - res_bcs
     - -40 C
     - 32.7 Ohm

About 18 Ohm at tt is the model's end resistance, and the rest is the body
at 7 Ohm a square. A blown link must read 2 kOhm or more, so a read
reference of 200 to 400 Ohm lies at least 3.4 times above the highest
intact value.

8. Wire resistance
==================

Magic extracts no resistance in the wires to an npn13G2, so the sign-off
netlists of the pair cells hold capacitance only. indgrid.extract measures
that resistance itself. It traces the net of a top-cell label with KLayout's
connectivity, builds a resistor network of Metal1 to Metal5 and Via1 to
Via4 with klayout.pex, and solves it from the label to each npn13G2
terminal on the net and to all of them joined. The sheet and via values
are read from the kit's Magic extraction rules. The pair bench picks the
nominal, high or low rules from the cornerRES section that signoff loads at
each corner (typ, wcs, bcs).

The extraction is compared with a hand calculation of a straight Metal3
track with a Via2 at each end in tests/test_extract.py, to within 1 %.
Until Magic extracts these wires, signoff/pending holds the row
part:tool:npn_wire_res, whose reason starts with 'tool:'.

9. Verification
===============

The pair bench, benches/pair.py, sums every extracted capacitor on each
matched net and prints the greatest relative difference of a signal's two
nets over the five pair cells, as a percentage of their mean. It prints the
same for the wire resistance of section 8, and simulates pair_n1_u2 with
each half diode-connected at 100 uA for the base difference. Its tests
compare the capacitance sum with a hand calculation and with an ngspice AC
run, and the offset with (kT/q) ln 2 plus the model's emitter resistance on
a pair of unequal halves. tests/test_hbt_pair.py builds a pair at every
accepted Nx and unit count and checks that every layer and pin maps onto
itself under the pair's turn or mirror, but for the quad's crossing, and
that sizes out of range are refused. The own guard check,
``python3 -m indgrid.checks guard``, fails every npn13G2 that lies outside a
closed ptap ring tied to VSS, or farther than 2 um from it.

Two more own checks judge the matched primitives. ``centroid`` traces the
nets of the GDS from poly to TopMetal2, groups the devices of one kind
(npn13G2, rppd or cmim) by the net of the label that names each group, and
fails when the area-weighted centroids of two groups lie more than one
database unit apart. It runs on the five pair cells (E_A, E_B), the three
rarray cells (R1A to R4A) and the two banks of two sections (T1, T2).
``dummies`` fails a matched rppd segment that lacks a segment with the same
body, heads, contacts, SalBlock, pSD and EXTBlock at the array pitch on
either side, so SalBlocks that run into one fail it too. It runs on the three
rarray cells. An rppd body is a PolyRes shape within pSD and SalBlock and
outside nSD, as in the kit's LVS deck. With ``--device cmim`` it fails a
matched cap_cmim unit of a mim_bank that lacks an identical unit or dummy
at the bank pitch on each side and above and below, a dummy that differs
from the matched units, and a dummy whose plates are not tied to BOT. It
runs on the three rarray cells and the three mim cells. A ring or a fuse
link holds no matched devices, so these cells are not given to centroid or
dummies.

``devices`` finds each npn13G2, rppd and cap_cmim of a layout by its
layers, draws the kit's PCell at the parameters it reads off (Nx, w and l),
and fails any difference on the layers that the PCell draws, within its
footprint, at the database unit. On the metal and via layers, where wires
land on the devices, the PCell's shapes must be there and added shapes
wider than 0.1 um are taken as wires. It runs on every test cell that
holds such devices and on rgc_tia, and covers what LVS does not, which
compares only Nx, w and l. ``make check`` runs all four checks and stops at
the first failure.

The table below lists the tests of the new primitives.

.. list-table::
   :header-rows: 1

   * - File
     - Checks
   * - tests/test_rppd_array.py
     - refusals, one centroid for every resistor, dummies identical to the
       matched segments and tied to VSS, at every size of a small sweep
   * - tests/test_mim_bank.py
     - refusals just past each bound, common centroid of the sections, a
       complete dummy ring with every plate on BOT, the pins, at every size
       of a small sweep
   * - tests/test_fuse_link.py
     - refusals, contact, Via1 and Metal2 capacity at seven sizes and
       currents, heads at least twice the link width, both pins
   * - tests/test_rarray_bench.py, tests/test_mim_bench.py
     - cases just past each limit, the worst picked from unequal values in
       both orders, missing and garbled ngspice output, the hand
       calculations of sections 5.3 and 6.3
   * - tests/test_centroid.py, tests/test_dummies.py
     - cases just past each limit, the worst pair named in both orders,
       missing and garbled GDS, missing labels, and the test cells
   * - tests/test_devices.py
     - shapes one grid step and 35 nm off on each kind, the largest
       difference first in both orders, devices in every orientation,
       missing and garbled GDS, a cell with no device

The faults below are planted from tests/faults/ by signoff, and each was
caught in the run of section 1.

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted
     - Caught by
   * - be_short
     - Metal1 strap from base to emitter of the upper-left unit of a quad
       and of the first unit of the ABBA row
     - lvs (B_A shorted to E_A)
   * - no_guard_ring
     - the pair's guard ring left out
     - own guard check, in ``make check``
   * - pair_c_long
     - upper-row collector track of half A in a quad 3 um longer
     - spec:pair_cap
   * - emitter_tap_vias
     - one Via2 left in the emitter tap of the upper-left unit of a quad
       and of the first unit of the ABBA row, LVS still clean
     - spec:pair_res
   * - rarray_short
     - the first matched segment of every rppd array 0.5 % short, LVS
       still clean
     - spec:rarray_ratio
   * - rarray_dummy_size
     - the outermost dummy at the right end of every rppd array drawn at
       the kit's least length
     - own dummies check, in ``make check``
   * - mim_unit_swap
     - one upper-half unit of T1 and one of T2 trade sections in every
       bank of two sections, DRC and LVS still clean
     - own centroid check, in ``make check``
   * - mim_dummy_tie
     - the dummy over the first matched column of mim_u4 drawn without its
       tie
     - own dummies check, in ``make check``
   * - npn_activ_narrow
     - the Activ of the first unit of pair_n1_u2 35 nm narrower, LVS still
       clean
     - own devices check, in ``make check``

A four-unit pair carries the last fault in both halves, because both rows
share the ABBA row cell. The quads are the cells that show it.

10. Known limits
================

The test cells are extracted with capacitance only, as the plan sets for
cells with no MOS, so the sign-off rows see wire resistance only through
indgrid.extract. The extraction takes a terminal as one potential only
where the wire meets it by vias or square on. A track that ran on in line
with a terminal would be taken to its centre, which hbt_pair never draws.
The kit's npn13G2 PCell draws its own closed substrate ring with no
contacts. The guard check counts that ring as closed but untied, so a pair
without its ring is reported as not tied to VSS rather than as outside a
ring.

rarray_ratio is taken from the extracted device sizes, as the row defines
it, and so sees no wire resistance. By a hand estimate the outer Metal3
tracks of rarray_r11 add about 1 Ohm to 5.3 kOhm, near 0.02 %. Each series
junction has one Via1 and one Via2 cut. The pins of an array lie inside its
ring, so a block reaches them over the ring. LVS does not compare the rppd
body terminal, and passes with it on sub! as well as on VSS.

mim_bank refuses units under 16 um, odd section counts, more than two
sections and unequal sections that differ by more than 4 units, all of
which the kit allows, because the sweep of section 6.1 found them missing
the rows. The MIM.gR rule of the kit's deck counts the MIM of every cell in
one run, so a configuration of many large banks fails it even where each
bank alone passes. The centroid check counts every MIM shape as a cmim and
every TRANS shape with an emitter window as an npn13G2, and takes a label
on two separate nets as an error.

fuse_link sizes its heads as if the contacts shared the current equally.
The PCell's own contact bar next to the link carries more than its share
and is not counted. Nothing here models a programming pulse or shows that
the link blows at 15 mA.
