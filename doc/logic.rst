3.3 V logic cells
=================

The converter's logic runs at 3.3 V, which the 1.8 V standard cells of the kit cannot take, so ``awatile.logic`` draws its own cells in ``sky130_fd_pr__nfet_g5v0d10v5`` and ``sky130_fd_pr__pfet_g5v0d10v5``. Every transistor has L = 0.5 um, the n-channel devices W = 0.42 um and the p-channel devices W = 0.84 um. A stronger driver is several cells in parallel, each written out in the schematic.

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - function
     - transistors
   * - ``inv``
     - A Y VDD VSS
     - Y = not A
     - 2
   * - ``nand2``
     - A B Y VDD VSS
     - Y = not (A and B), A on the n-channel device at VSS
     - 4
   * - ``dff``
     - D CK Q VDD VSS
     - transmission-gate D flip-flop, rising edge
     - 20
   * - ``cgff``
     - D CK EN Q VDD VSS
     - ``dff`` clocked by CK and EN
     - 22

The flip-flop buffers its clock into ckb and cki. The master latch passes D while CK is low and holds it through an inverter and a feedback transmission gate while CK is high, and the slave does the reverse, so Q takes D at the rising edge. The clock-gated flip-flop is the same flip-flop with a NAND2 of CK and EN in place of its first clock inverter, so its ckb is low only while both are high. EN must change only while CK is low, otherwise the gated clock can carry a short pulse. With EN low the flip-flop sees no edge and holds Q. The schematics of record are ``schematic/inv.spice``, ``nand2.spice``, ``dff.spice`` and ``cgff.spice``.

Cell layout
-----------

A cell is a row of columns at a pitch of 1.45 um, the width of one kit device. Each column holds an n-channel device below a routing channel and a p-channel device above it, and either may be left out. The devices are drawn by Magic with their gate contacts facing the channel and without a gate via, so their source and drain strips can run past the gate contact in metal 1.

- Nets cross the channel on horizontal metal 2 tracks, six to a cell at a pitch of 0.48 um. A source or drain strip runs in metal 1 to the track of its net, and a gate in metal 1 from a contact on its poly pad. Where the n-channel and the p-channel terminal of a slot are on one net, one bar crosses the whole channel and has a via on every track of that net.
- Where they are on two nets, the n-channel terminal must reach a lower track than the p-channel one. The transmission gates of the two latches take ckb and cki in opposite order, so ckb has two tracks, one below cki for the n-channel gates and one above it for the p-channel gates, joined by the full bars of ckb's own driver.
- Sources on a rail run in metal 1 to the VSS rail at the bottom edge or the VDD rail at the top edge. Rails are 0.48 um wide and centred on the cell edge. A p-tap under VSS and an n-tap under VDD are contacted at the same places in every column, so two rows that share a rail put their contacts on top of each other.
- One n-well covers the p-channel devices and the n-tap and reaches 0.165 um past the cell's sides, where both taps stop 0.165 um inside them. Each tap's implant spans the cell, so it encloses the tap's ends by 0.165 um, more than the kit's 0.125 um. ``tests/test_logic.py`` checks that every diffusion and tap of the four cells, of three rows that share rails, and of both registers lies at least 0.125 um inside its implant. One thick-oxide (hvi) box covers the cell.
- Each port has a metal 2 track of at least 0.9 um, lengthened into free space on its row up to 2 um, where a via from above can land.

A cell's pitch is 1.45 um wide for each column and 5.60 um high, from the centre line of the VSS rail to that of the VDD rail, and the cell's origin is the left end of the VSS rail's centre line. The pitch is what abuts. ``place_rows`` steps the cells of a row by the width of their pitch and the rows by 5.60 um, so neighbours in a row meet at their side edges and two rows share a rail. The drawn box is 0.50 um wider and 1.00 um higher than the pitch, because the hvi box reaches 0.25 um past each side and 0.50 um past the top and bottom edges. The n-well reaches past the sides and the top edge as well, and the rails, taps, tap implants and tap contacts are centred on the top and bottom edges and reach past them by up to half their width. Every other shape lies inside the pitch. Where cells abut, these shapes overlap the same layers of the neighbour, and the wells and rails that overlap are on the same supply.

.. list-table::
   :header-rows: 1

   * - cell
     - columns
     - pitch (um)
     - drawn box (um)
   * - ``inv``
     - 1
     - 1.45 x 5.60
     - 1.95 x 6.60
   * - ``nand2``
     - 2
     - 2.90 x 5.60
     - 3.40 x 6.60
   * - ``dff``
     - 10
     - 14.50 x 5.60
     - 15.00 x 6.60
   * - ``cgff``
     - 11
     - 15.95 x 5.60
     - 16.45 x 6.60

