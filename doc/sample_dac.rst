Sampler and capacitor DAC
=========================

``sample_dac`` samples the differential input on the bottom plates of both capacitor arrays and holds the residue on their top plates for the comparator. Each side has a bootstrap circuit, one NMOS input switch and one transmission gate to VCM for each of its 12 bottom-plate nets, and a ``cdac_array``. Three top-plate switches and three phase drivers are shared by the sides. The switches from the bottom plates to VREFP and VREFN and their drivers are not built yet, and room is left for them in the switch banks, so the cell stays on the pending list as ``awatile:cell:sample_dac``.

The schematic of record is ``schematic/sample_dac.spice``. The layout is written by ``sar_adc/sample_dac.py``, which places the two arrays and the blocks drawn by ``sar_adc/sampler_bootstrap.py``, ``sar_adc/sampler_switches.py`` and ``sar_adc/sampler_channel.py``, and routes between them. The cell is clean in DRC and LVS and is extracted in ``signoff/sar_adc.toml``. It measures 406.15 x 230.98 um (93,813 um2).

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - VINP, VINN
     - in
     - differential input, common mode VCM
   * - TOPP, TOPN
     - out
     - top plates of the arrays, the comparator's inputs
   * - VCM
     - reference
     - bottom-plate reset level and top-plate common mode
   * - PHS
     - in
     - top-plate switches closed while high (reset and tracking)
   * - PHT
     - in
     - input switches closed while high (tracking)
   * - PHV
     - in
     - bottom plates on VCM while high (reset, and hold from 4 ns after CLK falls)
   * - VDDA, VSS
     - supply
     - 3.3 V and ground

The phases are 3.3 V logic inputs that ``clock_gen`` will drive. Each drives an inverter pair in the cell, which gives both polarities to the transmission gates and to the bootstrap circuits. The benches drive them from ideal sources in the order of the architecture, with 0.2 ns edges and a period of 1 us.

.. list-table::
   :header-rows: 1

   * - time in the period
     - PHS
     - PHV
     - PHT
   * - 0 ns (CLK rises)
     - high, top plates to VCM
     - high, bottom plates to VCM
     - low
   * - 40 ns
     - high
     - low
     - low
   * - 41 ns
     - high
     - low
     - high, tracking
   * - 250 ns (CLK falls)
     - low, sampling instant
     - low
     - high
   * - 253 ns
     - low
     - low
     - low, input switches open
   * - 254 ns
     - low
     - high, bottom plates to VCM
     - low

Bootstrap circuit
-----------------

During hold and conversion the bootstrap capacitor (CT to CB) is charged to VDDA through MCT, with CB held at VSS by MCB and the boosted gate G held at VSS by MG2 and MG1. While PHT is high, MZ pulls ZG down, MSW connects G to CT, and MIN connects CB to the input, so G sits about VDDA above the input and every input switch of the side sees a constant gate-to-source voltage. MZC keeps ZG at CB during tracking, so MSW never sees more than VDDA across its oxide. MIN and MZC sit in an isolated p-well tied to CB, inside a deep n-well on VDDA, so their gate-to-bulk voltage also stays at VDDA while G reaches 6.55 V. MG2, with its gate on VDDA, keeps the drain of MG1 below VDDA.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - W / L (um)
     - drain, gate, source, bulk
   * - C
     - ``cap_mim_m3_1``, 25 units of 4.5 x 4.5 um
     - about 1.09 pF
     - CT (top plate), CB
   * - MCT
     - pfet_g5v0d10v5
     - 4 / 0.5
     - CT, G, VDDA, CT
   * - MSW
     - pfet_g5v0d10v5
     - 2 / 0.5
     - G, ZG, CT, CT
   * - MZP
     - pfet_g5v0d10v5
     - 1 / 0.5
     - ZG, G, CT, CT
   * - MIN
     - nfet_g5v0d10v5, isolated p-well
     - 4 / 0.5
     - CB, G, VIN, CB
   * - MZC
     - nfet_g5v0d10v5, isolated p-well
     - 1 / 0.5
     - ZG, G, CB, CB
   * - MZ
     - nfet_g5v0d10v5
     - 1 / 0.5
     - ZG, TRK, CB, VSS
   * - MCB
     - nfet_g5v0d10v5
     - 4 / 0.5
     - CB, TRKB, VSS, VSS
   * - MG2
     - nfet_g5v0d10v5
     - 4 / 0.5
     - G, VDDA, X, VSS
   * - MG1
     - nfet_g5v0d10v5
     - 4 / 0.5
     - X, TRKB, VSS, VSS

