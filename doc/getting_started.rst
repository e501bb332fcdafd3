Getting started
===============

Every primitive of ``awatile`` has one call that draws a finished cell and returns it as an ``awatile.layout.CellBuilder``. The cell holds the devices, their wiring, the rings and thick-oxide cover that they need, and a pin with a text label on every port. ``write(path)`` writes it as one GDS file. Lengths are in um. Each call checks its arguments before Magic is run and raises a ``ValueError`` (``PairError``, ``LogicError`` or ``RouteError``, for example) that names the fault. The lower-level calls behind them remain public and are described in the document of each primitive.

Installation
------------

The library is installed from the repository root with pip, which also installs KLayout's Python module:

.. code-block:: console

   pip install .

Magic draws the kit devices, so every primitive except the shielded route needs Magic on ``PATH`` (the variable ``MAGIC`` can name another binary) and the sky130A PDK under the folder named by ``PDK_ROOT``, which must hold ``sky130A/libs.tech/magic/sky130A.magicrc``. Each device size is drawn once and then taken from a cache (see the library document, section Device cells). The scripts below can be run from any folder, and each writes one GDS file into it.

Differential pair
-----------------

``pairs.differential_pair`` draws two matched devices on a common source, in the pattern ``interdigitated`` (one row) or ``common_centroid`` (one or two rows), with ``units`` units on each side and a dummy unit at each row end. The script draws n-channel devices of four units a side, each unit two fingers of 2/1 um, in two rows (ABAB over BABA) inside a p-tap ring on VSS. A ``pfet`` pair has its body on VDD in a filled n-tap ring, with a p-tap ring on VSS around it.

.. code-block:: python

   from awatile import pairs

   cell = pairs.differential_pair("input_pair", "nfet", w=2.0, l=1.0, pattern="common_centroid", units=4, rows=2)
   cell.write("input_pair.gds")

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - net
   * - GA
     - metal 3
     - gate of side A
   * - GB
     - metal 3
     - gate of side B
   * - DA
     - metal 3
     - drain of side A
   * - DB
     - metal 3
     - drain of side B
   * - S
     - metal 3
     - common source
   * - VSS
     - metal 3
     - body, dummies and p-tap ring

Current mirror
--------------

``pairs.mirror`` draws a diode-connected reference and an output device that share the gate net IN, their units given by ``ratio``. The script draws a 1:4 p-channel mirror of 2/2 um fingers, ``BBABB`` with dummies, in a filled n-tap ring on VDD inside a p-tap ring on VSS.

.. code-block:: python

   from awatile import pairs

   cell = pairs.mirror("load_mirror", "pfet", w=2.0, l=2.0, ratio=(1, 4))
   cell.write("load_mirror.gds")

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - net
   * - IN
     - metal 3
     - gate and drain of the reference, gate of the output
   * - OUT
     - metal 3
     - drain of the output
   * - VDD
     - metal 3
     - sources, body, dummies and n-tap ring
   * - VSS
     - metal 1
     - p-tap ring

Guarded pair
------------

``pairs.guarded_pair`` draws a differential pair in two rings of tap and marks the first unit of each side for the ring check (see the guard rings document, section Ring check) with the number of rings it requires, two by default. The script draws n-channel devices of 3/1 um in two rows inside a p-tap ring on VSS and an n-well ring on VDD, and ``python3 -m awatile.ring_check guarded_pair.gds`` then finds both rings around each marked device.

.. code-block:: python

   from awatile import pairs

   cell = pairs.guarded_pair("guarded_pair", "nfet", w=3.0, l=1.0, units=4, rows=2)
   cell.write("guarded_pair.gds")

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - net
   * - GA
     - metal 3
     - gate of side A
   * - GB
     - metal 3
     - gate of side B
   * - DA
     - metal 3
     - drain of side A
   * - DB
     - metal 3
     - drain of side B
   * - S
     - metal 3
     - common source
   * - VSS
     - metal 3
     - body, dummies and p-tap ring
   * - VDD
     - metal 1
     - n-well ring

Logic cell
----------

``logic.cell`` draws one cell of the 3.3 V logic library by name: ``inv``, ``nand2``, ``dff`` or ``cgff``. The script draws the transmission-gate flip-flop, which takes D at the rising edge of CK.

.. code-block:: python

   from awatile import logic

   cell = logic.cell("dff")
   cell.write("dff.gds")

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - net
   * - D
     - metal 2
     - data input
   * - CK
     - metal 2
     - clock
   * - Q
     - metal 2
     - output
   * - VDD
     - metal 1
     - top rail
   * - VSS
     - metal 1
     - bottom rail

Shielded route
--------------

``routes.shielded_route`` draws a cell that holds a shielded route along a Manhattan polyline of bundle centre points, with a pin at both ends of every signal and of the ground. The script routes the signals A and B on metal 2 for 20 um to the east and 10 um to the north, between grounded side wires and under a grounded metal 3 plane. Every pin appears twice, once at each end, and the ground pins are on the left side wire.

.. code-block:: python

   from awatile import routes

   cell = routes.shielded_route("bus", [(0.0, 0.0), (20.0, 0.0), (20.0, 10.0)], ["A", "B"], "VSS", "m2")
   cell.write("bus.gds")

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - net
   * - A
     - metal 2
     - left signal, seen from the first point
   * - B
     - metal 2
     - right signal
   * - VSS
     - metal 2
     - side wires and plane

Capacitor array
---------------

``capacitor_array.array`` draws a common-centroid array of ``cap_mim_m3_1`` units with a ring of dummy units from a weight table, which gives the units of every bottom-plate net. The script draws a 4-bit binary array of 15 units of 2 x 2 um with BOT0 at the centre and writes its schematic, one kit MIM device a net, beside it. The top plates of all units are joined on TOP. The capacitor array document gives the placement rule and the tables that it refuses.

.. code-block:: python

   from awatile import capacitor_array

   table = {"BOT3": 8, "BOT2": 4, "BOT1": 2, "BOT0": 1}
   cell = capacitor_array.array("cdac4", table, "BOT0", unit=2.0)
   cell.write("cdac4.gds")
   with open("cdac4.spice", "w") as schematic:
       schematic.write(capacitor_array.netlist("cdac4", table, unit=2.0))

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - net
   * - BOT3
     - metal 2
     - bottom plates of 8 units
   * - BOT2
     - metal 2
     - bottom plates of 4 units
   * - BOT1
     - metal 2
     - bottom plates of 2 units
   * - BOT0
     - metal 2
     - bottom plate of the centre unit
   * - TOP
     - metal 4
     - top plates
   * - VSS
     - metal 3
     - dummy units and the shields of the bottom-plate tracks
