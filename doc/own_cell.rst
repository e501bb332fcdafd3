Signing off a cell
==================

A cell built with ``awatile`` is signed off with ``signoff``, the command that signs off the project's own cells. The cell is kept in a folder of its own, which sign-off takes as the project's root. It holds the cell's generator, its schematic, its configuration and its benches, every path in the configuration is relative to it, and every command below is run from it.

The example is ``my_pair``, an NMOS pair with two units of ``sky130_fd_pr__nfet_g5v0d10v5`` a side (W = 1 um, L = 0.5 um, two fingers each), one dummy unit at each end and a p-tap ring as its body tie. It is built with one call, ``pairs.differential_pair("my_pair", "nfet", w=1.0, l=0.5, units=2)`` (see the getting started document), which draws it as the project's ``nmos_pair_interdigitated`` is drawn. The generator can run in any folder, because the device cells that Magic draws are kept in the user's cache (document Library, section Device cells).

.. list-table::
   :header-rows: 1

   * - file
     - content
   * - ``my_pair.py``
     - the generator, which writes the GDS to the path it is given
   * - ``schematic/my_pair.spice``
     - the schematic, written by hand
   * - ``signoff/my_pair.toml``
     - the configuration
   * - ``benches/balance.sp``
     - the bench

Schematic
---------

The schematic is a SPICE subcircuit with the cell's name and its ports in the order that the configuration gives. Kit devices are listed finger by finger, or as one device with ``m``, which is the only parameter that multiplies. A subcircuit of one's own takes no ``m``. Dummies are left out, because LVS drops a device whose terminals are all on one net.

.. code-block:: spice
   :name: schematic/my_pair.spice

   * my_pair: nmos pair, 4 fingers of 1/0.5 um a side, each finger its own instance
   .subckt my_pair DA DB GA GB S VSS
   XA1 DA GA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
   XA2 DA GA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
   XA3 DA GA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
   XA4 DA GA S VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
   XB1 DB GB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
   XB2 DB GB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
   XB3 DB GB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
   XB4 DB GB S VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
   .ends

Configuration
-------------

A configuration that checks only the layout names the kind, the kit, the corners, the cell's views and its ports:

.. code-block:: toml
   :name: signoff/my_pair.toml

   kind = "analog"
   kit = "sky130"

   [[corner]]
   name = "tt"
   process = "tt"
   vdd = 3.3
   temp = 27

   [[corner]]
   name = "ss_hot"
   process = "ss"
   vdd = 3.3
   temp = 85
   res = "high"
   cap = "high"

   [[corner]]
   name = "ff_cold"
   process = "ff"
   vdd = 3.3
   temp = -40
   res = "low"
   cap = "low"

   [library]
   layout = "build/gds/{cell}.gds"
   schematic = "schematic/{cell}.spice"

   [[cell]]
   name = "my_pair"
   ports = "DA DB GA GB S VSS"

.. list-table::
   :header-rows: 1

   * - key
     - meaning
   * - ``kind``
     - ``analog`` is a cell on its own, with its wells tied inside, judged against a specification table
   * - ``kit``
     - ``sky130`` is sign-off's name for the transistor-level SKY130 kit. The library draws with ``sky130A`` under ``PDK_ROOT``.
   * - ``[[corner]]``
     - the typical corner and two extremes, which the analog kind requires. These are the corners of the project's own cells.
   * - ``library.layout``, ``library.schematic``
     - the views of every cell, with ``{cell}`` replaced by the cell's name
   * - ``[[cell]]``
     - one cell, with its ports in the schematic's order. Each port must be labelled on metal in the top cell, which ``pairs.pins`` does.

The name of the run is the file's name, here ``my_pair``. ``signoff validate signoff/my_pair.toml`` reads the configuration and runs nothing, and ``signoff help settings`` lists every key.

Checking while drawing
----------------------

While the layout changes, the three checks that judge it are run alone:

.. code-block:: sh

   python my_pair.py build/gds/my_pair.gds
   signoff run signoff/my_pair.toml --only drc,lvs,pex

