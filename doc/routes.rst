Shielded routes
===============

``awatile.routes`` draws shielded routes on an ``awatile.layout.CellBuilder``. A route carries one signal wire, or a bundle of them, on one metal. A grounded side wire of the same metal runs beside the bundle on each side, and a grounded plane on another metal covers the bundle and both side wires. Each side wire is tied to the plane by vias along its whole length, so it is held at ground and not merely connected at one end. A wire outside the shield therefore sees the grounded side wire or plane and not the signal.

A route follows a Manhattan polyline of bundle centre points: straight horizontal and vertical runs with mitred corners between them. Every default meets the kit's KLayout deck and Magic's full rules, and ``RouteError`` (a ``ValueError``) refuses any request that would not.

Cross-section
-------------

Seen along the direction of travel, a route is laid out from left to right as the left plane margin, the left side wire, the gap, the signals at their pitch, the gap, the right side wire and the right plane margin. The plane covers all of it, on the metal above or below the signals. The bundle is centred on the polyline.

.. list-table:: Shield settings (``Shield``, lengths in um)
   :header-rows: 1

   * - setting
     - meaning
     - default
   * - ``metal``
     - metal of the signals and side wires (``m1`` to ``m4``)
     - given
   * - ``plane``
     - metal of the plane, above or below, adjacent or not
     - the metal above, or ``m3`` under ``m4``
   * - ``width``
     - signal wire width
     - the metal's minimum width
   * - ``pitch``
     - centre to centre of neighbouring signals
     - minimum width plus minimum spacing
   * - ``gap``
     - space between the outer signal and a side wire
     - the metal's minimum spacing, or more where stacked tie pads need it
   * - ``side_width``
     - side wire width
     - the narrowest wire that holds the first via of a tie
   * - ``plane_margin``
     - plane beyond the outer edge of each side wire
     - 0.1
   * - ``tie_pitch``
     - largest distance between neighbouring ties on a side wire
     - 2.0

``shield(metal, plane=None, **settings)`` returns a ``Shield`` with these defaults, changed by any setting given. A ``Shield`` checks itself when it is made. It refuses a width, pitch, gap or side width under the rules below (with the wide-metal spacing for a wire wider than 3 um), a plane margin that would not enclose the last via of a tie, a tie pitch at which tie cuts or pads would come too close, the same metal for signals and plane, a metal outside ``m1`` to ``m4``, a value that is not a number, and a width, pitch or side width that is not a multiple of 0.01 um or another length that is not a multiple of 0.005 um. The multiples keep every edge of a bundle on the 5 nm grid.

.. list-table:: Default shields
   :header-rows: 1

   * - metal
     - plane
     - width
     - pitch
     - gap
     - side width
     - tie
   * - m1
     - m2
     - 0.14
     - 0.28
     - 0.14
     - 0.26
     - via1
   * - m1
     - m3
     - 0.14
     - 0.28
     - 0.14
     - 0.26
     - via1, via2 (m2 pad 0.37)
   * - m1
     - m4
     - 0.14
     - 0.28
     - 0.195
     - 0.26
     - via1, via2, via3 (m2 pad 0.37, m3 pad 0.49)
   * - m2
     - m1
     - 0.14
     - 0.28
     - 0.14
     - 0.26
     - via1
   * - m2
     - m3
     - 0.14
     - 0.28
     - 0.14
     - 0.28
     - via2
   * - m2
     - m4
     - 0.14
     - 0.28
     - 0.185
     - 0.28
     - via2, via3 (m3 pad 0.49)
   * - m3
     - m1
     - 0.30
     - 0.60
     - 0.30
     - 0.33
     - via2, via1 (m2 pad 0.37)
   * - m3
     - m2
     - 0.30
     - 0.60
     - 0.30
     - 0.33
     - via2
   * - m3
     - m4
     - 0.30
     - 0.60
     - 0.30
     - 0.32
     - via3
   * - m4
     - m1
     - 0.30
     - 0.60
     - 0.30
     - 0.33
     - via3, via2, via1 (m3 pad 0.49, m2 pad 0.37)
   * - m4
     - m2
     - 0.30
     - 0.60
     - 0.30
     - 0.33
     - via3, via2 (m3 pad 0.49)
   * - m4
     - m3
     - 0.30
     - 0.60
     - 0.30
     - 0.33
     - via3

A pad is drawn on every metal between a side wire and a plane that is not adjacent. Its side meets the enclosure of both vias through it and the metal's minimum area, which makes a metal 3 pad 0.49 um wide. Where such pads would not clear the pads of the other side wire across a single signal, the default gap is widened to make room.

Drawing a route
---------------

.. list-table::
   :header-rows: 1

   * - function
     - draws
   * - ``route(builder, points, signals, ground, shield, margins=None, avoid=(), lengths=None)``
     - a route along a polyline of two or more points, signals listed from left to right as seen from the first point
   * - ``horizontal(builder, x1, x2, y, signals, ground, shield, ...)``
     - a straight run at ``y``, drawn from the smaller x to the larger, signals listed from bottom to top
   * - ``vertical(builder, x, y1, y2, signals, ground, shield, ...)``
     - a straight run at ``x``, drawn from the smaller y to the larger, signals listed from left to right

