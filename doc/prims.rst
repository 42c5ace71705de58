indgrid primitives
==================

1. Specification
================

The table below gives the rows of signoff/prims.limits.toml as measured by
``signoff run signoff/prims.toml`` at commit 0579649, on two cores, at the
corners tt, slow_hot and fast_cold. The extracted wiring capacitance does
not change with the corner, so pair_cap reads the same at all three.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - pair_cap
     - 2 % at most
     - 0.912 %
     - pair_n1_u2, base nets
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

DRC, LVS and extraction passed on all five test cells in the same run, and
the three planted faults of section 5 were each caught.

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
     - hbt_pair, Nx 1, two units a half, one ABBA row
     - C_A B_A E_A C_B B_B E_B VSS
     - 252.6
   * - pair_n2_u2
     - hbt_pair, Nx 2, two units a half, one ABBA row
     - C_A B_A E_A C_B B_B E_B VSS
     - 318.1
   * - pair_n1_u4
     - hbt_pair, Nx 1, four units a half, ABBA over BAAB
     - C_A B_A E_A C_B B_B E_B VSS
     - 455.5
   * - ring_ptap
     - guard_ring, ptap, round one npn13G2
     - C B E VSS
     - 74.7
   * - ring_ntap
     - guard_ring, ntap, round the ring_ptap ring
     - C B E VSS VDD
     - 186.7

The areas are the lvs figures of the run of section 1. The pictures in
doc/images are drawn from the GDS by ``make pictures``.

.. image:: images/pair_n1_u2.png
   :width: 45%
.. image:: images/pair_n1_u4.png
   :width: 45%
.. image:: images/pair_n2_u2.png
   :width: 45%
.. image:: images/ring_ntap.png
   :width: 45%

3. guard_ring
=============

guard_ring draws a closed ring of Activ, Metal1 and a row of contacts round
a given box, with pSD for a ptap ring or NWell for an ntap ring, and a
Metal1 label of its net. The ring is 0.5 um wide by default. Contact size,
spacing and enclosures are read from the kit's PCell rules. A pair's ring
lies pSD.b plus pSD.c1 outside the devices, so that its pSD clears the
devices' own pSD.

4. hbt_pair
===========

4.1 Placement
-------------

The units are the kit's npn13G2 PCell, placed at the pitch of their outline
so that their pSD and substrate Activ abut. Two units a half form one row
ABBA. Four units a half add a second row, the first row turned by 180
degrees about the pair's centre, which reads BAAB.

4.2 Routes
----------

Collector, base and emitter each run on two Metal3 tracks along the row. The
collector tracks lie over the collector strips, the base tracks over the
base strips and the emitter tracks over the emitter pads, so every unit taps
its own track with a stacked via and no stub. A plain mirror cannot match
the halves of a common-centroid pair, because a mirror of ABBA maps A onto
A. The tracks therefore trade places at two crossings, each a quarter pitch
inside an outer unit. At the first crossing half A jogs on Metal3 and half B
jumps over on Metal4, and at the second the roles swap. Each half then has
the same length on each track, one jog, one jump and the same via count.

The two-row pair is point symmetric, since the turn of 180 degrees maps
every A unit onto a B unit. The second row and the Metal5 links of half B
between the rows are the turned copy of the first row and the links of half
A. The links of A lie at the left end and those of B at the right end, so
the two never meet. The table below gives the capacitance balance of each
cell, as printed by the pair bench in the run of section 1.

.. list-table::
   :header-rows: 1

   * - Cell
     - Worst signal
     - Imbalance (%)
   * - pair_n1_u2
     - base
     - 0.912
   * - pair_n2_u2
     - emitter
     - 0.765
   * - pair_n1_u4
     - base
     - 0.000

5. Verification
===============

The pair bench, benches/pair.py, sums every extracted capacitor on each
matched net and prints the greatest relative difference of a signal's two
nets over the three pair cells, as a percentage of their mean. It also
simulates pair_n1_u2 with each half diode-connected at 100 uA and prints the
base difference. Its tests compare the sum with a hand calculation and with
an ngspice AC run, and the offset with (kT/q) ln 2 plus the model's emitter
resistance on a pair of unequal halves. The own guard check,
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
     - Metal1 strap from base to emitter of the first unit of each row
     - lvs (B_A shorted to E_A)
   * - no_guard_ring
     - the pair's guard ring left out
     - own guard check, in ``make check``
   * - pair_c_long
     - collector track of half A 3 um longer
     - spec:pair_cap

6. Known limits
===============

The test cells are extracted with capacitance only, as the plan sets for
cells with no MOS, so the rows see no wire resistance. The kit's npn13G2
PCell draws its own closed substrate ring with no contacts. The guard check
counts that ring as closed but untied, so a pair without its ring is
reported as not tied to VSS rather than as outside a ring.
