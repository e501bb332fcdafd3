Clock-gated SAR register
========================

This study repeats the comparison of "Clock-gated 12-bit successive approximation register for low power" (sections 4 to 6) with the project's own 3.3 V logic cells in 5 V devices. Both registers use the sequence and code register arrangement of section 4.2, which the reference attributes to Anderson. A sequence register of 12 flip-flops passes one high step from bit to bit, and a code register of 12 flip-flops stores the comparator's decisions. The two variants differ only in how the code flip-flops are clocked. In ``sar_register_plain`` every code flip-flop is clocked in every cycle, and a hold multiplexer feeds back its own output except during its step, which is the redundant clocking of the conventional register (sections 2 and 5). In ``sar_register_gated`` each code flip-flop is a clock-gated flip-flop whose clock is enabled by its step only (section 5).

The schematics are written by ``schematic/sar_register.py`` into ``build/generated/`` and committed as ``schematic/sar_register_plain.spice`` and ``schematic/sar_register_gated.spice``. Sign-off compares the committed files with the built ones.

.. list-table:: Ports of both registers
   :header-rows: 1

   * - port
     - function
   * - CLK
     - internal clock, 100 MHz
   * - START
     - high for one CLK period around the falling edge that starts a conversion
   * - CMP
     - comparator decision, captured at the rising edge of CLK during the bit's step
   * - B11 to B0
     - code, B11 first
   * - VDD, VSS
     - supply

Arrangement
-----------

Four inverters in parallel drive ``ckn`` from CLK, and four more drive ``ck`` from ``ckn``. The sequence flip-flops ``xs0`` to ``xs11`` are clocked by ``ckn``, so they shift on the falling edge of CLK. ``xs0`` takes START and each next one the previous output, and step ``sK`` is high for the one CLK period in which bit B(11-K) is decided. The code flip-flops ``xb11`` to ``xb0`` are clocked by ``ck``. In the plain register the D input of ``xbN`` is ``dN`` = NAND(``loadN``, ``holdN``), with ``loadN`` = NAND(``sK``, CMP) and ``holdN`` = NAND(NOT ``sK``, BN), so the flip-flop loads CMP during its step and its own output otherwise. In the gated register ``xbN`` is a ``cgff`` with D = CMP, CK = ``ck`` and EN = ``sK``.

``sK`` changes one clock-to-output delay of a sequence flip-flop after ``ckn`` rises, and ``ck`` falls one inverter delay after ``ckn`` rises, so the EN of a ``cgff`` rises while ``ck`` is low. The margin is small. The bench decks of the gated register from ``signoff sim signoff/primitives.toml register_gated_power`` at commit 748561e were run again to write ``ck``, ``s0`` to ``s11`` and the ``ckb`` of every code flip-flop over the measured conversion. Every ``sK`` left 0.1 VDD between 0.06 ns (ff_cold) and 0.11 ns (ss_hot) after ``ck`` had fallen through 0.1 VDD, with ``ck`` at 0.22 V or less. A falling ``sK`` starts while ``ck`` is still falling, which only moves ``ckb`` up sooner. At every corner the ``ckb`` of each code flip-flop fell once in the conversion and did not go below 0.9 VDD at any other time. CMP changes at the falling edges of CLK and is captured at the next rising edge.

.. list-table:: Cells and transistors
   :header-rows: 1

   * - part
     - plain
     - gated
   * - clock buffer
     - 8 ``inv`` (16)
     - 8 ``inv`` (16)
   * - sequence register
     - 12 ``dff`` (240)
     - 12 ``dff`` (240)
   * - code register
     - 12 ``dff``, 36 ``nand2`` and 12 ``inv`` (408)
     - 12 ``cgff`` (264)
   * - total
     - 664
     - 520

A ``dff`` has 20 transistors, a ``nand2`` 4, an ``inv`` 2, and a ``cgff`` 22. The ``cgff`` is a ``dff`` whose first clock inverter is replaced by the NAND2 of CK and EN, so the AND gate of the reference (six transistors, section 6) costs only two transistors more than the flip-flop's own clock inverter. Every device is L = 0.5 um, with W = 0.42 um for the n-channel and W = 0.84 um for the p-channel devices. The clock gates of the gated register cost 24 transistors over plain flip-flops, against 72 in the reference, and the plain register's hold multiplexer costs 168, so the gated register is the smaller one.

Power testbench
---------------