Points are in um on the 5 nm grid. ``ground`` is the net of the side wires and the plane. The helpers draw no pin or label, because a label on a plane that is not connected to the cell's ground would hide the open in extraction. The caller labels the ports and connects the plane to its ground.

``shielded_route(name, points, signals, ground, metal, ...)`` draws one route alone in a new cell, with a pin at both ends of every signal and of the left side wire, and returns the ``CellBuilder``. The side wires are tied to the plane, so these pins are the ground of the cell.

``margins=(left, right)`` replaces the plane margin on each side of the direction of travel, which for ``horizontal`` is above and below and for ``vertical`` is left and right. Each margin must still enclose the ties.

``avoid`` lists boxes as ``(layer, (x1, y1, x2, y2))``, for wires that cross a side wire on a metal between it and the plane. A tie whose cut or pad on that layer would come closer than the layer's spacing to such a box is left out.

``lengths`` maps a signal to the distance along its own centre line, from the first point, at which it ends. The shield runs on to the end of the route. A wire that is longer than the route, a length that is not positive or off the grid, and a net that is not a signal of the route are refused.

The returned ``Route`` holds what was drawn, in um.

.. list-table::
   :header-rows: 1

   * - field
     - content
   * - ``tracks``
     - the centre line of every signal, as a list of points from the first end
   * - ``sides``
     - the centre lines of the left and right side wires
   * - ``ties``
     - the centre of every tie
   * - ``shapes``
     - every box as ``(layer, box, net)``, selected by ``boxes(layer, net=None)``

Corners and ties
----------------

Every wire of a bundle follows the polyline at a constant offset with mitred corners, so neighbouring signals keep their pitch around a corner and the plane covers the outer corner completely. The segment after a turn must be long enough for the inner wires to turn again, and two legs of one route must not come closer than the spacing of their metal (a tight U-turn). Both are refused.

Ties are spread evenly along every straight piece of each side wire, at most ``tie_pitch`` apart. The first and last tie of a piece keep ``tie_inset`` (0.16 to 0.19 um) from its ends and corners, so that each metal keeps its larger enclosure towards the end of the wire. A tie is dropped where its cuts or pads would come too close to a tie already placed, which happens at every corner, or to a box of ``avoid``. A side wire that is left with no tie is refused.

Bad requests
------------

``route`` raises ``RouteError`` and draws nothing for:

- fewer than two points, a point off the grid, a segment of zero length, a diagonal segment, or a turn back on the path,
- a segment too short for the bundle to turn, or legs that come too close,
- no signal, a signal listed twice, or a signal named like the ground,
- a margin under the least that encloses the ties, an unknown layer in ``avoid``, a bad entry in ``lengths``,
- a signal or side wire under the minimum area of its metal, or no room for a tie on a side wire.

Rules
-----

The rules are taken from the kit's KLayout deck (``sky130A_mr.drc``) by rule name. Magic's ``drc(full)`` style in ``sky130A.tech`` states the same values on contact areas (the cut grown by its enclosure on the lower metal). A test compares the table with both files.

.. list-table:: Metals (um, um2)
   :header-rows: 1

   * - metal
     - width
     - spacing
     - spacing to a wire over 3 um wide
     - area
   * - m1
     - 0.14 (m1.1)
     - 0.14 (m1.2)
     - 0.28 (m1.3ab)
     - 0.083 (m1.6)
   * - m2
     - 0.14 (m2.1)
     - 0.14 (m2.2)
     - 0.28 (m2.3ab)
     - 0.0676 (m2.6)
   * - m3
     - 0.30 (m3.1)
     - 0.30 (m3.2)
     - 0.40 (m3.3cd)
     - 0.24 (m3.6)
   * - m4
     - 0.30 (m4.1)
     - 0.30 (m4.2)
     - 0.40 (m4.5ab)
     - 0.24 (m4.4a)

.. list-table:: Vias (um, enclosures on every side and on two adjacent sides)
   :header-rows: 1

   * - via
     - size
     - spacing
     - lower metal
     - upper metal
   * - via1
     - 0.15 (via.1a)
     - 0.17 (via.2)
     - m1 0.055, 0.085 (via.4a, via.5a)
     - m2 0.055, 0.085 (m2.4, m2.5)
   * - via2
     - 0.20 (via2.1a)
     - 0.20 (via2.2)
     - m2 0.04, 0.085 (via2.4, via2.5)
     - m3 0.065 (m3.4)
   * - via3
     - 0.20 (via3.1)
     - 0.20 (via3.2)
     - m3 0.06, 0.09 (via3.4, via3.5)
     - m4 0.065 (m4.3)

