Guard rings
===========

``awatile.rings`` draws closed rings of tap around a group of placed devices, and ``awatile.ring_check`` counts the rings around every device that is marked as needing them. A ring is drawn with plain boxes in the builder's top cell, so no Magic run is needed for it. Every ring carries contacts along its whole length, from licon on the tap through li and mcon to a closed loop of metal 1, so the ring is one low-resistance net that a caller connects by a pin or a via on any side.

Rings
-----

.. list-table::
   :header-rows: 1

   * - call
     - draws
     - default gap
   * - ``ptap_ring(builder, inner, net, gap=None)``
     - p-tap ring: tap and psdm in the substrate
     - 0.76 um
   * - ``ntap_ring(builder, inner, net, fill_well=True, gap=None)``
     - n-tap ring: tap and nsdm in n-well, with the well over ``inner`` as well
     - 0.27 um
   * - ``ntap_ring(builder, inner, net, fill_well=False, gap=None)``
     - n-well guard ring: tap and nsdm on a strip of n-well under the ring only
     - 0.76 um
   * - ``mark(builder, x, y, required)``
     - the guard-ring marker ``rings N`` at (x, y)
     -

``inner`` is the box (x1, y1, x2, y2) in um that the ring must clear, and it must hold every layer of the devices inside, which the bounding box of a kit device cell does. The gap runs from ``inner`` to the inside edge of the tap. The defaults meet every rule of the kit's KLayout deck and of Magic's full rules whatever 5 V devices sit at the edge of ``inner``, so a ring can be placed round any group or round another ring's ``outer`` box. A caller who knows what lies at the edge may pass a smaller gap, and DRC is then the judge.

The filled n-tap ring is the body tie of p-channel devices. The open n-well ring is placed around n-channel devices, normally outside their p-tap ring, and refuses an ``inner`` that already holds n-well, because a second well would have to keep 2.0 um from its own (nwell.8). A p-tap ring around a filled n-tap ring is the usual outer ring of a p-channel group.

Each call returns a ``Ring``, with boxes in um.

.. list-table::
   :header-rows: 1

   * - field
     - content
   * - ``kind``, ``net``
     - ``"ptap"`` or ``"ntap"``, and the net that the caller named
   * - ``inner``
     - the region cleared, as given
   * - ``hole``
     - the inside edge of the tap
   * - ``tap``
     - the outside edge of the tap
   * - ``outer``
     - the outside edge of all that the ring draws (implant or well), the ``inner`` of the next ring
   * - ``metal``
     - the four metal 1 boxes of the loop (bottom, top, left, right)

The ring draws no label and no hvi. The cell that holds 5 V devices covers its whole extent with one hvi box, and the caller adds the net's pin, for example ``builder.pin("m1", ring.net, *ring.metal[0])``. The metal 1 loop is closed, so wires from the devices inside leave on metal 2 or above.

.. code-block:: python

   nmos = builder.device("sky130_fd_pr__nfet_g5v0d10v5", {"w": 2.0, "l": 1.0, "nf": 1, "guard": 0})
   builder.place(nmos, 0.0, 0.0)
   ptap = rings.ptap_ring(builder, (-0.975, -1.46, 0.975, 1.46), "VSS")
   nwell = rings.ntap_ring(builder, ptap.outer, "VDD", fill_well=False)
   rings.mark(builder, -0.65, 0.0, 2)

``pairs.guarded_pair(name, kind, w, l, ...)`` draws a whole differential pair in two rings, as ``nmos_pair_guarded`` has them, with the marker on the first unit of each side.

Geometry
~~~~~~~~

The tap, licon and li of a ring are those of the kit's own guard rings, and mcon and metal 1 are added along the whole loop. Every edge lies on the 5 nm grid, and the tap's inside edge is rounded outward onto it.

.. list-table::
   :header-rows: 1

   * - layer
     - drawn
   * - tap
     - 0.29 um wide
   * - licon
     - 0.17 um squares at 0.17 um spacing, 0.06 um inside the tap edges
   * - li
     - 0.17 um loop over the licon row
   * - mcon
     - 0.17 um squares at 0.19 um spacing
   * - metal 1
     - 0.23 um loop, 0.03 um over the mcon on both sides
   * - psdm or nsdm
     - 0.125 um beyond the tap on both sides
   * - n-well
     - 0.33 um beyond the tap (diff/tap.19)

