indgrid primitives
==================

1. Specification
================

The table below gives the rows of signoff/prims.limits.toml as measured by
``signoff run signoff/prims.toml`` at commit b12465e, at the corners tt,
slow_hot and fast_cold and over 30 mismatch samples at tt. The extracted
wiring capacitance does not change with the corner, so pair_cap reads the
same at all three.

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
     - none
     - no rppd_array yet
     - pending
   * - mim_value
     - 3 % at most
     - none
     - no mim_bank yet
     - pending
   * - mim_ratio
     - 0.5 % at most
     - none
     - no mim_bank yet
     - pending
   * - pair_sigma (stretch)
     - none
     - 2871 uV
     - pair_n1_u2, sigma of 30 samples at tt
     - printed

DRC, LVS and extraction passed on all seven test cells in the same run, and
the four planted faults of section 6 were each caught. The run ended
SIGNOFF OPEN, with only the three rows of primitives not yet built open.

2. Test cells
=============

Each test cell is drawn by ``python3 -m indgrid gds build/gds`` and has its
own xschem schematic in xschem/, netlisted by benches/netlist.sh. LVS
compares the two. The table below lists the cells.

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
     - 5.000
   * - pair_n2_u2
     - 0.587
     - collector
     - 0.000
     - 2.713
   * - pair_n10_u2
     - 0.157
     - collector
     - 0.000
     - 2.267
   * - pair_n1_u4
     - 0.000
     - none
     - 0.000
     - 2.275
   * - pair_n10_u4
     - 0.000
     - none
     - 0.000
     - 2.198

Where the halves are exact images, the signal that the bench names for
pair_res is picked by rounding, so the last column gives the value that it
printed and no signal.

5. Wire resistance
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

6. Verification
===============

The pair bench, benches/pair.py, sums every extracted capacitor on each
matched net and prints the greatest relative difference of a signal's two
nets over the five pair cells, as a percentage of their mean. It prints the
same for the wire resistance of section 5, and simulates pair_n1_u2 with
each half diode-connected at 100 uA for the base difference. Its tests
compare the capacitance sum with a hand calculation and with an ngspice AC
run, and the offset with (kT/q) ln 2 plus the model's emitter resistance on
a pair of unequal halves. tests/test_hbt_pair.py builds a pair at every
accepted Nx and unit count and checks that every layer and pin maps onto
itself under the pair's turn or mirror, but for the quad's crossing, and
that sizes out of range are refused. The own guard check,
``python3 -m indgrid.checks guard``, fails every npn13G2 that lies outside a
closed ptap ring tied to VSS, or farther than 2 um from it.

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

A four-unit pair carries the last fault in both halves, because both rows
share the ABBA row cell. The quads are the cells that show it.

7. Known limits
===============

The test cells are extracted with capacitance only, as the plan sets for
cells with no MOS, so the sign-off rows see wire resistance only through
indgrid.extract. The extraction takes a terminal as one potential only
where the wire meets it by vias or square on. A track that ran on in line
with a terminal would be taken to its centre, which hbt_pair never draws.
The kit's npn13G2 PCell draws its own closed substrate ring with no
contacts. The guard check counts that ring as closed but untied, so a pair
without its ring is reported as not tied to VSS rather than as outside a
ring.
