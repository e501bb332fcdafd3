3.3 V logic cells
=================

Function benches
----------------

Each logic cell has a test cell in ``signoff/primitives.toml`` and one command bench, ``python3 benches/logic_function.py CELL``, which sign-off runs once for each corner on the extracted netlist. The bench instantiates the cell in the port order of its ``.subckt`` line, writes one ngspice deck into the run folder and runs it with one thread. It linearizes the output at 10 ps (simulator steps of at most 50 ps), writes it with ``wrdata`` and reads it back.

The supply is the corner's VDD, 3.3 V at every corner. The inputs are ideal PWL sources with 0.2 ns ramps, and every time below is taken at the 50% point of a ramp. The output carries 20 fF to ground and 1 GOhm to VDD/2. The resistor draws at most 1.7 nA from a driven output, and it holds an output pin that is connected to nothing at mid-rail. An output above 0.9 VDD reads 1, below 0.1 VDD it reads 0, and in between it is undecided. A wrong or undecided read counts in ``errors``. Every output is read 150 ps before the next input change or clock edge.

Gates
~~~~~

``inv`` and ``nand2`` hold every input state for 5 ns. The states follow a tour that passes every ordered pair of two different states exactly once, so the inverter sees 0, 1, 0 and the NAND2 sees 13 states, including the four changes in which both inputs switch together. ``delay_ns`` is the largest delay from the input's 50% point to the output's 50% point over the changes that move the output.

Flip-flops
~~~~~~~~~~

CK has a period of 5 ns and is high for half of it. The bench first captures a fixed sequence of 20 values of D, with both changes and repeated values. D changes 1.25 ns after each rising edge, while CK is still high, so that a cell which captures on the falling edge of CK reads the next value and counts errors. Q is read before the next rising edge. ``clk_q_ns`` is the largest delay from CK to Q (50% to 50%) over these captures, and ``clk_q_rise_ns`` and ``clk_q_fall_ns`` are its values for a rising and a falling Q.

``cgff`` then runs 10 cycles with EN low, in which D alternates between the two values. EN falls 1.5 ns before the first of these edges and rises 1.5 ns before the edge that follows them, while CK is low. From the fall of EN to the read before the first edge with EN high again, Q must stay at its logic level, and every cycle in which it leaves the level counts as one error. Three captures with EN high follow, the first of which changes Q.

The setup scan comes last, with EN high in ``cgff``. It is made of blocks of four cycles, in which D is 0 well ahead of the first edge, rises at a lead L before the second, stays 1 at the third and falls at the same lead L before the fourth. L starts at 1.5 ns and steps down by 10 ps to 0. A capture at lead L passes if Q crosses half VDD in the new direction within 1.1 times the ``clk_q_rise_ns`` or ``clk_q_fall_ns`` of the same direction and reads the new value before the next edge. For each direction of D, the setup is the least lead before the first failure. A cell that passes at a lead of 0 is given a setup of 0, because the scan does not go below it. ``setup_rise_ns`` (rising D), ``setup_fall_ns`` (falling D) and their maximum ``setup_ns`` are printed. The captures with D held in the scan are read like those of the fixed sequence.

The timing figures are measured only when ``errors`` is 0. A wrong cell prints ``errors`` alone, so its timing rows find no figure and fail as well.

Failures of the bench
~~~~~~~~~~~~~~~~~~~~~

The bench exits with an error, and prints no figure, when a variable of sign-off is missing, when ngspice is absent, exits with an error or writes an error line to its log, when the data file is missing, short, off its time grid or holds a field that is not a number, when the ``.subckt`` is missing or its ports are not exactly those of the cell, when the output never reaches a logic level at any read, when a delay cannot be measured in a cell without errors, or when a capture at the longest lead of the scan fails.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - cells
     - meaning
   * - ``errors``
     - all
     - wrong or undecided reads, and cycles in which Q left its level with EN low
   * - ``delay_ns``
     - ``inv``, ``nand2``
     - largest delay from an input to the output
   * - ``clk_q_ns``, ``clk_q_rise_ns``, ``clk_q_fall_ns``
     - ``dff``, ``cgff``
     - delay from CK to Q, worst of both directions, rising Q, falling Q
   * - ``setup_ns``, ``setup_rise_ns``, ``setup_fall_ns``
     - ``dff``, ``cgff``
     - least lead of D before CK, worst of both directions, rising D, falling D