Contacts run along each side at their least spacing and keep 0.2 um from the inside corners, so that the end contacts of two sides that meet at a corner are more than a contact spacing apart in both directions. With no margin the mcons at the corners broke mcon.2 (0.19 um) in both decks, and a margin of 0.12 um was clean (see Runs). A ring whose sides are too short for one contact each raises ``RingError``, as do an empty ``inner``, a negative gap and, for an open n-well ring, a gap under 0.33 um, which would put its well over ``inner``.

Gaps
~~~~

The default gaps come from the rules below, read in the kit's ``sky130A.tech`` (Magic) and ``sky130A_mr.drc`` (KLayout). The 5 V spacings exist in Magic's rules only.

.. list-table::
   :header-rows: 1

   * - ring
     - what may sit at the edge of inner
     - rule
   * - p-tap
     - 5 V p-diffusion in a well, or an n-tap
     - 0.76 um to the p-tap (diff/tap.20)
   * - p-tap
     - 5 V n-diffusion
     - 0.37 um to the p-tap (diff/tap.15b)
   * - filled n-tap
     - 5 V p-diffusion
     - 0.27 um to the tap (diff/tap.3, and difftap.3 in KLayout)
   * - filled n-tap
     - a poly contact
     - 0.19 um to the tap (licon.14)
   * - open n-well
     - a p-tap ring
     - 0.76 um to the n-tap (diff/tap.20), 0.13 um from the well to the p-tap (diff/tap.11)
   * - open n-well
     - 5 V n-diffusion
     - 0.34 um to the well (diff/tap.9), met with the well's inside edge 0.43 um from inner

Magic's latch-up rules ask every n-diffusion to lie within 15 um of a p-tap and every p-diffusion within 15 um of an n-tap (LU.2, LU.3), so a group more than about 30 um across needs taps inside its rings as well.

A p-tap ring that holds only n-channel devices needs no more than 0.37 um from their diffusion, which is 0.185 um inside the bounding box of a kit ``nfet_g5v0d10v5`` cell. A caller that places such a ring directly round the device cell can pass ``gap=0.185``. The kit's ``pfet_g5v0d10v5`` drawn with ``guard 0`` has n-well only 0.18 um beyond its diffusion, short of the 0.33 um that diff/tap.17 asks, so it needs the filled n-tap ring (or some other well) around it.

Ring check
----------

``python3 -m awatile.ring_check [--netlist NETLIST] FILE.gds [FILE.gds ...]`` reads each file with ``klayout.db``. The layout must have exactly one top cell, and every layer is taken flat from it.

Marker
~~~~~~

A device that needs guard rings carries a text label on layer 246/0 (``marker`` in ``awatile.layout.LAYERS``) whose text is ``rings N``, where N is a whole number of at least 1, and whose point lies on the diffusion (65/20) of the device. ``rings.mark`` draws it. The marked device is the merged diffusion polygon under the point, and it must be crossed by poly (66/20), meaning that the diffusion without the poly falls into two or more pieces. A marker on bare substrate or on diffusion that no poly crosses marks no device, and the check fails.

What counts as a ring
~~~~~~~~~~~~~~~~~~~~~

The tap layer (65/44) is merged, and every merged polygon with a hole that contains the whole device polygon is one ring. A gap of any width breaks a ring, and a tap that runs round three sides or stops one piece short of closing has no hole, so it is no ring. Pieces that touch only at a corner are kept apart, so a ring closed through a corner point is no ring either. Two rings joined by a bridge of tap merge into one polygon and count as one. P-taps and n-taps count alike, so the kit generator's own ring counts too.

Output
~~~~~~

One line is printed for each marked device, then the figure.

.. code-block:: text

   build/gds/rings_scratch.gds rings_scratch at (-0.650, 0.000) um: rings found 2, required 2, ok
   build/gds/rings_scratch.gds rings_scratch at (8.350, 0.000) um: rings found 2, required 2, ok
   least_margin = 0

