Capacitor array
===============

``awatile.capacitor_array`` draws a common-centroid array of ``sky130_fd_pr__cap_mim_m3_1`` units for any weight table. Every unit is the kit's own 2 x 2 um device, drawn by Magic's generator through ``awatile.magic``, and the array is placed and wired with ``klayout.db``. The same weight table drives the layout and the schematic, so the two can only differ through a fault in one generator, which LVS finds.

The converter uses the array as the capacitor DAC of each side (``cdac_array``, 528 units). The library's test cells are ``cdac_test``, a 4-bit binary array of 15 units, and ``cdac_radix``, a radix-1.8 array of 246 units (110, 61, 34, 19, 10, 6, 3, 2 and 1 units on B8 to B0, with B0 at the centre).

Placement
---------

``capacitor_array.array(name, table, centre_net)`` returns the finished cell of a weight table, ready to write, and ``capacitor_array.netlist(name, table)`` returns its schematic, one kit MIM device for each net with ``m`` equal to its units. The table maps each bottom-plate net to its number of units, and the unit is the kit's 2 x 2 um device unless ``unit`` gives another side in um.

The active units fill an odd-by-odd grid, and a ring of dummy units surrounds it. The centre net of the table (the LSB of a converter) takes the centre position. Every other net is placed in pairs of positions mirrored through the centre, so its centroid is the centre of the array. The pairs are dealt out in order of their distance from the centre, each to the net that is furthest behind its share, so that every large weight is spread over all radii of the array.

A net with an odd count cannot be made of mirrored pairs alone. It takes three positions whose offsets add up to zero, and mirrored pairs for the rest. Two such nets share the work, one taking the three positions and the other their mirror image. The centre net counts as such a net when its count is even, because one of its units is at the centre. When the number of such nets is odd, the largest of them takes the mirror image of three spare positions whose offsets add up to zero, one at the middle of a side of the grid and two on the top and bottom edges where the grid allows.

A net of a single unit other than the centre net cannot keep its centroid at the centre, and one such net is allowed (the half-step unit of the converter). It takes the top edge of the centre column, with a spare at the mirrored position on the bottom edge. Where an odd number of odd nets needs balancing too, it is placed next to the centre instead, and two spares on the edges and the mirror image of all three positions, given to the largest odd net, balance it.

A position that no unit fills (a spare) becomes a dummy. The spares of a column always form one run, so that the column's top-plate strap is cut at most once, and the remaining spares are placed in mirrored pairs on the top and bottom edges, outermost first. The grid is the smallest that holds such an arrangement, as close to square as possible. Up to 24 grids are tried, and grids more than twice as wide as high come last, for small tables that fit nothing squarer (a centre net of four units alone fits a single row of seven).

A table is refused before anything is drawn, with a ``PlacementError`` that names its nets, when two or more nets other than the centre net have one unit each, or when the centre net has exactly two units, because no arrangement keeps those nets' centroids at the centre. The rule has no proof that every other table finds a grid among the 24. The unit tests place the tables of this document, radix-1.87 tables of 8 and 12 weights and 300 tables drawn with a fixed seed, and a table that found no grid would raise ``PlacementError`` as well.

The converter's table of 528 units gives a grid of 23 x 23 positions with one spare.

.. list-table::
   :header-rows: 1

   * - net
     - units
     - placement
   * - BOT0 (LSB)
     - 1
     - the centre
   * - BOT9 and BOT2
     - 237 and 3
     - a mirrored triple each near the centre, the rest in mirrored pairs
   * - BOTH (half step)
     - 1
     - top edge of the centre column
   * - spare
     - 1
     - bottom edge of the centre column, a dummy
   * - every other net
     - even
     - mirrored pairs

The half-step unit is the only net whose centroid is not the centre. It is a single unit, so a gradient moves it by a fraction of one unit's mismatch.

The radix test table of 246 units gives a grid of 11 x 23 positions with seven spares. B7, B5 and B2 have odd counts, so B5 and B2 take a triple and its mirror image next to the centre, and B7 takes the mirror image of three spares at (11, 0), (-11, 5) and (0, -5). The other four spares are two mirrored pairs on the top and bottom edges.

Layout
------

Every dummy unit has both plates on VSS. Magic's rules keep any metal 3 that is not the plate at least 1.34 um away from a MIM (capm.11), and a plate wider than 3 um needs 0.4 um to other metal 3 (met3.3d). The array is built around these two rules.

- Rows of units are 1.14 um apart, with no metal 3 between them.
- Each column of units is followed by a gap that holds the bottom-plate tracks of that column. A grounded metal 3 strip covers the gap, 0.4 um from the plates on their contact side and 1.34 um from the MIMs of the next column.
- The tracks of a column are a shielded route of ``awatile.routes`` (see the shielded routes document): metal 2 tracks, one for each net of the column, between two grounded metal 2 side wires that are tied to the strip by via2 at most 2 um apart. The strip is the route's plane.
- Each unit's plate is reached by a via stack beside its MIM and a metal 1 stub under the plate and the left side wire to the metal 2 track of its net. The tracks run down to metal 1 trunks below the array, and every trunk ends in a metal 2 pin on the left.
- The trunks are a second shielded route, on metal 1 between grounded metal 1 side wires, under the metal 3 plane that joins the strips. Its side wires are tied to the plane through via1 and via2, except where a track comes down across them.
- Every track and trunk ends at the last unit of its net, while the side wires and the plane run on.
- The top plates are joined by a metal 4 strap down every column and a metal 4 join below the first active row. A spare cuts the strap of its column. The part below it still reaches the join, and the part above it is joined to the nearest column without a spare by a metal 4 strap above the top active row. A short metal 4 strap along every row gap and one beside every unit's bottom-plate contact give every unit the same top-plate metal around it, including the units at the edge of the array. The strap beside the contacts keeps one metal 4 spacing (0.3 um) from them, so it lies mostly over the gap between the plates and the strip and not over the grounded strip, to keep the top plate's capacitance to ground down.
- No bottom-plate wire runs under the top-plate metal without the metal 3 shield between them.