The capacitor is an array of the library (``awatile.capacitor_array``) with a ring of dummy units. In the extracted cell G carries 44.9 fF of wiring and CT 132.3 fF, of which 82.1 fF lies between CT and CB. The boosted gate-to-source voltage during tracking is 2.84 to 2.92 V at ss_hot.

MSW is kept small. At the end of tracking ZG follows CB down, so MSW stays on while MG2 and MG1 pull G down, and part of the capacitor's charge is dumped to VSS through them. In the schematic at tt the top plate CT fell to 2.49 V at the start of hold with MSW at 8 um and falls to 2.92 V with 2 um, and the extracted cell took 17.4 uW and takes 11.4 uW from VDDA at tt (review row AW-13). The SFDR in the schematic stayed above 95 dB at every corner.

Switches
--------

Each input switch is sized in proportion to the weight of its net, so that every capacitor tracks the input with the same time constant, and the VCM gates are scaled the same way. No device is smaller than 0.42 um. All lengths are 0.5 um.

.. list-table::
   :header-rows: 1

   * - net
     - units
     - input switch W (um)
     - VCM gate, NMOS W (um)
     - VCM gate, PMOS W (um)
   * - B9
     - 237
     - 16
     - 8
     - 16
   * - B8
     - 128
     - 8.64
     - 4.32
     - 8.64
   * - B7
     - 68
     - 4.6
     - 2.3
     - 4.6
   * - B6
     - 36
     - 2.44
     - 1.22
     - 2.44
   * - B5
     - 20
     - 1.36
     - 0.68
     - 1.36
   * - B4
     - 10
     - 0.68
     - 0.42
     - 0.68
   * - B3, B2, B1, B0, BH
     - 6, 3, 2, 1, 1
     - 0.42
     - 0.42
     - 0.42
   * - BP
     - 16
     - 1.08
     - 0.54
     - 1.08

The input switches sit in the p-substrate. In the schematic, over ten periods of the dynamic bench's input, the differential top-plate voltage 16 ns after the VCM gates close (20 ns after CLK falls) is within 0.06, 0.02 and 0.11 mV of its value at the end of the period at tt, ss_hot and ff_cold, against 0.6 mV for a tenth of an LSB. On the extracted cell the held value at that instant is not within a tenth of an LSB at ss_hot (review row AW-17). The settling bench that holds this figure comes with the switches to the references.

The top-plate switches are transmission gates with L = 1 um. The one between the plates (NMOS 16 um, PMOS 32 um) carries the differential current of tracking, and each one to VCM (NMOS 8 um, PMOS 16 um) carries only the common mode. At ss_hot their resistances at VCM are 1.14 kohm and 2.3 kohm (ngspice operating points of the devices alone). With 528 units of 12.45 fF and about 0.32 pF of parasitic a side, about 6.9 pF, the differential time constant is 3.9 ns and the common-mode one 16 ns. A between-switch of 4 and 8 um, with a differential time constant of 16 ns, left a third harmonic of -68.8 dBc at ff_cold in the schematic (review row AW-12).

Layout
------