.. list-table::
   :header-rows: 1

   * - layer
     - past each side (um)
     - past the bottom edge (um)
     - past the top edge (um)
   * - hvi
     - 0.25
     - 0.50
     - 0.50
   * - n-well
     - 0.165
     - none
     - 0.475
   * - psdm (VSS tap) and nsdm (VDD tap)
     - none
     - 0.27
     - 0.27
   * - metal 1 rails
     - none
     - 0.24
     - 0.24
   * - tap
     - none
     - 0.145
     - 0.145
   * - li and the tap contacts
     - none
     - 0.085
     - 0.085

The boxes and overhangs were measured with ``klayout.db`` on ``build/gds/inv.gds``, ``nand2.gds``, ``dff.gds`` and ``cgff.gds``, as ``primitives/logic_cell.py`` writes them at commit ddc3e35, and are the same in all four cells.

A cell is described by a ``Plan``: its ports, its columns (the n-channel and p-channel device of each, as left terminal, gate and right terminal) and the nets of each track row from the bottom up. ``draw`` refuses a plan whose tracks cannot be wired: a net without a track, an n-channel terminal that would have to cross a p-channel one in the same slot, tracks of one net that no bar joins, a gate and a terminal beside it with vias on the same track row (their metal 1 pads would be 0.135 um apart), a device on the wrong rail, or a port without room for its pin.

``cell(name)`` draws one library cell with a pin on every port and returns the ``CellBuilder``, ready to write.

Rows and wiring
---------------

``place_rows`` places rows of cells and gaps of whole columns, every second row mirrored so that rows share a rail. A gap gets the rails, taps and wells of a cell. ``route`` wires the placed cells above them. Every net has one horizontal metal 4 trunk, put on the free lane nearest to its pins, and every pin a metal 3 vertical from its track to the trunk. Verticals are placed from left to right in steps of 0.05 um, each as far left as its pin and the verticals already placed allow, and every via lies inside its pin track. Two verticals whose ends come closer than 0.32 um in height keep 0.7 um between centres. A net that finds no lane, a pin that finds no room and an instance that names a port its cell does not have raise ``LogicError``. The cells inside use no metal 3 or 4, so the wiring above them is free.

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

The setup scan follows, with EN high in ``cgff``. It is made of blocks of four cycles, in which D is 0 well ahead of the first edge, rises at a lead L before the second, stays 1 at the third and falls at the same lead L before the fourth. L starts at 1.5 ns and steps down by 10 ps to 0. A capture at lead L passes if Q crosses half VDD in the new direction within 1.1 times the ``clk_q_rise_ns`` or ``clk_q_fall_ns`` of the same direction and reads the new value before the next edge. For each direction of D, the setup is the least lead before the first failure. A cell that passes at a lead of 0 is given a setup of 0, because the scan does not go below it. ``setup_rise_ns`` (rising D), ``setup_fall_ns`` (falling D) and their maximum ``setup_ns`` are printed. The captures with D held in the scan are read like those of the fixed sequence.

The hold scan follows, in blocks of four cycles in which D changes a lag H after the second edge (rising) and after the fourth (falling), so that the edge must still take the old value and the next edge the new one. H starts at 0.6 ns and steps down by 10 ps to 0. A lag passes if Q stays at its old logic level from the edge to the read before the next edge. ``hold_rise_ns`` and ``hold_fall_ns`` are the least lags before the first failure, and ``hold_ns`` the larger. A cell that passes at a lag of 0 is given a hold of 0, so a negative hold never adds to ``hold_margin_ns``. ``hold_margin_ns`` is the least delay from CK to Q over the captures of the fixed sequence less ``hold_ns``, which is what a flip-flop that takes the output of another on the same clock, as in the sequence register, has left. A leak counts only in these figures, because the next edge takes the leaked value anyway.

The timing figures are measured only when ``errors`` is 0. A wrong cell prints ``errors`` alone, so its timing rows find no figure and fail as well.

Failures of the bench
~~~~~~~~~~~~~~~~~~~~~

The bench exits with an error, and prints no figure, when a variable of sign-off is missing, when ngspice is absent, exits with an error or writes an error line to its log, when the data file is missing, short, off its time grid or holds a field that is not a number, when the ``.subckt`` is missing or its ports are not exactly those of the cell, when the output never reaches a logic level at any read, when a delay cannot be measured in a cell without errors, or when a capture at the longest lead of the setup scan or the longest lag of the hold scan fails.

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
   * - ``hold_ns``, ``hold_rise_ns``, ``hold_fall_ns``
     - ``dff``, ``cgff``
     - least lag of D after CK that Q never follows, worst of both directions, rising D, falling D
   * - ``hold_margin_ns``
     - ``dff``, ``cgff``
     - least delay from CK to Q less ``hold_ns``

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
   * - ``dff_hold_margin``, ``cgff_hold_margin``
     - ``hold_margin_ns``
     - at least 0.1 ns
     - A sequence flip-flop takes the output of the one before it, which changes one clock-to-output delay after the same edge, and 0.1 ns is left for skew along the clock trunk.

