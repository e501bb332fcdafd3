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

``benches/register_power.py CELL --form FORM`` is a command bench that sign-off runs once for each corner. Ideal sources with 0.2 ns ramps drive CLK with 100 MHz pulses, each rising 5 ns after a multiple of 10 ns and falling at the next one, and START high for one CLK period around the falling edge that starts each conversion, at 150 ns and every 1 us after, which is 1 MS/s. The 14 pulses before the first conversion, with START low, clear the sequence register. CMP changes only at the falling edges within a conversion and holds its last bit in between. Every output carries 20 fF.

The bench has two forms, which differ in the clock and in the number of conversions.

.. list-table:: Forms of the power bench
   :header-rows: 1

   * - form
     - configuration
     - clock
     - codes of the conversions
   * - short
     - ``signoff/primitives.toml``, run in CI
     - 13 pulses a conversion, low in between
     - 2730 (1010 1010 1010), then 1365 (0101 0101 0101)
   * - full
     - ``signoff/register_study.toml``, run outside CI
     - free-running, 100 pulses a conversion
     - 2730, 3276 (1100 1100 1100), then 1365

The short form clocks the register as an asynchronous conversion does, once for each decision. Thirteen pulses are the fewest that complete a conversion. The falling edge of the first raises the first step, the twelve rising edges after it capture one bit each, and the falling edge of the last drops the last step, so that no code flip-flop is left enabled while the clock is stopped. The clearing pulses run into the first conversion without a break. Every bit changes into the measured conversion. The full form is the free-running clock of the reference's study and keeps the 88 idle cycles of each conversion. Its second conversion changes 6 bits and holds the others. In both forms every bit takes both values, so a stuck output is caught. The full form takes about five times as long as the short one (run times in the measurements document) and runs with

.. code-block:: sh

   signoff sim signoff/register_study.toml register_plain_power register_gated_power

The bench prints two figures:

- ``power_uw``, the mean of VDD times the current of the VDD source over 1 us from the START rise of the second conversion (1145 ns to 2145 ns). The charge that the ideal sources deliver to CLK, START and CMP is not counted.
- ``errors``, the number of outputs (24 in the short form, 36 in the full one) that do not equal the bit of their code 5 ns before the next START rises, or at the end of the run for the last conversion. A level between 0.1 and 0.9 VDD is undecided and counts as an error.

The rows ``register_plain_errors`` and ``register_gated_errors`` hold ``errors`` to at most 0 in both configurations. No row limits the power. The bench runs ngspice with one thread and the KLU solver, with a largest time step of 1 ns in the full form and 5 ns in the short one. The short form spends most of its run with the clock stopped, where the coarser step saves about a sixth of the time. At commit cfcbce6 the short form was run at every corner on both extracted registers with each step, and the power moved by at most 0.43% (gated register at ss_hot, 104.06 uW with 1 ns and 104.50 uW with 5 ns) with no error in either. With a largest step of 50 ps the extracted plain register gave 1064.0 uW at tt in the full form, 1.7% below the 1082.6 uW of the 1 ns step (the bench deck of ``signoff sim signoff/primitives.toml register_plain_power`` at commit 748561e, run again with the step changed).

Layout
------

Both registers are drawn by ``primitives/sar_register.py`` from the library's cells and extracted by sign-off. The code register and the clock buffer that drives ``ck`` lie in the lower row and the sequence register with the buffer that drives ``ckn`` in the upper row, mirrored so that the rows share the VDD rail. Each bit is a slice of the width of its code cells (17 columns plain, 11 gated), with the sequence flip-flop of the same step above it and a gap after it. Every net is wired on a metal 4 trunk with metal 3 verticals to its pins. Over its wells and rail straps the plain register is 303.4 um by 12.2 um (3,701 um2) and the gated one 199.0 um by 12.2 um (2,427 um2).

Power
-----

.. list-table:: ``power_uw`` of the extracted registers
   :header-rows: 1

   * - corner
     - plain, short (uW)
     - gated, short (uW)
     - gated over plain
     - plain, full (uW)
     - gated, full (uW)
     - gated over plain
   * - tt
     - 158.6
     - 103.8
     - 0.65
     - 1082.8
     - 631.4
     - 0.58
   * - ss_hot
     - 160.1
     - 104.5
     - 0.65
     - 1078.0
     - 639.8
     - 0.59
   * - ff_cold
     - 158.0
     - 103.4
     - 0.65
     - 1082.2
     - 622.2
     - 0.57

``errors`` is 0 at every corner in both forms. The short form's figures are from ``signoff run signoff/primitives.toml`` at commit d32fb8b (2026-12-22), which ended SIGNOFF PASS, and the full form's from ``signoff sim signoff/register_study.toml register_plain_power register_gated_power`` at commit cfcbce6, repeated at commit 37010ef with the same figures. An earlier run of the full form at commit 042ca7c, with the clock written as a pulse source instead of a PWL source, gave figures within 0.3% of these.

In the short form a conversion costs 158.6 pJ in the plain register and 103.8 pJ in the gated one at tt. Clock gating saves less there than in the full form, because the switching of the data nets (the steps, the code, the outputs and, in the gated register, the masters that follow CMP while their clock is off) is a larger share of 13 pulses than of 100 cycles. In the gated register's hand count it is 21% of the short form's power and 2% of the full form's.

On the schematics, without wiring and with no drain or source areas, the same benches gave 327.7 and 196.0 uW at tt (``signoff sim ... --schematic`` at commit 9ba61ce, before the ``cgff`` lost its separate inverter). Extraction triples the power because the wiring of the clock nets is larger than their gates. Inside a flip-flop, ``ckb`` has 8.8 fF of wiring against 6.3 fF of gates, and the trunks of ``ck`` and ``ckn``, which run the length of the register, carry 55 to 77 fF each.