Array P is placed as drawn and array N is its mirror image about the line y = -27.56 um, with a channel of 40 um between them. Each side's switch bank stands at the left of its array, drawn in the array's own frame, and its 12 metal 2 tracks run straight into the array's bottom-plate pins. The bootstrap circuits stand further left, 12 um from the banks. The input and the boosted gate of each side run from the bootstrap circuit to the bank in shielded routes of ``awatile.routes`` (signal on metal 2 between grounded side wires over a metal 1 plane), and the plane of each route is tied to the VSS trunk. The phase drivers and the top-plate switches sit in the channel, and the supply, VCM and VCM-gate lines run in metal 4 bands between the channel cells and the arrays.

The top plates leave each array on a metal 4 strap beside the array's top-plate pin, where no unit lies below, and drop to the top-plate switches. In the extracted cell TOPP and TOPN each have 982.2 fF of wiring capacitance, 321.7 fF of it to VSS. The array alone has 316.6 fF from its top plate to ground at ss_hot (array weight bench), so the switches and straps add about 5 fF. The bound of 250 fF (row ``top_parasitic``) is not met, and the static bench that measures it is not built.

The bottom-plate nets of both sides carry labels without pins in the top cell. Without them Magic names the one-unit nets BP0 and BPH after their position, because their circuits are identical, and the stress bench could not probe them.

Results
-------

The figures below are from the extracted cell in ``.ci/run`` on a clean clone of commit 922b2ea, which gave the same figures as ``signoff run signoff/sar_adc.toml`` on the tree of commit 1c81014. The dynamic bench also ran three mismatch samples at tt, for the row ``sndr``, which stays pending because the calibration and the comparator are not built.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - row
   * - ``dynamic.sampler_sfdr_db`` (dB)
     - 95.11
     - 94.23
     - 95.60
     - at least 68
   * - third harmonic (dBc)
     - -95.1
     - -94.2
     - -95.6
     -
   * - ``stress.boot_stress_v`` (V)
     - 3.481
     - 3.490
     - 3.473
     - at most 5.0
   * - ``dynamic.sampler_power_uw``, from VDDA (uW)
     - 11.37
     - 11.44
     - 11.31
     - 15 uW budgeted for the bootstrap circuits and sampling clocks
   * - area (um2)
     - 93,813
     -
     -
     -

The mismatch samples at tt gave 94.93, 95.88 and 94.95 dB. The even harmonics are below -138 dBc, because the two sides are mirror images in the layout.

.. figure:: figures/sample_dac_spectrum.png

   Fitted spectrum of the held record at tt, level in dBc against the bin of the 32-point record, with grid lines every 20 dB from -120 dBc. The fundamental (blue) is in bin 15 and the third harmonic (red) folds into bin 13. Every other harmonic is below -120 dBc. Written by ``sar_adc/spectrum_plot.py`` from ``figures/sample_dac_spectrum.data``, the ``spectrum.data`` of that run.

Benches
-------

The dynamic bench (``benches/sampler_dynamic.sp``) samples a -1 dBFS sine of 15/32 MHz, 1.426 V peak on each input, for 33 periods of 1 us. The first period only charges the bootstrap capacitors. In each of the next 32 the differential voltage TOPP - TOPN is read 50 ns after the top plates open, when the bottom plates have settled to VCM, and ``benches/sampler_spectrum.py`` fits DC, the fundamental and harmonics 2 to 16 (``sar_adc/spectrum.py``). With 15 cycles in 32 points every harmonic folds onto a bin of its own, and the SFDR is the fundamental over the largest of them. The bench probes only ports of the cell. The largest time step is 5 ns, which gives the same SFDR as 0.5 ns within 0.2 dB in a quarter of the time. The bench also prints the mean power drawn from VDDA after the first period.