.. list-table:: Geometry
   :header-rows: 1

   * - quantity
     - value
   * - unit (capacitor top plate)
     - 2 x 2 um
   * - row pitch
     - 3.54 um
   * - column pitch, 12 nets
     - 10.83 um
   * - track pitch in a gap
     - 0.37 um
   * - gap from a track to a side wire
     - 0.23 um, so that a track's via pad keeps 0.14 um
   * - trunk pitch
     - 0.46 um

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - function
   * - TOP
     - metal 4
     - common top plate
   * - one per net of the table (BOT9 to BOT0, BOTP, BOTH in the converter)
     - metal 2
     - bottom plate of that weight
   * - VSS
     - metal 3
     - strips, trunk plane, side wires and dummy units

Results
-------

Each weight is measured in ngspice on the extracted netlist as the capacitance from its bottom-plate net to TOP at 1 MHz, with every other port at AC ground. It is given in units of the mean unit capacitance (the sum of all bottom-plate capacitances over the number of units). The kit's MIM model gives 9.245 fF for a unit at tt (2.0 fF/um2 over a drawn side of 2 um widened by 0.15 um). In the extracted test array the wiring adds 18.18 fF between TOP and the bottom plates at every corner, about 1.21 fF for each of its 15 units.

The limit on the test array is one standard deviation of the kit's mismatch of a single unit, 0.0047 / 2.15 = 0.22% of a unit, so that the array as drawn is limited by the kit's matching and not by its wiring. A Monte Carlo of 1000 units with the kit's mismatch models gave 0.215% (``studies/mim_mismatch.py --count 1000 --seed 11``).

The test array was measured by ``signoff run signoff/primitives.toml`` (2026-12-22, commit 033517d).

.. list-table:: cdac_test
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - unit capacitance (fF)
     - 10.457
     - 12.451
     - 8.729
   * - BOT3 (8 units)
     - 8.0004
     - 8.0003
     - 8.0005
   * - BOT2 (4 units)
     - 3.9995
     - 3.9996
     - 3.9994
   * - BOT1 (2 units)
     - 1.9999
     - 1.9999
     - 1.9998
   * - BOT0 (1 unit)
     - 1.0003
     - 1.0002
     - 1.0003
   * - largest error (units), at most 0.0022
     - 0.0005
     - 0.0004
     - 0.0006
   * - top plate to ground (fF)
     - 13.85
     - 13.85
     - 13.85

The radix test array was measured by ``signoff run signoff/primitives.toml`` on the source of commit f1026a4 (2026-12-23, SIGNOFF PASS). Its largest error is B4's at every corner.

.. list-table:: cdac_radix
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - unit capacitance (fF)
     - 10.458
     - 12.452
     - 8.730
   * - B8 (110 units)
     - 109.9999
     - 109.9999
     - 109.9999
   * - B7 (61 units)
     - 60.9993
     - 60.9994
     - 60.9991
   * - B4 (10 units)
     - 10.0007
     - 10.0006
     - 10.0009
   * - B1 (2 units)
     - 1.9994
     - 1.9995
     - 1.9993
   * - B0 (1 unit, centre)
     - 1.0001
     - 1.0001
     - 1.0001
   * - largest error (units), at most 0.0022
     - 0.0007
     - 0.0006
     - 0.0009
   * - top plate to ground (fF)
     - 173.0
     - 173.0
     - 173.0

The converter's array was measured by ``signoff sim signoff/sar_adc.toml array_weights`` (2026-12-22, commit 033517d). No row of the specification applies to the array before calibration, so these figures are recorded and gate nothing.

.. list-table:: cdac_array
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - unit capacitance (fF)
     - 10.458
     - 12.452
     - 8.730
   * - BOT9 (237 units)
     - 236.999
     - 236.999
     - 236.999
   * - BOT8 (128 units)
     - 127.999
     - 128.000
     - 127.999
   * - BOT7 (68 units)
     - 68.000
     - 68.000
     - 68.000
   * - BOTP (16 units)
     - 16.000
     - 16.000
     - 16.001
   * - largest error (units)
     - 0.0012
     - 0.0010
     - 0.0014
   * - top plate to ground (fF)
     - 316.6
     - 316.6
     - 316.6

The largest error of the full array is BOT9's, 0.0014 units at ff_cold, far below the standard deviation of the MSB's random mismatch (0.0022 x 237 ^ 0.5 = 0.034 units). Before the bottom-plate routes had side wires, it was 0.082 units, and the coupling of a unit's wiring to TOP ranged from 1.150 fF (BOT0) to 1.215 fF (BOTH) over the nets. It now ranges from 1.210 fF to 1.214 fF (the extracted netlists of ``signoff extract signoff/sar_adc.toml cdac_array`` at commits df22eee and 033517d). The side wires add capacitance from the bottom plates to ground, 1,386 fF over all nets of the array against 1,237 fF before, most of it on BOT9 (520 fF), whose track is the first of every column and runs beside a side wire. The shielded routes document compares both arrays before and after the move.

The areas given by sign-off are 1,200 um2 for ``cdac_test``, 12,649 um2 for ``cdac_radix`` and 26,045 um2 for ``cdac_array``.