Hand count
----------

``studies/register_power.py CELL --form FORM`` (with ``--netlist`` for an extracted netlist, and ``--simulated`` or ``--bench-log`` for the ratio to the bench) counts the power of one conversion as the conversion rate times the sum over all nets of half the net's transitions times its capacitance times VDD squared. Short-circuit current, leakage, glitches and the Miller effect of the overlap capacitances are outside the count. The nets driven by the bench's ideal sources are left out, as in the bench.

The transitions come from a zero-delay model of the logic cells over the flattened schematic, driven with the CLK, START and CMP of the bench's form and checked against its codes. The clock nets switch twice in every pulse of the measured conversion (13 in the short form, 100 in the full one), as do the internal clocks ``ckb`` and ``cki`` of every flip-flop that the clock reaches. The node between the n-channel devices of a NAND is counted as a full swing, although it charges only to VDD less a threshold.

The capacitance of a net is the sum of the following parts:

- wiring, the capacitors of the extracted netlist on the net, a capacitor between two nets counted on both (zero on the schematic),
- gate, epsrox x e0 / toxe x W x (L - 2 dlc) plus W x (cgso + cgdo + cgsl + cgdl + 2 cf) for every gate on the net, with the bias-dependent overlap terms cgsl and cgdl at their full value and the charge-thickness reduction of capMod 2 left out, so this is an upper bound,
- junction, cjs x AD + cjsws x (PD - W) + cjswgs x W for every drain on the net and the same for every source, each part multiplied by its charge over a reverse bias from 0 to VDD divided by its zero-bias capacitance times VDD (0.73 for the n-channel area term), with the drain taking the source's parameters as BSIM4 does when the model gives none,
- the bench's 20 fF on each output.

The parameters are read from the bin of ``nhv_model`` and ``phv_model`` in ``$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice`` that holds the device, with the kit's expressions evaluated from ``models_global.spice`` and ``parameters_fet_tt.spice``. Temperature coefficients are not applied. A gate of the n-channel device is 0.729 fF and one of the p-channel device 1.375 fF.

.. list-table:: Hand count at tt against the testbench
   :header-rows: 1

   * - register and form
     - hand count (uW)
     - simulated (uW)
     - ratio
     - clock nets in the count
   * - plain, short
     - 132.7
     - 158.6
     - 0.837
     - 91%
   * - gated, short
     - 94.5
     - 103.8
     - 0.910
     - 79%
   * - plain, full
     - 935.3
     - 1082.8
     - 0.864
     - 99%
   * - gated, full
     - 561.7
     - 631.4
     - 0.890
     - 98%

The short form is counted on the extracted netlists and bench logs of ``signoff run signoff/primitives.toml`` at commit d32fb8b, and the full form on those of the study run at commit 37010ef, each with ``--bench-log``. The count lies 9% to 16% below the simulation, which the short-circuit current of the slow clock edges and the coupling capacitors to switching neighbours (counted as if the neighbour were still) can explain. The largest nets are ``ck`` and ``ckn`` (82 to 105 fF), then ``ckb`` (15.6 fF) and ``cki`` of every flip-flop that is clocked in every pulse. ``tests/test_register_power.py`` extracts the gated register, runs the short form of its bench at tt and holds the count to 0.7 to 1.3 times the simulated power, a band that the left-out terms do not leave but that a factor of 2 from a lost net or a wrong clock count does. The test is marked slow (about 30 s of one core). The plain register and the full form are compared by the command above and are not part of the tests.

Comparison with the reference
-----------------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - reference, Table 3
     - this study, tt, extracted, full form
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
     - 1082.8 uW
   * - power with clock gating
     - 736.1 nW
     - 631.4 uW
   * - reduction
     - 73 times
     - 1.71 times (42%)
   * - transistors added by the clock gate
     - 72
     - 24 over plain flip-flops, and 144 fewer than the plain register with its hold multiplexer

Clock gating removes the clock of the 12 code flip-flops in all but one cycle of each conversion, which saves 451 uW at tt in the full form. The hand count shows why the saving stops there. The clock buffer and the 12 sequence flip-flops are clocked in every cycle in both registers, and the clock nets, nearly all of them theirs, take 549 of the 562 uW of the gated register's count, so no gating of the code register alone can approach the reduction of the reference.

The reference's figures cannot be checked against these. Its process, supply and clock differ, and it does not give the stimulus, the data, the load or whether its clock buffer and sequence register are inside the measured power (section 6 says only that external loads are excluded). A reduction of 73 times is more than removing the clock of 12 of 24 flip-flops can give, so its gated register presumably gates or leaves out more than its code register. The study has two points of the saving against the idle cycles between conversions, 42% with 88 of them (full form) and 35% with none (short form).

Consequence for the converter
-----------------------------

In the converter the register is clocked by the ready signal of the comparator, about 13 times a conversion, which is what the short form of the bench does. The extracted gated register then takes 103.8 uW at tt and 104.5 uW at ss_hot at 1 MS/s, against 55 uW for the SAR logic, the clock loop and the clock generator together in the power budget (architecture, section Power at 1 MS/s). This is more than the 82 uW that 13 cycles of the full form's average 6.3 pJ gave, because the pulses of a conversion also carry its data switching. The two clock trunks and the clocks inside the 12 sequence flip-flops take 75% of the short form's count for the gated register, so ``sar_logic`` must gate the sequence register as well (a sequence flip-flop needs its clock only while its own step or the one before it is high) or shorten the clock trunks. This is finding AW-9 of the review table, and the row ``awatile:cell:sar_logic`` stays open until ``convert.power_uw`` shows it.