The stress bench (``benches/sampler_stress.sp``) drives a full-scale sine of 500 kHz, 1.6 V peak on each input, for 5 us twice, first with the peaks in the middle of tracking and then in the middle of hold. It prints the largest gate-to-source, gate-to-drain and gate-to-bulk voltage of the nine devices of both bootstrap circuits, and the largest voltage from the boosted gate to any bottom plate. The input switches are not counted from gate to bulk, because their channel is inverted whenever the gate is above VDDA and the oxide then sees the gate-to-channel voltage (architecture, section Sampling). The worst pair at every corner is MZ, from TRK to CB: CB falls to about -0.2 V for a nanosecond at the start of tracking, when the capacitor first shares its charge with G and MIN has not yet turned on. In the schematic, where this dip is deeper, the figure is 3.72 V.

``tests/test_sampler_benches.py`` runs both decks in ngspice on stand-in cells made of ideal sources. For the stress deck it takes the device terminals from the schematic of record and checks that the deck probes every one of them, that the worst pair is found whether it is a bootstrap device or an input switch, on both sides of 5.0 V and for a pair of either sign, that a 2 ns peak is not missed, and that a missing net is an ngspice error, which voids the run in sign-off. For the dynamic deck, stand-in samplers with a known third harmonic and with a known second harmonic on one side give the SFDR of a hand calculation within 0.5 dB through the deck and the fit, and one whose top plates sit at VCM while PHS is high shows that every point is read after the top plates open.

Hand checks
-----------

At ss_hot the MSB input switch (16 um) has 189.5, 214.9 and 236.0 ohm at 0.224, 1.65 and 3.076 V, with its gate 2.85 V above the input (ngspice operating points of the device alone, combined models). With the unit of 12.45 fF that the array weight bench gives at ss_hot, the MSB capacitor is 2.95 pF, so Ron x C is 0.63 ns at VCM and 0.70 ns at the top of the input range, against 1 ns. A ramp of 0.8 V/us during tracking in the extracted cell left the MSB bottom plate 0.582 mV behind the input at ss_hot, a time constant of 0.73 ns, so the extracted net adds about 15% of capacitance to the switch's load.

These operating points, the ramp and the single-ended record below were run on 2026-12-23 with scratch decks on the extracted netlists of the sign-off run of the tree of commit 1c81014. The decks are not in the repository.

The second harmonic of one side follows from the change of Ron over the signal. With Ron = R0 (1 + a v), the tracking error R C dv/dt has a second harmonic of relative size w R0 C (a A) / 2, where a A = (236.0 - 189.5) / (2 x 214.9) = 0.108 for the -1 dBFS sine and w R0 C = 2 pi x 468.75 kHz x 0.634 ns = 1.87e-3. This gives -79.9 dBc. The held top plate of side P alone (TOPP) in the extracted cell at ss_hot has a second harmonic of -75.1 dBc, 4.8 dB above the estimate, which leaves out the nonlinear junction capacitance of the switches on each bottom plate and the change of the boosted voltage over the input range. The second harmonics of the two sides cancel in the differential record.

The power from VDDA, 11.44 uW at ss_hot, covers the bootstrap circuits, the top-plate and tracking drivers, and the drivers of the VCM gates, which belong to the line of the DAC switch drivers. It is within the 15 uW of the line for the bootstrap circuits and sampling clocks (architecture, section Power at 1 MS/s, and finding BU-3). With PHV held high, so that the VCM gates never switch, the same extracted cell at tt took 2.9 uW less in the version with MSW at 8 um.

Fault
-----

The fault ``bootstrap_cap_shorted`` applies ``tests/faults/bootstrap_cap_shorted.patch``, which joins the top plate of side P's bootstrap capacitor to its bottom plate in the layout generator. Side P's input switches then get no boosted gate, and the CI run at commit 922b2ea gave an SFDR of 55.52, 50.94 and 66.61 dB at tt, ss_hot and ff_cold, all under the row of 68 dB, so the fault is caught by ``spec:sampler_sfdr``. The short also takes 10 to 13 mW from VDDA through MCT and MCB.
