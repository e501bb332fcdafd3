Transistor pairs and mirrors
============================

``awatile.pairs`` draws matched groups of ``sky130_fd_pr__nfet_g5v0d10v5`` or ``sky130_fd_pr__pfet_g5v0d10v5`` devices: differential pairs, current mirrors and any other set of devices that must match. A group is built from identical units. Each unit is one kit device of one or more fingers, drawn by Magic's generator through ``awatile.magic`` with its guard ring and its lower gate contacts left out. Its contact strips alternate source and drain from the left, starting with a source, so a unit of two fingers is source, drain, source, and its gates are contacted on one side only. ``klayout.db`` places the units in rows following a pattern and wires them.

Patterns
--------

A pattern is a list of rows, each a string with one letter for each unit. The letters are the device names of the group, and ``with_dummies`` adds a dummy unit at both ends of every row.

.. list-table::
   :header-rows: 1

   * - function
     - rows
     - rule
   * - ``interdigitated(counts)``
     - 1
     - every device spread along the row as evenly as its share allows (``ABABABAB`` for four units each, ``BBABB`` for 1:4)
   * - ``common_centroid(counts, 1)``
     - 1
     - a palindrome, so every device has its centroid at the middle of the row. At most one device may have an odd count, and its odd unit takes the middle.
   * - ``common_centroid(counts, 2)``
     - 2
     - the lower row is the upper row reversed, so the pattern is point-symmetric about its centre. Every count must be even.

A request that no pattern of its kind can meet raises ``PairError`` with the reason. Examples are two devices of one unit each in a common-centroid row, an odd count in two rows, or a count that is not a whole number of at least one. ``centroid(pattern, name)`` gives the centroid of a device in unit pitches from the centre of the group, and the tests hold it at zero for every common-centroid pattern.

Layout
------

``build_group(builder, kind, pattern, nets, body, w, l, fingers)`` places the pattern and wires every unit. ``nets`` gives the gate, drain and source net of each device. Dummies have gate, drain and source on the body net, so LVS drops them as shorted devices and the schematic does not list them.

- The units of a row abut at the width of the kit cell (3.24 um for two fingers of L = 1 um), which leaves 0.37 um between their diffusions. One source-drain implant covers the row, so that no implant gap is left between the units.
- The finger gates of a unit are joined by a metal 1 bar over their contacts, and a metal 1 stub runs from the bar to the metal 2 track of the gate net. Every source and drain strip runs in metal 1 to the metal 2 track of its net on the other side of the row. Every net of a row has its own track.
- Counted from the row outward, the contact tracks are the body (where the dummies reach it), the drain of the first device, the shared source, then the drain of the second, and the gate tracks are the body, then the gates in the same device order.
- Every second row is mirrored about its axis, so its gates face the gates of the row below, and its track order names the devices in reverse. In a two-row common-centroid pattern (``ABAB`` over ``BABA``) the mirror of the upper row onto the lower one exchanges A and B in the units and in the tracks alike, so both sides of the pair see the same neighbours.
- The tracks join metal 3 spines that stand side by side at the left of the group, in the order gates, body, first drain, sources, second drain, body. The body has a spine at both ends, so the two drain spines have the same neighbours. Every track starts at the leftmost spine and runs under all of them, so the two sides have tracks of one length that cross the same spines.
- A group of PMOS units lies in one n-well that encloses it by 0.34 um.

A width below 0.42 um, a length below 0.5 um or a finger count that is not a whole number of at least one raises ``PairError`` before Magic runs. ``body_tie(builder, group, body)`` draws the body tie of a group, a p-tap ring for NMOS or a filled n-tap ring inside a p-tap ring (with its own VSS pin) for PMOS, and runs the spine of the body net down to the inner ring with ``tie``, which drops a via stack onto the ring's metal 1. ``ring_pin`` puts a metal 1 pin on a ring, ``pins`` puts a pin on the upper end of every spine, and ``cover`` draws one thick-oxide marker over the cell.

``differential_pair(name, kind, w, l, ...)`` and ``mirror(name, kind, w, l, ratio=(1, 4), ...)`` make these calls in one, from the pattern to the cover, and return the finished ``CellBuilder``. The test cells are drawn with them.

Symmetry of the wiring
~~~~~~~~~~~~~~~~~~~~~~

Sign-off does not compare the parasitics of the two sides of a pair, yet a difference in the capacitance of the drains or gates of a dynamic preamplifier or latch gives a dynamic offset. A test (``tests/test_pairs.py``) extracts the two-row cells with ``signoff extract`` and holds every coupling of DA, DB, GA and GB against its mirror image, within 5% or 0.1 fF, and the total capacitance of each side within 1%. In the extraction of ``pmos_pair_centroid`` (2026-12-22, commit b061ce1) DA and DB couple to S by 9.339 and 9.342 fF and to VDD by 6.671 and 6.685 fF, and the gates couple alike to within 0.12 fF. Before the rows were mirrored and the spines reordered, DA and DB coupled to S by 6.75 and 8.50 fF.

One row cannot be made symmetric in this way, because one drain track lies nearer the row than the other. In the extraction of ``nmos_pair_interdigitated`` (same run) DA couples to VSS by 4.38 fF and DB by 2.96 fF, and GA by 7.53 fF against 5.98 fF for GB. A pair whose dynamic matching matters is drawn in two rows.

Test cells
----------

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - pattern
     - rings
   * - ``nmos_pair_interdigitated``
     - two NMOS of 8 fingers of 2/1 um
     - ``ABABABAB`` with dummies
     - p-tap (VSS)
   * - ``pmos_pair_centroid``
     - two PMOS of 8 fingers of 5/1 um
     - ``ABAB`` over ``BABA`` with dummies
     - n-tap in the n-well (VDD), p-tap (VSS)
   * - ``pmos_mirror``
     - PMOS 1:4, 2 and 8 fingers of 2/2 um
     - ``BBABB`` with dummies
     - n-tap in the n-well (VDD), p-tap (VSS)
   * - ``nmos_pair_guarded``
     - two NMOS of 8 fingers of 3/1 um
     - ``ABAB`` over ``BABA`` with dummies
     - p-tap (VSS), n-well ring (VDD), both required by the marker

Every test cell has a schematic of record in ``schematic/`` that writes out each finger as its own kit instance and leaves the dummies out. A kit instance with ``m`` would give all its fingers one mismatch draw in a Monte Carlo run of the schematic (see the pair matching document). The mirror's bench, ``benches/mirror_ratio.sp``, drives the reference with 20 uA and holds the output at the reference drain voltage, so the ratio of the currents is the ratio of the finger counts. Its row, 3.96 to 4.04, catches one finger lost or gained, which moves the ratio by 12%. The offset of the common-centroid pair is measured by its own bench (see the pair matching document).

.. list-table:: Test cells in ``signoff run signoff/primitives.toml`` (2026-12-22, commit b061ce1, SIGNOFF PASS)
   :header-rows: 1

   * - cell
     - area (um2)
     - wiring (fF)
     - figure
   * - ``nmos_pair_interdigitated``
     - 421.5
     - 43.1
     -
   * - ``pmos_pair_centroid``
     - 776.9
     - 151.0
     - offset sigma 2.79 mV over 30 samples (``pair_offset``, at most 3.7 mV)
   * - ``pmos_mirror``
     - 485.2
     - 75.1
     - ratio 4.000 at tt, ss_hot and ff_cold
   * - ``nmos_pair_guarded``
     - 705.9
     - 87.9
     - two rings around each marked device, as required (``guard_rings``, least margin 0)