Rows
~~~~

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - reason
   * - ``inv_truth_table``, ``nand2_truth_table``, ``dff_function``, ``cgff_function``
     - ``errors``
     - at most 0
     - the cell's function
   * - ``dff_clk_q``, ``cgff_clk_q``
     - ``clk_q_ns``
     - at most 2.0 ns
     - The decision loop allows 5 ns at ss_hot for the SAR register and the switch drivers (architecture, section Conversion timing), and 2 ns in the flip-flop leaves 3 ns for the drivers.
   * - ``dff_setup``, ``cgff_setup``
     - ``setup_ns``
     - at most 1.0 ns
     - The decision must settle at the flip-flop within the 10 ns comparison budget, and 1 ns keeps the setup to a tenth of it.

Schematic figures
~~~~~~~~~~~~~~~~~

The figures below are schematic figures, not extracted ones. They were made by ``signoff sim signoff/primitives.toml BENCH --schematic --corner CORNER`` for each bench and corner at commit 56767af (2026-12-22), with ``[[cell]]`` entries for the four cells added to the working copy. Every run gave ``errors`` 0.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - ``inv`` ``delay_ns``
     - 0.321
     - 0.380
     - 0.266
   * - ``nand2`` ``delay_ns``
     - 0.441
     - 0.577
     - 0.340
   * - ``dff`` ``clk_q_rise_ns``
     - 0.595
     - 0.727
     - 0.476
   * - ``dff`` ``clk_q_fall_ns``
     - 0.513
     - 0.643
     - 0.408
   * - ``dff`` ``setup_rise_ns``
     - 0
     - 0
     - 0
   * - ``dff`` ``setup_fall_ns``
     - 0.03
     - 0.03
     - 0.03
   * - ``cgff`` ``clk_q_rise_ns``
     - 0.747
     - 0.919
     - 0.597
   * - ``cgff`` ``clk_q_fall_ns``
     - 0.666
     - 0.836
     - 0.526
   * - ``cgff`` ``setup_rise_ns``
     - 0
     - 0
     - 0
   * - ``cgff`` ``setup_fall_ns``
     - 0
     - 0
     - 0

A setup of 0 means that every capture of the scan passed, down to D and CK switching together. The master's input gate is switched by ``ckb`` and ``cki``, one and two inverters behind CK, and in ``cgff`` the NAND2 and the inverter of the clock gate come before them, so the master closes after CK's 50% point. A negative setup is not measured.

One run of a corner took 0.85 s to 1.12 s for a gate, 8.8 s to 10.4 s for ``dff`` and 11.6 s to 13.7 s for ``cgff`` (wall time of ``signoff sim``, almost all of it in ngspice, over the runs of that day). The ``minutes`` of each bench are twice the longest of these, rounded up.

Tests
~~~~~

``tests/test_logic_function.py`` runs the cells of record at tt, and wrong cells that must count errors: an inverter wired as a buffer, a NAND2 wired as a NOR2 and as an AND2, a flip-flop that captures on the falling edge of CK and a clock-gated flip-flop that ignores EN. The flip-flops run with a scan in 0.1 ns steps to keep each test to a few seconds. A flip-flop whose D passes through two inverters of L = 1 um is scanned in 10 ps steps from 0.6 ns and gives a setup of 0.35 ns for a rising D and 0.40 ns for a falling D. An output pin that is connected to nothing, a missing or extra port and a device that the kit does not have make the bench fail. The selection of the worst figure, the scan and the level thresholds are tested on synthetic waveforms, and the readers of the data file and the log on garbled cases.