``benches/register_power.py CELL`` is a command bench that sign-off runs once for each corner. Ideal sources with 0.2 ns ramps drive CLK at 100 MHz (rising at 5 ns, falling at 10 ns and every 10 ns after) and START high for one CLK period around the falling edges at 150 ns, 1150 ns and 2150 ns, which is 1 MS/s. The first 15 cycles clear the sequence register. CMP changes only at the falling edges within a conversion and holds its last bit in between. Every output carries 20 fF.

.. list-table:: Codes of the three conversions
   :header-rows: 1

   * - conversion
     - code
     - bits that change from the previous code
   * - 1
     - 2730 (1010 1010 1010)
     - all, from an unknown state
   * - 2
     - 3276 (1100 1100 1100)
     - 6
   * - 3
     - 1365 (0101 0101 0101)
     - 6

Every bit takes both values over the three conversions, so a stuck output is caught. The bench prints two figures:

- ``power_uw``, the mean of VDD times the current of the VDD source from the START rise of conversion 2 (1145 ns) to that of conversion 3 (2145 ns). The charge that the ideal sources deliver to CLK, START and CMP is not counted.
- ``errors``, the number of the 36 outputs that do not equal the bit of their code 5 ns before the next START rises (at the end of the run for conversion 3). A level between 0.1 and 0.9 VDD is undecided and counts as an error.

The rows ``register_plain_errors`` and ``register_gated_errors`` hold ``errors`` to at most 0. No row limits the power. The bench runs ngspice with one thread, the KLU solver and a largest time step of 1 ns. With a largest step of 50 ps the extracted plain register gave 1064.0 uW at tt, 1.7% below the 1082.6 uW of the 1 ns step (the bench deck of ``signoff sim signoff/primitives.toml register_plain_power`` at commit 748561e, run again with the step changed).

Layout
------

Both registers are drawn by ``primitives/sar_register.py`` from the library's cells and extracted by sign-off. The code register and the clock buffer that drives ``ck`` lie in the lower row and the sequence register with the buffer that drives ``ckn`` in the upper row, mirrored so that the rows share the VDD rail. Each bit is a slice of the width of its code cells (17 columns plain, 11 gated), with the sequence flip-flop of the same step above it and a gap after it. Every net is wired on a metal 4 trunk with metal 3 verticals to its pins. Over its wells and rail straps the plain register is 303.4 um by 12.2 um (3,701 um2) and the gated one 199.0 um by 12.2 um (2,427 um2).

Power
-----

.. list-table:: ``power_uw`` of the extracted registers
   :header-rows: 1

   * - corner
     - plain (uW)
     - gated (uW)
     - gated over plain
   * - tt
     - 1082.6
     - 630.6
     - 0.58
   * - ss_hot
     - 1079.5
     - 640.8
     - 0.59
   * - ff_cold
     - 1081.9
     - 620.5
     - 0.57

``errors`` is 0 at every corner. The figures are from ``signoff run signoff/primitives.toml`` at commit 042ca7c (2026-12-22), which ended SIGNOFF PASS. The run took 2 min 25 s on eight cores, and one corner of a register bench about 1.5 minutes of one core. The benches set ``minutes`` to 3 (plain) and 2 (gated).

On the schematics, without wiring and with no drain or source areas, the same benches gave 327.7 and 196.0 uW at tt (``signoff sim ... --schematic`` at commit 9ba61ce, before the ``cgff`` lost its separate inverter). Extraction triples the power because the wiring of the clock nets is larger than their gates. Inside a flip-flop, ``ckb`` has 8.8 fF of wiring against 6.3 fF of gates, and the trunks of ``ck`` and ``ckn``, which run the length of the register, carry 55 to 77 fF each.

Hand count
----------

``studies/register_power.py CELL`` (with ``--netlist`` for an extracted netlist, and ``--simulated`` or ``--bench-log`` for the ratio to the bench) counts the power of one conversion as the conversion rate times the sum over all nets of half the net's transitions times its capacitance times VDD squared. Short-circuit current, leakage, glitches and the Miller effect of the overlap capacitances are outside the count. The nets driven by the bench's ideal sources are left out, as in the bench.

The transitions come from a zero-delay model of the logic cells over the flattened schematic, driven with the bench's own CLK, START and CMP and checked against the codes of the bench. The clock nets switch twice in every one of the 100 cycles of a conversion, as do the internal clocks ``ckb`` and ``cki`` of every flip-flop that the clock reaches. The node between the n-channel devices of a NAND is counted as a full swing, although it charges only to VDD less a threshold.

The capacitance of a net is the sum of the following parts:

