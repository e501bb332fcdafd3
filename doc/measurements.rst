Run times
=========

The CI budget allows 100 core-minutes, which is 60 minutes on a machine of two cores. The times below were measured on a design machine of eight cores, with the full-size capacitor array (``cdac_array``, 528 units and a ring of 96 dummy units) as the only laid-out cell of the converter. Core time is user plus system time of the whole command.

.. list-table::
   :header-rows: 1

   * - run
     - wall time
     - core time
   * - ``make`` from an empty ``build/``, Magic drawing the unit first
     - 1.4 s
     - 1.4 s
   * - ``python -m pytest -q tests`` (95 tests)
     - 20.7 s and 20.9 s
     - 21.5 s
   * - ``signoff run signoff/primitives.toml``
     - 4.0 s and 4.6 s
     - 7.7 s and 7.8 s
   * - ``signoff run signoff/sar_adc.toml``, all eight cores
     - 6.0 s and 6.1 s
     - 9.4 s and 9.6 s
   * - ``taskset -c 0,1 signoff run signoff/sar_adc.toml``
     - 6.7 s and 7.8 s
     - 9.9 s and 11.3 s
   * - ``signoff extract signoff/sar_adc.toml cdac_array``
     - 1.8 s, and 1.7 s on two cores
     - 2.5 s, and 1.8 s on two cores
   * - one run of the array weight bench on one core
     - 0.31 s to 0.43 s
     - the same
   * - ``.ci/run`` on a clean clone, with an empty ``HOME``, before the Makefile made the environment
     - 38.7 s
     - 44.8 s
   * - ``make`` on a clean clone with an empty ``HOME`` and no ``.venv``, making the environment (commit 741bdfe)
     - 11.2 s
     - 10.8 s
   * - ``make test`` after it on the same clone (101 tests and both sign-off runs)
     - 47.0 s
     - 57.1 s
   * - ``.ci/run`` on a clean clone with an empty ``HOME``, making the environment through ``make test`` (commit 8a505fd)
     - 37.3 s
     - 43.3 s
   * - ``.ci/run`` on a clean clone with an empty ``HOME``, with the transistor primitives (261 tests, six test cells and 30 samples of the pair offset bench, commit 63ca030)
     - 71.4 s
     - 93.1 s
   * - the same after the symmetric pair layout and the mirror bench tests (273 tests, commit ba5fbbc)
     - 61.7 s
     - 81.9 s

Within the two-core run of ``signoff/sar_adc.toml``, DRC of ``cdac_array`` took 6.9 s, LVS 2.0 s and extraction 2.0 s. Magic's extraction of the array is fast because its parasitics are extracted as capacitance only.

Against the budget
------------------

.. list-table::
   :header-rows: 1

   * - part
     - allowance (core-minutes)
     - measured (core-minutes)
   * - unit tests and build from source
     - 4
     - 0.4, 0.9 with the tests of the transistor primitives (261 tests, 53.8 s of core time, commit 63ca030), and 2.6 for the unit tests alone with the logic cells and the register study (469 tests, 158.5 s of core time, 66 s of it the extracted gated register's hand-count test, commit 4e43f69)
   * - primitives sign-off
     - 8
     - 0.13, 0.42 with the six test cells of the transistor primitives (25.0 s of core time, commit 63ca030), and 11.2 with the logic cells and both study registers (2 min 20 s of wall time, commit 7f6ffc9)
   * - DRC, LVS and extraction of the converter's cells
     - 12
     - 0.19, for ``cdac_array`` alone

The full array fits its allowance with a wide margin, so no change to the CI form is needed for it. The primitives sign-off is over its allowance since the register study came in, because the power benches of the two study registers simulate about 600 extracted transistors for 3.15 us at each corner, one corner taking 1 to 1.5 minutes of one core, most of the run. The whole of CI took 5 min 34 s of wall time and 16.7 core-minutes at commit 748561e, against the 100 core-minutes of the budget, so the excess comes out of the margin that the converter's parts have not used yet. Two conversions in place of three in each register bench would save about a third of it. The other cells of the converter, the transistor-level benches and the faults are not built yet, and the time of one transistor-level conversion of the extracted converter, the second early measurement, cannot be taken until the converter is assembled.

Bench time-outs
---------------

Each bench sets ``minutes`` to about twice its measured time. The array weight bench runs in at most 0.43 s on one core and sets 0.02 minutes (1.2 s). Both sign-off configurations also passed with this setting on two cores that two other processes kept busy. The benches of the transistor primitives were timed on one core from the decks that sign-off wrote (commit 544e05d), on an idle machine and again with eight busy processes beside them. One sample of the pair offset bench took 0.31 s to 0.50 s and sets 0.03 minutes (1.8 s), because Python and ngspice start-up under a loaded CI machine can double it. One corner of the mirror ratio bench took 0.20 s to 0.37 s and sets 0.02 minutes. The ring check on ``nmos_pair_guarded`` took 0.17 s to 0.25 s and sets 0.02 minutes.