``drc``, ``lvs`` and ``pex`` are the checks of the group ``drawn`` that apply to a cell without a LEF abstract (``signoff help drawn``). They take seconds for a cell of this size. When they pass, the last line is ``SIGNOFF PARTIAL`` and the exit code is 0, which says that the other checks were left out. A failing check lists its items, and ``build/signoff/my_pair/`` holds the script, command line and log of every tool. ``-v`` lists the passed items too.

Benches and specification rows
------------------------------

A whole run of an analog cell needs at least one row of the specification that a bench measures. Without one, the check ``spec`` fails. A row names a figure that a bench prints, with a ``min``, a ``max`` or both, and it must hold at every corner on the extracted netlist. The following rows, appended to the configuration, add a bench that biases both sides alike and a row that holds the ratio of their drain currents to within 1% of one:

.. code-block:: toml
   :name: signoff/my_pair.toml, bench and spec

   [[bench]]
   name = "balance"
   deck = "benches/balance.sp"
   minutes = 1

   [[spec]]
   name = "balance"
   figure = "balance.ratio"
   min = 0.99
   max = 1.01
   cell = "my_pair"
   about = "drain current of side A over that of side B, both sides biased alike"

The bench is a plain ngspice deck with a title line. It instantiates the cell by name, and sign-off supplies the extracted cell, the models, the corner's temperature and ``{vdd}``. Every ``name = number`` line that the deck prints is a figure ``BENCH.NAME``, and a row whose figure is never printed fails.

.. code-block:: spice
   :name: benches/balance.sp

   my_pair, drain currents of both sides biased alike
   xdut da db g g 0 0 my_pair
   vg g 0 1.5
   vda da 0 {vdd}
   vdb db 0 {vdd}

   .control
   set num_threads=1
   op
   let ratio = i(vda) / i(vdb)
   print ratio
   .endc
   .end

A row can also bound ``CELL.area_um2``, which needs no bench. The project's own configuration, ``signoff/primitives.toml``, gives an example of each other form:

.. list-table::
   :header-rows: 1

   * - bench
     - form
   * - ``mirror_ratio``
     - a deck, as above
   * - ``pair_offset``
     - a deck run on 30 mismatch samples, whose row bounds the standard deviation (``samples`` and ``statistic``)
   * - ``cdac_weights``
     - a command of one's own, run at every corner on the extracted netlist
   * - ``ring_check``
     - a command that no corner bears on (``no_corners``)

``signoff sim signoff/my_pair.toml balance`` prints all that a bench prints, and ``signoff help spec`` describes every key of a row.

Whole run
---------

.. code-block:: sh

   signoff run signoff/my_pair.toml

The whole run rebuilds nothing, so the GDS is written first. It runs every check of the kind, and a check that cannot run (a missing file, a crash, a time-out) fails. Outside the project, ``lock``, ``lef``, ``rebuilt``, ``goals`` and ``faults`` have nothing to judge and are reported as N/A with their reason. The verdict is the last line, and ``build/signoff/my_pair/report.json`` holds it with every figure and item.

.. list-table::
   :header-rows: 1

   * - last line
     - exit code
     - meaning
   * - ``SIGNOFF PASS``
     - 0
     - every check passed or had nothing to judge. Only this verdict signs the cell off.
   * - ``SIGNOFF OPEN``
     - 0
     - every failure is listed in ``signoff/pending`` (a row such as ``my_pair:spec:balance`` with its reason)
   * - ``SIGNOFF PARTIAL``
     - 0
     - ``--only`` left checks out
   * - ``SIGNOFF FAIL``
     - 1
     - a check failed or could not run
   * - ``SIGNOFF ERROR``
     - 2
     - the configuration cannot be read

Because ``OPEN`` and ``PARTIAL`` also exit with 0, a script must read the last line and not only the exit code.

The project's tests copy the named blocks of this document into a folder outside the repository, build ``my_pair`` there and run both commands, so the example is kept working.