Every default shield of the table above was drawn as a route with a left and a right turn, with one and with three signals, one of them ended early, and found clean by ``signoff run --only drc`` (KLayout deck and Magic) on a cell built for the purpose and not kept (2026-12-22, commit 033517d).

Test cell
---------

``shielded_route`` in ``signoff/primitives.toml`` joins two kit ``sky130_fd_pr__nfet_g5v0d10v5`` devices (W = 2 um, L = 0.5 um), each in the kit generator's own guard ring. The drain of the driver reaches the gate of the load through a route of 41.5 um on metal 2 under a metal 3 plane, 26 um to the east, a corner, and 15.5 um to the north, with the default shield. The driver's ring carries metal on its left and bottom sides, and the load is turned half a turn, so that the drain and the gate are reached over the bare sides of the rings. Both rings and both sources are tied to the plane by metal and vias. An aggressor wire on metal 2 runs for 20 um beside the horizontal run, one spacing outside the side wire and outside the plane. The whole cell is covered by one thick-oxide (hvi) box. The schematic of record is ``schematic/shielded_route.spice``.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - function
   * - IN
     - metal 1
     - gate of the driver
   * - MID
     - metal 2
     - the shielded net, drain of the driver and gate of the load
   * - OUT
     - metal 1
     - drain of the load
   * - AGG
     - metal 2
     - aggressor wire outside the shield, connected to nothing else
   * - VSS
     - metal 1
     - sources, guard rings, side wires and plane

``signoff run signoff/primitives.toml`` (2026-12-22, commit 033517d) found the cell clean in DRC (KLayout deck and Magic), matched both devices and all five ports in LVS, and extracted 17.24 fF of wiring. The extracted netlist (``signoff extract signoff/primitives.toml shielded_route``, same date and commit) gives:

.. list-table::
   :header-rows: 1

   * - capacitance
     - extracted
     - hand estimate
   * - MID to VSS
     - 12.35 fF
     - 8.8 fF from parallel plates alone
   * - MID to AGG
     - none
     - none
   * - AGG to VSS
     - 3.41 fF
     -

The hand estimate takes the metal 2 wire as 0.14 um wide and 0.36 um thick, 0.42 um below the plane and 0.14 um from each side wire (the heights of Magic's extraction style), in the oxide whose permittivity Magic's metal 2 to metal 3 area capacitance implies (86.19 aF/um2 over 0.42 um, a relative permittivity of 4.1). That gives 12 aF/um to the plane and 93 aF/um to each side wire, 198 aF/um or 8.2 fF over 41.5 um, and about 0.6 fF for the metal 1 and metal 2 stubs at both ends. Extraction adds the fringe fields, which brings the route to about 280 aF/um. No capacitor joins MID and AGG, because Magic couples a wire sideways only to the nearest facing edge, and that edge is the grounded side wire.

Capacitor array
---------------

``awatile.capacitor_array`` draws its bottom-plate wiring with these helpers. Every column gap holds a vertical route on metal 2 under a metal 3 plane, which is the column's shield strip, with one track for each net of the column. The trunks below the array are a horizontal route on metal 1 under the metal 3 plane that joins the strips. Tracks and trunks end at the last unit of their net, and the trunk route's ties keep clear of the metal 2 tracks that come down through it. The capacitor array document gives the layout.

The figures below come from ``signoff run signoff/primitives.toml`` (``cdac_test``, bench ``cdac_weights``), ``signoff sim signoff/sar_adc.toml array_weights`` (``cdac_array``) and ``signoff run signoff/sar_adc.toml --only drc,lvs,pex``, all on 2026-12-22, before the move at commit df22eee and after it at commit 033517d. DRC, LVS and extraction were clean for both arrays before and after, and two builds gave byte-identical GDS after.

.. list-table:: Largest weight error (units)
   :header-rows: 1

   * - array
     - corner
     - before
     - after
   * - cdac_test
     - tt
     - 0.00122
     - 0.00053
   * - cdac_test
     - ss_hot
     - 0.00102
     - 0.00044
   * - cdac_test
     - ff_cold
     - 0.00146
     - 0.00063
   * - cdac_array
     - tt
     - 0.0684
     - 0.0012
   * - cdac_array
     - ss_hot
     - 0.0574
     - 0.0010
   * - cdac_array
     - ff_cold
     - 0.0821
     - 0.0014

.. list-table:: Other figures (the same at every corner where no corner is named)
   :header-rows: 1

   * - figure
     - before
     - after
   * - cdac_array unit capacitance at tt (fF)
     - 10.401
     - 10.458
   * - cdac_array top plate to ground (fF)
     - 343.1
     - 316.6
   * - cdac_test unit capacitance at tt (fF)
     - 10.402
     - 10.457
   * - cdac_test top plate to ground (fF)
     - 14.65
     - 13.85
   * - cdac_array area (um2)
     - 26,976
     - 26,045
   * - cdac_test area (um2)
     - 1,222
     - 1,200
   * - cdac_test wiring (fF)
     - 112.4
     - 133.8