- wiring, the capacitors of the extracted netlist on the net, a capacitor between two nets counted on both (zero on the schematic),
- gate, epsrox x e0 / toxe x W x (L - 2 dlc) plus W x (cgso + cgdo + cgsl + cgdl + 2 cf) for every gate on the net, with the bias-dependent overlap terms cgsl and cgdl at their full value and the charge-thickness reduction of capMod 2 left out, so this is an upper bound,
- junction, cjs x AD + cjsws x (PD - W) + cjswgs x W for every drain on the net and the same for every source, each part multiplied by its charge over a reverse bias from 0 to VDD divided by its zero-bias capacitance times VDD (0.73 for the n-channel area term), with the drain taking the source's parameters as BSIM4 does when the model gives none,
- the bench's 20 fF on each output.

The parameters are read from the bin of ``nhv_model`` and ``phv_model`` in ``$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice`` that holds the device, with the kit's expressions evaluated from ``models_global.spice`` and ``parameters_fet_tt.spice``. Temperature coefficients are not applied. A gate of the n-channel device is 0.729 fF and one of the p-channel device 1.375 fF.

.. list-table:: Hand count at tt against the testbench, extracted netlists of commit 042ca7c
   :header-rows: 1

   * - register
     - hand count (uW)
     - simulated (uW)
     - ratio
     - clock nets in the count
   * - plain
     - 935.3
     - 1082.6
     - 0.864
     - 99%
   * - gated
     - 561.7
     - 630.6
     - 0.891
     - 98%

The count lies 11% to 14% below the simulation, which the short-circuit current of the slow clock edges and the coupling capacitors to switching neighbours (counted as if the neighbour were still) can explain. The largest nets are ``ck`` and ``ckn`` (82 to 105 fF, 89 to 114 uW each), then ``ckb`` (15.6 fF, 17 uW) and ``cki`` of every flip-flop that is clocked in every cycle. ``tests/test_register_power.py`` extracts the gated register, runs its bench at tt and holds the count to 0.7 to 1.3 times the simulated power, a band that the left-out terms do not leave but that a factor of 2 from a lost net or a wrong clock count does. The test is marked slow (66 s at commit 4e43f69). The plain register was compared once, by the command above with ``--bench-log`` on the sign-off run's log, and is not part of the tests.

Comparison with the reference
-----------------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - reference, Table 3
     - this study, tt, extracted
   * - process
     - 180 nm CMOS
     - SKY130, 5 V devices at L = 0.5 um
   * - supply
     - 1.8 V
     - 3.3 V
   * - clock and rate
     - 500 Hz (section 6)
     - 100 MHz, 1 MS/s
   * - power without clock gating
     - 54 uW
     - 1082.6 uW
   * - power with clock gating
     - 736.1 nW
     - 630.6 uW
   * - reduction
     - 73 times
     - 1.72 times (42%)
   * - transistors added by the clock gate
     - 72
     - 24 over plain flip-flops, and 144 fewer than the plain register with its hold multiplexer

Clock gating removes the clock of the 12 code flip-flops in all but one cycle of each conversion, which saves 452 uW at tt. The hand count shows why the saving stops there. The clock buffer and the 12 sequence flip-flops are clocked in every cycle in both registers, and the clock nets, nearly all of them theirs, take 549 of the 562 uW of the gated register's count, so no gating of the code register alone can approach the reduction of the reference.

The reference's figures cannot be checked against these. Its process, supply and clock differ, and it does not give the stimulus, the data, the load or whether its clock buffer and sequence register are inside the measured power (section 6 says only that external loads are excluded). A reduction of 73 times is more than removing the clock of 12 of 24 flip-flops can give, so its gated register presumably gates or leaves out more than its code register. This study does not show how the saving changes with the number of idle cycles between conversions, which is fixed at 88 here.

Consequence for the converter
-----------------------------

In the converter the register is clocked by the ready signal of the comparator, about 13 times a conversion instead of 100. At the 6.3 pJ a cycle of the extracted gated register (630.6 uW at 100 MHz), its clocking alone takes about 82 uW at 1 MS/s, against 55 uW for the SAR logic, the clock loop and the clock generator together in the power budget (architecture, section Power at 1 MS/s). The sequence register and the two long clock trunks are where the energy goes, so ``sar_logic`` must gate the sequence register as well (a sequence flip-flop needs its clock only while its own step or the one before it is high) or shorten the clock trunks. This is finding AW-9 of the review table, and the row ``awatile:cell:sar_logic`` stays open until ``convert.power_uw`` shows it.
