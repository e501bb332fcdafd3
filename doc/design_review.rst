Design review table
===================

This table holds every finding against the converter's design: the findings of the review of the plan (identifiers OP, LM and BU, from the design review of the converter plan), the cases of the second review of the plan (SR), the findings of the review of the revised plan (RV), the findings of the revision after the library (CR), and the faults that the project found while building (AW). Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A cover that names a block, bench or fault that is not built yet is planned, and the block's row in ``signoff/pending`` stays open until it exists.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - OP-1
     - With one LSB of raw resolution, weight errors of 0.05 LSB rms after calibration give missing or double codes in about a quarter of the Monte Carlo samples.
     - breaks ``dnl_max`` and ``dnl_min``
     - A twelfth decision with a half-step unit on one side, so the raw resolution is half an LSB. The 10-bit code is scaled to the calibrated full scale, and ``cal_error`` holds the calibration.
     - The weights proof at a quarter LSB (``tests/test_weights.py`` and every ``make``). Planned: a behavioural DNL test with a known weight gap, with the calibration model, and the ``static`` bench.
   * - OP-2
     - A transient in ngspice has no device noise, so the S-curve of the noise bench has zero width, and ``.noise`` reads low or nan with a fully-on ``nfet_g5v0d10v5`` switch in the path.
     - ``noise_sigma`` met by construction
     - ``trnoise`` sources across the input pair and latch 1 with densities from a ``.noise`` run without switches, a time step of at most 10 ps, and the hand estimate held by ``noise_ratio``.
     - Planned: the ``noise`` bench and the test that halves the preamplifier load.
   * - OP-3
     - The first comparison fires when CLK falls, before the bottom plates reach VCM, so the sign is decided on noise.
     - breaks ``sndr``, ``dnl_*``, ``carry_errors``
     - A fixed hold and reset sequence in ``clock_gen``, with the first comparison 20 ns after CLK falls.
     - Planned: the ``settling`` bench at the first comparison, and the ``convert`` bench.
   * - OP-4
     - A signed kickback or settling error meets a lone maximum by being negative.
     - false pass or false failure
     - Rows with a lone maximum are printed as magnitudes, and ``trim.range_lsb`` is the smaller direction.
     - The array weight bench prints a magnitude, and its tests pick the worst net with an error of each sign (``tests/test_cdac_weights.py``). Planned: the same tests for every comparator and settling bench.
   * - OP-5
     - One LSB at the comparator is about 5.9 mV at ff_cold, and latch 1 adds offset after a preamplifier gain of about 2.
     - breaks ``offset_residual``, misstates ``noise_sigma`` and ``trim_range``
     - Comparator benches drive through bench capacitors equal to the array of the corner plus the bound ``top_parasitic``. Latch-1 inputs of at least 18 um2. A trim range of at least 3 LSB each way.
     - Planned: the ``offset``, ``trim`` and ``noise`` benches and the ``top_parasitic`` row.
   * - LM-1
     - With one LSB of raw resolution the clean design already fails ``dnl_min``, so the planted MSB fault cannot turn a passing row into a failing one.
     - breaks ``dnl_*`` and the MSB fault
     - The half-step decision of OP-1.
     - The weights proof names the gap of a 300-unit MSB (``tests/test_weights.py``). Planned: the ``static`` bench at 10 samples and the fault ``msb_past_redundancy``.
   * - LM-2
     - The four major carries lie inside the MSB margin, so a conversion there recovers from a wrong sign while inputs beyond 38 units are wrong by hundreds of codes.
     - breaks ``sndr`` unseen by ``carry_errors``
     - The hold and reset phase of OP-3, and a conversion at -0.98 of full scale at every corner in the CI form of the ``convert`` bench.
     - Planned: the ``convert`` bench.
   * - LM-3
     - Calibration pairs with inputs beyond about 495 LSB clip in one quantization and pull every weight.
     - breaks ``dnl_*``, ``sndr``, ``cal_error``
     - Calibration inputs within 490 LSB, and a pair with an end code in either word is discarded.
     - Planned: a calibration test with full-scale inputs that must converge within ``cal_error``.
   * - LM-4
     - A trim on the preamplifier outputs scales with I/gm of the input pair and covers less than 1 LSB at ss, -40 C and 3.0 V.
     - breaks ``trim_range`` and ``offset_residual``
     - Charge injected into the top plates from binary MOS capacitors switched between VREFN and VREFP.
     - Planned: the ``trim`` bench at the corners, the crossings study, and the offset bench with a code held from 3.3 V at 3.0 V and 3.6 V.
   * - LM-5
     - The shorted-bootstrap fault removes a probed inner net, so ngspice stops and the fault is a crash instead of a catch.
     - breaks CI
     - The stress figure has its own ``stress`` bench, and the ``dynamic`` bench probes only ports of ``sample_dac``.
     - Planned: the fault ``bootstrap_cap_shorted``, run on a clean copy and on the fault.
   * - BU-1
     - Transistor-level conversions, a 128-point FFT and repeated faults add up to about 550 core-minutes.
     - CI cannot land
     - A CI budget of 100 core-minutes with an allowance for each part, 32 transistor-level points and a fitted sampler, and early measurements.
     - The early measurement of the array's sign-off time (measurements document). Planned: the time of one extracted conversion.
   * - BU-2
     - The timing table had no phase between sampling and the first comparison.
     - as OP-3
     - Fixed with OP-3.
     - As OP-3.
   * - BU-3
     - A 0.3 ns tracking constant through every switch needs about 70 uW of gate drive.
     - breaks ``power`` at ss_hot
     - The distortion target applies to the input switches only, and the top plates use a three-switch arrangement sized for 20 ns.
     - Planned: the ``dynamic`` and ``convert`` benches.

