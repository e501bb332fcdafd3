Pair matching
=============

``pmos_pair_centroid`` is a common-centroid pair of ``sky130_fd_pr__pfet_g5v0d10v5`` devices, the input pair of the comparator's preamplifier. Each side has eight fingers of W/L = 5/1 um, 40 um2 of gate in all, and both sides share one source net. The n-well is the bulk of both sides. The outer p-tap ring of the cell is the port VSS and touches no device. The dummy fingers of the layout are not in the schematic.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - function
   * - DA, DB
     - drains of side A and side B
   * - GA, GB
     - gates of side A and side B
   * - S
     - common source
   * - VDD
     - n-well
   * - VSS
     - outer p-tap ring

Offset testbench
----------------

The testbench ``benches/pair_offset.sp`` biases the pair as in the preamplifier, with its gates at the common mode and its sources on a tail current. An ideal 250 uA source feeds S from VDD, the gates sit at VDD/2 (1.65 V at 3.3 V) split by a differential voltage vdiff, and both drains are held at 0.5 V by ideal sources. A DC sweep takes vdiff from -100 mV to +100 mV in 1 mV steps, and the testbench prints the vdiff at which the two drain currents are equal as ``offset_mv`` (V(GA) - V(GB), in mV, signed).

An offset outside the sweep leaves the measure empty. ngspice then reports an error and prints no ``offset_mv``, and sign-off voids the run instead of reading a zero. ``tests/test_pair_offset.py`` runs a pair with two fingers on one side against eight on the other, whose offset lies outside the sweep, and expects the sample to be refused.

.. list-table:: Operating point at tt with vdiff = 0, sample 1
   :header-rows: 1

   * - quantity
     - value
   * - common source S
     - 3.07 V
   * - source-gate voltage
     - 1.42 V
   * - threshold of side A (vth)
     - 1.058 V
   * - saturation voltage of side A (vdsat)
     - 0.32 V
   * - drain current of side A
     - 123 uA
   * - transconductance of side A
     - 0.63 mS

The operating point was printed by ngspice from the deck that ``studies/pair_offset.py --thresholds`` wrote for seed 1 at commit 264cc05, when the schematic still had one kit instance a side, with ``v(s)`` and the operating values of side A added.

Mismatch model
--------------

The kit's combined models (``libs.tech/combined``) give ``pfet_g5v0d10v5`` one mismatch term, a threshold shift added to ``delvto`` of each instance of the kit's subcircuit::

   sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1.0,1) / sqrt(l*w*mult)

The coefficient is 1.2e-2 V um, which the kit marks as estimated. An oxide mismatch ``sw_mm_tox_hv`` is defined as well, but the only lines of this device that use it are commented out. Sign-off turns the threshold term on in every sample. Its run decks set ``MC_MM_SWITCH=1`` and ``mismatch_factor=1`` over the tt parameter files, as the kit's ``tt_mm`` section does, and sample N runs with ``.option seed=N``.

With threshold mismatch alone, each side has a threshold sigma of 12 mV um / sqrt(40 um2) = 1.90 mV, and the offset sigma of the pair is sqrt(2) times that:

.. math::

   \sigma_{os} = \sqrt{2} \cdot \frac{12\ \mathrm{mV\,um}}{\sqrt{40\ \mathrm{um^2}}} = 2.68\ \mathrm{mV}

At the operating point above, the model turns a threshold difference into 1.048 times as much offset, in every one of 30 samples. The expected sigma of the testbench is therefore 2.81 mV.

Specification row
-----------------

The row ``pair_offset`` holds the sigma of ``offset_mv`` over 30 samples at tt to at most 3.7 mV. The limit is the expected 2.81 mV times 1.31, rounded up. The factor 1.31 is the 99th percentile of the sigma of 30 normal samples over the true sigma, the square root of the 0.99 quantile of chi-square with 29 degrees of freedom over 29. The limit must also stay below 3.79 mV, the hand estimate of a pair with half the gate area. The chances below follow from the same distribution.

.. list-table::
   :header-rows: 1

   * - pair
     - expected sigma
     - chance to meet 3.7 mV
   * - as drawn, matching as the model predicts
     - 2.81 mV
     - 99.1%
   * - half the gate area
     - 3.98 mV
     - 33%
   * - twice the sigma
     - 5.62 mV
     - 0.34%
   * - one draw for all fingers of a side
     - 7.95 mV
     - below 0.001%

Thirty samples cannot separate a halved area from chance reliably. The row catches a doubled sigma and the shared draw described below.

Results
-------

All runs below were made on 2026-12-22, at commit b061ce1 for the extracted layout and at commit 544e05d for the others.

.. list-table::
   :header-rows: 1

   * - run
     - netlist
     - sigma over 30 samples
     - over the hand estimate
   * - ``signoff sim signoff/primitives.toml pair_offset --samples 30``
     - extracted layout
     - 2.79 mV (row met)
     - 1.04
   * - ``signoff sim signoff/primitives.toml pair_offset --schematic --samples 30``
     - schematic
     - 2.84 mV (row met)
     - 1.06
   * - ``python studies/pair_offset.py``
     - schematic
     - 2.84 mV
     - 1.06
   * - ``python studies/pair_offset.py --netlist tests/cases/pair_offset/pmos_pair_shared_draw.spice --folder build/studies/pair_offset_shared --thresholds``
     - one kit instance with ``m=8`` a side
     - 10.31 mV
     - 3.84

The study runs the same testbench under the kit's ``tt_mm`` section with the kit's ngspice start-up file, which sets hsa compatibility, and draws the same samples as sign-off to every printed digit. The extracted netlist numbers its devices differently from the schematic, so its samples are other draws of the same distribution.

The schematic writes every finger out as its own kit instance. ngspice evaluates AGAUSS once for each instance of the kit's subcircuit, and ``m=8`` repeats that one device, so the eight fingers of a side written as one instance would share a single threshold shift and the side would match like one 5 um2 finger, sqrt(8) times worse than its 40 um2. The shared-draw case shows this at 7.95 mV expected and 10.31 mV for seeds 1 to 30. The extracted netlist has one instance for each finger, as Magic extracts them.

Checks
------

``tests/test_pair_offset.py`` reads the coefficient from the kit's combined models and holds the row's limit between 2.81 mV times 1.31 and the half-area estimate. It runs the study on the schematic for seeds 1 to 30 and expects a sigma between 0.75 and 1.33 times the hand estimate. A doubled sigma stays inside this band in 0.2% of samplings and a halved area in 24%. The shared-draw case must fall above the band. The model's offset per threshold difference, 1.048, is held on the shared-draw case, whose two instances can be probed. A further check runs a pair with two fingers on side A against eight on side B, whose offset lies outside the sweep, and expects the sample to be refused.