Results
~~~~~~~

The figures below are from ``signoff run signoff/primitives.toml`` on the extracted cells at commit 042ca7c (2026-12-22), which ended SIGNOFF PASS. Every run gave ``errors`` 0. The hold rows came later. ``signoff run signoff/primitives.toml`` at commit 7f6ffc9 ended SIGNOFF PASS with them and gave every figure of the table, the hold figures included.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - ``inv`` ``delay_ns``
     - 0.352
     - 0.418
     - 0.290
   * - ``nand2`` ``delay_ns``
     - 0.511
     - 0.673
     - 0.391
   * - ``dff`` ``clk_q_rise_ns``
     - 1.075
     - 1.345
     - 0.848
   * - ``dff`` ``clk_q_fall_ns``
     - 0.872
     - 1.109
     - 0.684
   * - ``dff`` ``setup_rise_ns``
     - 0
     - 0
     - 0
   * - ``dff`` ``setup_fall_ns``
     - 0.08
     - 0.10
     - 0.06
   * - ``cgff`` ``clk_q_rise_ns``
     - 1.281
     - 1.630
     - 0.994
   * - ``cgff`` ``clk_q_fall_ns``
     - 1.070
     - 1.382
     - 0.825
   * - ``cgff`` ``setup_rise_ns``
     - 0
     - 0
     - 0
   * - ``cgff`` ``setup_fall_ns``
     - 0
     - 0
     - 0
   * - ``dff`` ``hold_ns`` (rising, falling D)
     - 0.15, 0
     - 0.19, 0
     - 0.12, 0
   * - ``dff`` ``hold_margin_ns``
     - 0.722
     - 0.919
     - 0.564
   * - ``cgff`` ``hold_ns`` (rising, falling D)
     - 0.33, 0.08
     - 0.43, 0.10
     - 0.25, 0.06
   * - ``cgff`` ``hold_margin_ns``
     - 0.740
     - 0.950
     - 0.575

Extraction adds 0.4 ns (ff_cold) to 0.6 ns (ss_hot) to the clock-to-output delay of the ``dff``, because the clock nets inside a flip-flop carry more wiring than gates (``ckb`` 8.4 fF of wiring in the extracted ``dff``). The worst row is ``cgff_clk_q``, 1.63 ns at ss_hot against its 2.0 ns. An earlier ``cgff`` with a separate NAND2 and inverter ahead of a whole ``dff`` gave 1.77 ns there (``signoff sim signoff/primitives.toml cgff_function --corner ss_hot`` at commit 14c24e1). On the schematics, without wiring, the same benches gave 0.73 ns (``dff``) and 0.92 ns (that earlier ``cgff``) at ss_hot (``signoff sim ... --schematic`` at commit 56767af).

A setup of 0 means that every capture of the scan passed, down to D and CK switching together. The master's input gate is switched by ``ckb`` and ``cki``, one and two gates behind CK (the first of them the NAND2 in ``cgff``), so the master closes after CK's 50% point. A negative setup is not measured. The same delay gives the flip-flops their hold time, which the ``cgff`` has longer because its NAND2 pulls ``ckb`` down through two devices in series.

One run of a corner took 0.85 s to 1.12 s for a gate (on the schematics). With the hold scan, one corner of ``dff_function`` or ``cgff_function`` takes about 20 s of one core on the extracted cells. The ``minutes`` of every bench are at least five times its one-core time on the slowest machine seen, 3 for the flip-flop benches and 1 for the gates, and the measurements document gives the times.

Tests
~~~~~

``tests/test_logic_function.py`` runs the cells of record at tt, and wrong cells that must count errors: an inverter wired as a buffer, a NAND2 wired as a NOR2 and as an AND2, a flip-flop that captures on the falling edge of CK and a clock-gated flip-flop that ignores EN. The flip-flops run with setup and hold scans in 0.1 ns steps to keep each test to a few seconds. A flip-flop whose D passes through two inverters of L = 1 um is scanned in 10 ps steps from 0.6 ns and gives a setup of 0.35 ns for a rising D and 0.40 ns for a falling D. An output pin that is connected to nothing, a missing or extra port and a device that the kit does not have make the bench fail. The hold scan is tested on synthetic waveforms as well, with two unequal holds in both orders, the least clock-to-output delay taken from either direction and from either of two unequal captures, a margin just inside and just past its row, a pass at a lag of 0 and a failure at the longest lag. The selection of the worst figure, the scan and the level thresholds are tested on synthetic waveforms, and the readers of the data file and the log on garbled and missing cases, with rows just inside and just past the 0.01 ps tolerance of the time grid.