Second review of the plan
-------------------------

The four cases below were found by reading the plan. Each holds for the plan as written. None of the blocks that they concern is built yet, so each rule is written into the description of the block's open row in ``signoff/pending`` and must be shown by the block's own bench when it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - SR-1
     - In calibration at ss_hot the direct quantization ends at about 500 ns and the reverse one runs until about 1020 ns (1.06 us in the revised plan, see RV-4), but CLK rises at 750 ns and the plan lets every CLK rise reset the sequence register, clear EOC and return the trim capacitors. The reverse word is lost or shifted by the whole trim. At tt the pair ends before 750 ns, so the one transistor-level pair that the plan runs does not show it.
     - breaks calibration, unseen by ``cal_error``
     - The sequence reset, EOC and the trim return are driven from the sampling phase of ``clock_gen``, which skips the middle CLK pulse of a calibration pair. The transistor-level pair runs at ss_hot with a trim code other than zero.
     - Planned: ``clock_gen`` and ``sar_logic`` (open rows ``awatile:cell:clock_gen`` and ``awatile:cell:sar_logic``) and the calibration pair of the ``convert`` bench.
   * - SR-2
     - The calibration loop needs the direct and the reverse word of each sample, but D has one 12-bit port valid while EOC is high, and EOC falls only when CLK rises. Either the direct word is gone or D changes while EOC is high.
     - the finished converter cannot be calibrated
     - In calibration each word gets its own EOC pulse of a stated minimum length, the direct word first, with D held during the pulse. The reverse quantization starts after it.
     - Planned: ``sar_logic`` (open row ``awatile:cell:sar_logic``), with both words read at the pins of ``sar_adc`` in the ``convert`` bench.
   * - SR-3
     - After a conversion of VINP = 0.05 V and VINN = 3.25 V, the next sample reverses the inputs. The input switches move the bottom plates by about 3.2 V within a few ns while the top-plate switches (up to 20 ns) cannot follow, so the top plates head for about +4.7 V and -1.5 V. The n+ junctions of the top-plate switches then conduct into the substrate. The ``sample_dac`` benches start from VCM, so none shows it.
     - latch-up and leakage risk that ngspice does not model
     - After CLK rises, the bottom plates are held at VCM with the top-plate switches closed (about 60 ns) before the inputs are connected. A full-scale reversal after a real conversion is simulated and the top-plate voltages are checked against the rails.
     - Planned: ``sample_dac`` (open row ``awatile:cell:sample_dac``) and its benches.
   * - SR-4
     - Releasing the preamplifier reset leaves a differential voltage of variance 2kT/C on its outputs, about 0.5 kT/C at the input with a gain of 2, against about 1.33 kT/C for the input pair. The bench injects noise only for the input pair and latch 1, so a reported 0.09 LSB can be about 0.105 LSB. The hand estimate omits the same term, so ``noise_ratio`` cannot show it.
     - ``noise_sigma`` can pass while its limit is missed
     - At each reset release a seeded random differential charge gives 2kT/C of variance on the preamplifier outputs. The fix first added the same term to the hand estimate; RV-3 below replaces that part, and ``noise_ratio`` is taken without the term on either side.
     - Planned: the ``noise`` bench (open row ``sar_adc:spec:noise_sigma``).