``least_margin`` is the smallest of rings found less rings required over all marked devices of all files. A device with fewer rings than it needs is printed as ``short``. The figure line is left out whenever some input could not be judged, and each such problem is named on standard error.

.. list-table::
   :header-rows: 1

   * - exit code
     - meaning
   * - 0
     - every marked device has at least its rings
   * - 1
     - a marked device has fewer rings than it needs (``least_margin`` is negative)
   * - 2
     - something could not be judged: a missing file, a file that is not GDS or that ``klayout.db`` cannot read, a layout without exactly one top cell, a file with no marker, a marker whose text is not ``rings N``, a marker on no device, a top cell that is not a subcircuit of the netlist, a netlist that is missing or holds no ``.subckt``, or a wrong command line
   * - 3
     - the check itself failed with an exception

Sign-off bench
~~~~~~~~~~~~~~

``signoff`` takes figures from a command bench only when the command reads ``$SIGNOFF_NETLIST`` (signoff 1.6c reports "never read $SIGNOFF_NETLIST, so its figures are not this circuit's" otherwise). With ``--netlist`` the check reads that netlist and fails unless the top cell of every layout is one of its subcircuits, which ties the layout judged to the cell of the bench.

The bench ``ring_check`` and the row ``guard_rings`` (at least 0) in ``signoff/primitives.toml`` run the check this way on ``nmos_pair_guarded``.

A short ring exits with 1, which signoff reports as an error of the row ("exited with 1"), not as a figure below its minimum. The verdict is FAIL either way.

Runs
----

The standing evidence for the rings is the test cells ``nmos_pair_interdigitated``, ``pmos_pair_centroid``, ``pmos_mirror`` and ``nmos_pair_guarded``, which every run of ``signoff run signoff/primitives.toml`` checks in DRC and LVS. The defaults were first chosen on a scratch cell that was not committed, under a scratch configuration that includes ``signoff/primitives.limits.toml``. The cell holds a kit ``nfet_g5v0d10v5`` (W 2 um, L 1 um, ``guard 0``) inside a ``ptap_ring`` on VSS and an open ``ntap_ring`` on VDD, and a kit ``pfet_g5v0d10v5`` of the same size inside a filled ``ntap_ring`` on VDD and a ``ptap_ring`` on VSS, each ring at its default gap around the device cell's bounding box. The rings of one net are joined on metal 2, one hvi box covers the cell, both devices are marked ``rings 2``, and the schematic was written apart from the layout. The ring check ran as the bench above with a ``guard_rings`` row of at least 0.

``signoff run signoff/scratch_rings.toml`` on 2026-12-22 at commit 1129a9b gave ``SIGNOFF PASS``.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - drc
     - no violation in either deck
   * - lvs
     - 2 devices and 8 ports match
   * - pex
     - 13.33 fF of wiring
   * - spec ``guard_rings``
     - 0 at tt, ss_hot and ff_cold (2 rings found, 2 required, for each device)
   * - area
     - 125.03 um2

The same cell with the NMOS marked ``rings 3`` failed the row with exit code 1.

Each gap was then narrowed alone until DRC failed (``signoff run signoff/scratch_rings.toml --only drc``, same date and commit), to show which rule binds. Every ring was drawn round the bounding box of its device cell or round the ``outer`` box of the ring inside it.

.. list-table::
   :header-rows: 1

   * - ring
     - clean at
     - fails at
     - rule that fired
   * - NMOS p-tap
     - 0.185 um
     - 0.18 um
     - diff/tap.15b, 0.37 um (Magic names it "MV P-Diffusion to MV N-tap spacing")
   * - NMOS open n-well, outside the p-tap
     - 0.635 um
     - 0.63 um
     - diff/tap.20, 0.76 um
   * - PMOS filled n-tap
     - 0.09 um
     - 0.085 um
     - licon.14, 0.19 um from the gate contacts, and at 0.08 um diff/tap.3 in both decks
   * - PMOS p-tap, outside the n-tap
     - 0.43 um
     - 0.42 um
     - diff/tap.20, 0.76 um

The contact margin at the corners was checked the same way, by setting ``rings.CORNER_MARGIN`` in the scratch generator. At 0 um the run failed mcon.2 (8 places in each deck), and at 0.12 um it was clean.