Review of the revised plan
--------------------------

The plan was revised after the capacitor array was built. One reviewer who had not seen the plan before read the requirements and the revised plan and showed four faults (RV-1 to RV-4). RV-5 was found while RV-1 was checked in ngspice with the kit's combined models. All five are fixed in the plan and recorded in the section "Revision after the first block" of the design review of the converter plan. None of the comparator is built yet, so every cover below is planned.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - RV-1
     - An ``nfet_g5v0d10v5`` trim unit with its gate on the top plate at 1.65 V and its source and drain driven from 0 to 3.3 V is inverted only while they are below about 0.9 V. A 2.8 fF unit with about 0.5 fF of overlap then delivers about 3.7 fC (2.3 fF x 0.9 V + 0.5 fF x 3.3 V), as a 1.13 fF capacitor would, so the range is about 1.6 LSB at tt and 1.3 LSB at ss_hot, and the step moves with Vt.
     - breaks ``trim_range`` at every corner and most of the margin of ``offset_residual``
     - The trim unit is a ``pfet_g5v0d10v5`` with source, drain and n-well tied together as the driven terminal, which loses only the depletion gap. It is sized from the charge that it delivers in a transient at each corner. The spread of the step over corners and crossings must stay below two, the ratio that 4 bits leave between steps of 0.2 and 0.4 LSB.
     - Planned: the ``trim`` bench at the corners, the crossings study (``awatile:study:crossings``), and a test of the trim step against the charge delivered in a transient.
   * - RV-2
     - The comparator benches loaded their inputs with 528 units of the kit's 9.2 fF MIM instead of the extracted 10.4 fF, so every trim figure is 13% optimistic and 3.0 LSB on the bench is 2.65 LSB in the converter. The plan also misquoted the paper's parasitic ratio as 6% where it is 24%.
     - false pass of ``trim_range``
     - Bench capacitors of 528 extracted units of the corner plus the 250 fF bound of ``top_parasitic``. The paper's ratio is corrected in the plan. A bound on the ratio of parasitic to array was proposed in place of 250 fF and not taken, because it is looser than the bound in force. The layout must meet 250 fF or record three attempts.
     - Planned: the ``offset``, ``trim`` and ``noise`` benches with that load, and a test that holds their bench capacitors at 528 times the extracted unit that the ``array_weights`` bench prints for the corner (``unit_ff``), plus 250 fF.
   * - RV-3
     - With the reset term (a third of the input pair's variance) on both sides of ``noise_ratio``, a ``trnoise`` density wrong by a factor of two in variance gives a ratio of 1.32 or 0.79, both inside 0.7 to 1.4.
     - ``noise_ratio`` misses the likeliest setup error
     - ``sigma_lsb`` includes the reset charge. ``noise_ratio`` is taken from a second transient without it, against a hand estimate without it that now includes latch 1. This replaces the part of the SR-4 fix that added the term to the hand estimate.
     - Planned: the ``noise`` bench with its second transient without the reset charge, and its load-halving test.
   * - RV-4
     - At tt a calibration pair ends near 0.70 us, before the skipped CLK pulse at 0.75 us. A fault that lets that pulse reach the hold sequence corrupts every reverse word at ss_hot, where the pair ends near 1.06 us, while the CI pair at tt passes.
     - breaks calibration, unseen in CI
     - The CI pair runs at ss_hot with a trim code other than zero. This is the rule of SR-1.
     - Planned: the calibration pair of the ``convert`` bench at ss_hot with a trim code other than zero, as for SR-1.
   * - RV-5
     - With the trim moved when the bottom plates move to VCM, the top plate sits at VCM minus the held residue, anywhere from about 0.2 V to 3.1 V. In ngspice (tt, a 4 um2 unit, far terminal 0 to 3.3 V) an ``nfet_g5v0d10v5`` unit delivers 8 fC with its gate at 0.3 V and 27 fC at 3.0 V, so a full trim code of 3 LSB becomes an input-dependent error of several LSB that calibration cannot remove. A ``pfet_g5v0d10v5`` unit delivers 30 fC from 0.3 to 2.3 V and 35 fC at 3.0 V, still 15% more at the top, and its charge moves by 2% from ss at 85 C to ff at -40 C, against 14% for the NMOS unit.
     - breaks ``dnl_*`` and ``sndr``
     - The trim moves 1 ns after the top plates open, while the bottom plates still follow the input and the top plate sits at VCM. The unit is the ``pfet_g5v0d10v5`` of RV-1.
     - Planned: the ``trim`` bench with the trim moved 1 ns after the top plates open and a held residue of each sign and of full scale, and the ``convert`` bench.

Revision after the library
--------------------------

The plan was revised after the transistor primitives and the logic cells were built. CR-1 to CR-3 were found by running the project and a behavioural model of the calibration kept apart from it, with fixed seeds. CR-4 to CR-7 were shown by one reviewer who had not seen the plan before and read the requirements and the plan with those three fixes. All seven are fixed in the plan and recorded in the section "Revision after the library" of the design review of the converter plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - CR-1
     - The 10-bit code was scaled so that the calibrated full scale, about 511.75 LSB, spans exactly 1024 codes. The stretch of 512/511.75 moves the half-LSB raw cells across the code edges towards both ends of the range, so some codes receive one raw cell and their neighbours three. In a behavioural model with the kit's MIM mismatch (0.22% a unit) and 0.1 LSB of comparator noise, a ramp histogram of 64 hits a code gives a DNL of up to +0.59 and -0.59 LSB over four samples with exact weights, and weights from a least-squares fit of 8000 pairs give an SNDR of 58.9 to 59.2 dB at -1 dBFS.
     - erodes ``dnl_max``, ``dnl_min`` and ``sndr`` to a margin that any further error uses up
     - The weighted sum is scaled by the nominal raw full scale over the calibrated one, so the calibrated full scale spans 1023.5 codes and the raw grid stays aligned with the code edges. The gain error is still removed. The same model and weights then give at most +0.17 and -0.14 LSB and 60.4 to 60.5 dB.
     - Planned: a test of the code formation with a weight set whose full scale differs from nominal, with the behavioural calibration, the ``static`` bench (``dnl_max`` and ``dnl_min``) and the ``dynamic`` bench (``sndr``).
   * - CR-2
     - ``.ci/run`` on a clean clone of main at commit 1188d26, with an empty ``HOME``, on a machine of the same kind as the design machine. One corner of the gated register's power bench took 3 min 3 s on one idle core, against the 1 to 1.5 minutes measured where its ``minutes`` of 2 was set. Both register benches ran out of time at every corner, the function bench of the clock-gated flip-flop did so at two corners while other runs shared the machine, and the primitives sign-off failed.
     - CI fails on a clean clone
     - A bench's ``minutes`` is at least five times its one-core time on the slowest machine seen, and never under one minute. The CI form of the register study is shortened until the primitives sign-off fits its allowance on that machine.
     - The ``minutes`` of every bench, set to at least five times its one-core time scaled to the slowest machine seen and never under one minute, with the time of each bench in the measurements document. The short form of the register study's power bench in CI (two conversions, 2730 then 1365, each with the 13 clock pulses of an asynchronous conversion), with its full form kept as a ``signoff sim`` run outside CI. ``.ci/run`` on a clean clone with an empty ``HOME`` while other processes keep half of the machine's cores busy (measurements document).
   * - CR-3
     - Direct and reverse pairs with inputs uniform within +-490 LSB, comparator noise of 0.1 LSB and an offset of 0.5 LSB, a fixed LMS step of 1/2048 and 4000 pairs. The MSB decision differs between the two words in only about 3% of the pairs, so the MSB weight is updated rarely and keeps 0.10 to 0.19 LSB of error in four of eight samples. A batch least-squares fit of the same pairs leaves 0.001 LSB.
     - breaks ``cal_error``
     - The step of each weight and the number of pairs are chosen from a convergence study of every weight's error against the number of pairs, and the count is fixed in the bench.
     - Planned: the convergence study of every weight's error against the number of pairs in the calibration document, and the ``static`` bench at 10 samples.
   * - CR-4
     - The truth weights were measured against the half-step unit, while the loop takes the perturbation capacitor as exactly 16 units. Under the kit's mismatch the two references differ by about 0.23% rms, so even an exact calibration is off the truth by about 0.54 LSB on the MSB. In a behavioural model of 10 samples with a least-squares fit of 8000 pairs, the largest error was 0.05 to 1.65 LSB and over 0.1 LSB in 9 of them, while the DNL stayed within +-0.16 LSB and the error on a common reference was 0.03 to 0.04 LSB.
     - false failure of ``cal_error``
     - The truth weights are measured against the perturbation capacitor taken as 16 units, the reference of the loop.
     - Planned: a test in which the half-step unit of the truth weights is 0.3% large and an exact calibration reads near zero, one in which a weight is off by 0.12 LSB and fails ``cal_error``, and the ``static`` bench.
   * - CR-5
     - The machine of CR-2 ran the register benches at about half the speed of the design machine. The 92 core-minutes of allowances not yet re-sized then become 184 to 280 core-minutes, 96 to 142 minutes on two cores.
     - breaks the 60-minute CI limit
     - Every allowance is one-core time on the slowest machine seen, and the total is held at 100 core-minutes there.
     - The measurements document, whose allowances and bench times are one-core time on the slowest machine seen, re-timed with each landing that adds a bench.
   * - CR-6
     - The CI form of the convert bench, two conversions at each of three corners and a calibration pair, is about 7.5 conversion periods in an allowance of 15 core-minutes, or 2 core-minutes a period. The fall-back to an operating point saved at the end of tracking acted only above 5 core-minutes a conversion.
     - CI over 60 minutes
     - The fall-back threshold follows from the allowance, 2 core-minutes a period on the slowest machine. The allowances are split again from the measured conversion and extraction times before the converter is assembled, and no corner or conversion is dropped.
     - The sign-off time of the full ``cdac_array``, the first early measurement (measurements document). Planned: the time of one transistor-level conversion of the extracted converter and the split of the allowances from it, before the converter is assembled.
   * - CR-7
     - The measured period was the second CI conversion, at -0.98 of full scale, where VCM-based switching of the extracted array draws about 12.7 pJ, against 20 pJ averaged over a -1 dBFS sine and 25 pJ at mid-scale (about 15, 24 and 30 pJ at ss_hot). The power figure then reads 7 to 15 uW low, about a third of the margin that is left while the logic line is at risk.
     - false pass of ``power``
     - The conversion at -0.98 of full scale runs first and the MSB major carry second, so the measured period has the largest DAC energy. The hand count of switched capacitance is made at that code.
     - Planned: the ``convert`` bench with the conversion at -0.98 of full scale first and the MSB major carry second, and its hand count of switched capacitance at that code.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - AW-1
     - The plan takes the mismatch of ``cap_mim_m3_1`` as 2.8% over the square root of the area, 1.3% for a unit. The kit's mismatch model divides 0.47% by the square root of the area (0.22% for a 2 x 2 um unit), and 2.7% is the global spread of the capacitance per area, which does not enter a mismatch sample. The plan's figures for the MSB spread (0.2 unit) and for the DNL of one-LSB resolution are therefore six times too pessimistic.
     - plan figures wrong, no row affected
     - None to the design, which keeps its half step and calibration. The limit on the test array's weights uses the kit's figure. The MSB fault (237 to 300 units) lies 25 units past the redundancy of the MSB and does not depend on the mismatch.
     - The study ``studies/mim_mismatch.py --count 1000 --seed 11`` (0.215% over 1000 units) and its test at 400 units (``tests/test_mim_mismatch.py``).
   * - AW-2
     - Magic's rules keep every metal 3 that is not the plate at least 1.34 um from a MIM (capm.11). A shield of 0.6 um lines between all units failed DRC.
     - DRC
     - Metal 3 shield strips lie only over the column gaps where the bottom-plate tracks run, 1.14 um from a plate on its MIM side. Rows are 1.14 um apart with no metal 3 between them.
     - DRC in both sign-off runs.
   * - AW-3
     - A unit at the edge of the array sees the VSS plates of the dummy ring where an inner unit sees the top plate of its neighbour. In a probe extraction of an earlier draw (a 3 x 5 array with one net for each mirrored pair, not kept in the repository) the units of the two edge columns had about 0.03 fF less top-plate coupling than the inner ones, 0.3% of a unit.
     - weight error of the array as drawn
     - Top-plate metal is placed beside every unit (a strap along every row gap and one beside every bottom-plate contact), so every unit sees the same top-plate metal.
     - The row ``cdac_weight_error`` on the test array. The full array's remaining error is recorded in the capacitor array document.
   * - AW-4
     - ngspice draws the kit's mismatch (AGAUSS) once for each instance of a kit subcircuit, and ``m`` repeats that one device. A schematic that writes the eight fingers of a side of ``pmos_pair_centroid`` as one instance with ``m=8`` gives a side a single threshold shift, and 30 samples of the offset bench gave 10.31 mV against the 2.84 mV of the same seeds with every finger written out.
     - Monte Carlo of a schematic three times too pessimistic
     - Every transistor schematic of the library writes each finger out as its own kit instance. Extracted netlists have one instance for each finger already. The MIM arrays' schematics keep ``m`` for LVS only, because no bench simulates them with mismatch.
     - ``tests/test_pair_offset.py`` (the schematic inside 0.75 to 1.33 of the hand estimate, and the shared-draw case above that band) and the row ``pair_offset``.
   * - AW-5
     - Before its bottom-plate tracks had grounded side wires, each unit's wiring coupled to TOP by 1.150 fF (BOT0) to 1.215 fF (BOTH) depending on its net, and ``cdac_array`` had a systematic weight error of 0.082 units at ff_cold.
     - weight error of the array as drawn
     - The bottom-plate tracks run on the shielded route helpers, between grounded side wires, and the metal 4 strap beside the contacts moved off the grounded strip. The coupling now ranges from 1.210 to 1.214 fF, the error is 0.0014 units, and TOP to ground fell from 343 fF to 317 fF.
     - The row ``cdac_weight_error`` on the test array and the array_weights bench of ``cdac_array``. The figures before and after are in the shielded routes document.
   * - AW-6
     - The first pair layout ordered every row's tracks and the spines by device name, so DA always lay beside the body track and DB beside the source. In the extracted ``pmos_pair_centroid`` DA and DB coupled to S by 6.75 and 8.50 fF and to VDD by 6.28 and 4.49 fF. Sign-off passes such a pair, and the offset bench at DC cannot see it.
     - dynamic offset of the comparator's preamplifier and latch 1
     - Every second row is mirrored with its track order reversed, the source track lies between the drains, the body has a spine at both ends, and every track runs under all spines. The couplings now agree within 0.12 fF. A single row stays asymmetric, so pairs whose dynamic matching matters are drawn in two rows.
     - ``tests/test_pairs.py`` (every coupling of the two-row cells against its mirror image within 5% or 0.1 fF, and the totals within 1%). The figures are in the transistor pairs document.
   * - AW-7
     - The two transmission gates of each latch of the flip-flop take ckb and cki in opposite order. With one channel track for each net, one column needs the n-channel gate's track (ckb) below the p-channel gate's track (cki) and another needs the reverse, so no track order wires the cell without crossing gate wires.
     - the flip-flops cannot be drawn
     - ckb has two tracks, one below cki for the n-channel gates and one above it for the p-channel gates, joined by the full-height bars of ckb's own driver. The generator refuses any plan whose n-channel terminal would reach a track above the p-channel terminal of its slot, and any net whose tracks no bar joins.
     - ``tests/test_logic.py`` (the order case, the unjoined split net, the split of ckb) and DRC and LVS of ``dff``, ``cgff`` and both registers in the primitives sign-off.
   * - AW-8
     - The first registers put the tap contacts of each cell at positions of its own, so two rows that share the VDD rail put the contacts of different cells too close together. The KLayout deck of the sign-off found licon and mcon spacing errors on the shared rail of the gated register, in a version that was never committed, so no run of the repository gives their count.
     - DRC of every multi-row logic block
     - Tap contacts sit at fixed places in every column of 1.45 um, and every cell and gap is a whole number of columns, so shared contacts fall on top of each other. The n-tap implant spans the whole cell.
     - ``tests/test_logic.py`` (contacts of a NAND2 over an inverter and a gap) and DRC of both registers.
   * - AW-9
     - The clock-gated register study gives 631.4 uW for the extracted gated register at 100 MHz (tt), 6.3 pJ a clock, nearly all of it in the clock buffer, the two clock trunks and the 12 sequence flip-flops, which are clocked in every cycle. Clocked 13 times a conversion, as the comparator's ready signal will clock it, the register alone takes 103.8 uW at tt and 104.5 uW at ss_hot (the short form of the study's bench, ``signoff run signoff/primitives.toml`` at commit d32fb8b), against 55 uW for the SAR logic, the clock loop and the clock generator in the power budget (section Power at 1 MS/s).
     - ``power`` margin (135 uW budgeted against 200 uW)
     - None yet, because ``sar_logic`` is not built. It must clock each sequence flip-flop only while its own step or the one before it is high, or shorten the clock trunks, and the row ``awatile:cell:sar_logic`` names the figure.
     - Planned: ``convert.power_uw`` of the converter. The study's figures and hand count are in the clock-gated register document.
   * - AW-10
     - The array generator dealt a spare to the top and the bottom edge of one column for some binary tables. The units between them then had a top-plate strap that reached neither the join below the array nor the join above it. The 5-bit binary table placed this way failed LVS with two unmatched top-plate nets of two units each (``signoff run --only drc,lvs`` on the generator of commit ddc3e35, in a scratch project). No test cell had such a table, so no sign-off run had seen it.
     - open top plate of an array as drawn
     - The spares of a column always form one run, and the part of a column above a spare is joined to the nearest column without a spare. The same 5-bit table and a 7-bit one pass DRC and LVS with the new generator (the same scratch project).
     - ``tests/test_capacitor_array.py`` (one run of spares in every column of every placed table) and DRC and LVS of ``cdac_test``, ``cdac_radix`` and ``cdac_array``.
   * - AW-11
     - The array generator refused ordinary tables. The radix-1.8 table of 246 units (three odd counts besides the centre net) and the small tables {3, 4, 1} and {8, 1, 1} stopped it with an internal count mismatch, and {3, 5, 7, 1} found no room for a mirrored triple. It dealt the spares and the odd nets' units in pairs, so an odd number of odd items had nowhere to go.
     - a user's array cannot be drawn
     - An odd count of odd nets is balanced by three spares whose offsets add up to zero, a single unit beside the centre net by a spare at its mirror position, and larger grids are tried when the smallest cannot hold the arrangement. Tables that have no arrangement (two single-unit nets besides the centre net, or a centre net of two units) are refused by name before anything is drawn.
     - ``tests/test_capacitor_array.py`` and the row ``cdac_radix_weight_error`` of the radix-1.8 test array.
   * - AW-12
     - The first top-plate switch between the plates was a transmission gate of 4 and 8 um (L = 1 um), a differential time constant of about 16 ns at ss_hot, inside the 20 ns that the architecture allows. The schematic of ``sample_dac`` then held a third harmonic of -68.8 dBc at ff_cold in the dynamic bench's record, 0.8 dB inside the row, although the architecture expects a linear error only from these switches. An ideal source in place of the bootstrap circuit, or ideal switches in place of the top-plate switches, each removed it (-104 and -102 dBc), and a larger bootstrap capacitor or larger VCM gates did too. The mechanism was not isolated.
     - ``sampler_sfdr`` at ff_cold, with no margin
     - The switch between the plates is 16 and 32 um, and each switch to VCM 8 and 16 um. The schematic with these switches, and MSW still at 8 um (AW-13), gave an SFDR of 96.7 to 101.2 dB at the three corners, and the final extracted cell gives 94.2 to 95.6 dB.
     - The dynamic bench at three corners in ``signoff/sar_adc.toml``. The figures are in the sampler document.
   * - AW-13
     - At the end of tracking ZG follows CB down, so MSW keeps the bootstrap capacitor on G while MG2 and MG1 pull G to VSS. With MSW at 8 um the capacitor lost about 2 pC a side every period (CT fell to 2.49 V at tt in the schematic), and the extracted ``sample_dac`` took 17.4 uW at tt and 18.7 uW at ss_hot from VDDA in the dynamic bench, over the 15 uW of the bootstrap circuits and sampling clocks in the power budget.
     - ``power`` margin
     - MSW is 2 um. CT now falls to 2.92 V, the extracted cell takes 11.3 to 11.4 uW at the three corners, and the SFDR of the schematic stays above 95 dB.
     - ``sampler_power_uw`` of the dynamic bench, printed without a row, and the hand check in the sampler document. The converter's row ``power`` comes with the convert bench.
   * - AW-14
     - The first layout of ``sample_dac`` left the shields of the input and boosted-gate routes floating. LVS cannot see it, because a shield connects no device, and the extracted netlist showed G coupled by 13.5 fF to a net named after a metal 1 shape.
     - the shield of the boosted gate and the input does not shield
     - The plane of each route is widened on one side and tied by a metal 3 line to the VSS trunk.
     - The extracted netlist of ``sample_dac`` in the sign-off run of commit 1c81014 has no net named after a shape. No test checks it.
   * - AW-15
     - The first stress bench built its probes from ngspice variables (``v(xdut.xboot{$side}.ct)``). Sign-off maps the schematic's inner names onto the flattened extracted netlist only where they are written out, so every inner probe was an ngspice error on the extracted cell and the row was not measured, while the same deck passed on the schematic.
     - ``boot_stress`` cannot be measured after extraction
     - Every probe is written out for both sides.
     - ``tests/test_sampler_benches.py`` (every net of every bootstrap device and every bottom plate probed on both sides) and the stress bench in the sign-off run.
   * - AW-16
     - The one-unit nets B0 and BH of each side have identical circuits, so LVS matches them without telling which is which, and the extraction named them after their position. The stress bench could not probe them.
     - ``boot_stress`` cannot be measured after extraction
     - The 24 bottom-plate nets carry labels without pins in the top cell of ``sample_dac``.
     - The stress bench in the sign-off run, which probes all 24 bottom plates.
   * - AW-17
     - At ss_hot the extracted ``sample_dac`` is not within a tenth of an LSB of its held value 20 ns after CLK falls, unlike the schematic.
     - the hold budget
     - None yet. The sampler document says so.
     - Planned: the ``settling`` bench.
   * - AW-18
     - The p-tap under the VSS rail of every logic cell ran to the cell's sides, where its implant ended too, so psdm enclosed the tap's ends by 0 um against the kit's 0.125 um (psd.5a). Six cells failed: ``inv``, ``nand2``, ``dff``, ``cgff`` and both registers, at the ends of their VSS rails. The kit's KLayout deck and Magic's rules in the sign-off run passed them.
     - DRC of every logic cell
     - The p-tap stops 0.165 um inside the cell's sides, as the n-tap does, and its implant still spans the cell.
     - ``tests/test_logic.py`` (every diffusion and tap of the four cells, of three rows sharing rails with gaps, and of both registers enclosed by 0.125 um; planted taps at 0.125, 0.12 and 0 um).
