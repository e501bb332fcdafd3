Run times
=========

The CI budget is 100 core-minutes, one hour on a machine of two cores, and every allowance in it is time on one core of the slowest machine seen (architecture, section CI). That machine ran one corner of the gated register's power bench, in the form that CI ran at commit 1188d26, in 3 min 3 s of one idle core (finding CR-2 of the review table). The times below were measured on 2026-12-22 on a machine of the same kind with eight cores, each command pinned to one core (``taskset -c 7``) with no other simulation or sign-off on the machine. Core time is user plus system time of the whole command.

The deck of that corner, as sign-off wrote it at commit 1188d26, took 111.4, 112.3, 116.9, 124.7, 129.8, 136.6, 138.4 and 157.4 s on this machine over the day, from 12% below to 24% above their median. Times are scaled to the slowest machine by 183 s over the median of 127.3 s, a factor of 1.44. The time-outs are set with the fastest of these runs instead, a factor of 1.64, so that they hold five times the scaled time whichever run is taken. On 2026-12-23 the same deck, pinned to one core of this machine, took 206.2, 227.1, 148.9 and 132.1 s within an hour. The run of 227.1 s is slower than the slowest machine seen before, so the time-outs are now set with 227.1 s over the fastest run, a factor of 2.04, and the budget below names both its old factor of 1.44 and 227.1 s over the median, 1.78.

Bench time-outs
---------------

A bench's ``minutes`` only guards against a hung run. It is at least five times the bench's slowest run here scaled by 2.04, rounded up, and never under one minute. The runs are the commands and decks that ``signoff run`` wrote at commit 37010ef, run again one at a time. The benches have not changed since in a way that moves their time. The radix test array's weight bench was run the same way from the files of a sign-off run on the source of commit f1026a4.

.. list-table::
   :header-rows: 1

   * - bench
     - configuration
     - runs
     - slowest run here (s)
     - scaled by 2.04 (s)
     - ``minutes``
   * - ``cdac_weights``
     - primitives
     - 3 corners
     - 0.36
     - 0.73
     - 1
   * - ``cdac_radix_weights``
     - primitives
     - 3 corners
     - 0.38
     - 0.78
     - 1
   * - ``pair_offset``
     - primitives
     - 30 samples at tt, 3 timed
     - 0.42
     - 0.86
     - 1
   * - ``mirror_ratio``
     - primitives
     - 3 corners
     - 0.33
     - 0.67
     - 1
   * - ``ring_check``
     - primitives
     - 3 runs
     - 0.42
     - 0.86
     - 1
   * - ``inv_function``
     - primitives
     - 3 corners
     - 0.43
     - 0.88
     - 1
   * - ``nand2_function``
     - primitives
     - 3 corners
     - 0.42
     - 0.86
     - 1
   * - ``dff_function``
     - primitives
     - 3 corners
     - 18.6
     - 37.9
     - 4
   * - ``cgff_function``
     - primitives
     - 3 corners
     - 20.8
     - 42.4
     - 4
   * - ``register_plain_power``, short form
     - primitives
     - 3 corners
     - 40.3
     - 82.2
     - 7
   * - ``register_gated_power``, short form
     - primitives
     - 3 corners
     - 26.0
     - 53.0
     - 5
   * - ``array_weights``
     - sar_adc
     - none, no row reads it yet
     - 0.43 on the design machine (early state below)
     - 0.88
     - 1
   * - ``dynamic``
     - sar_adc
     - 3 corners and 3 samples at tt
     - 39.6, the mean of six runs on two cores
     - 80.8
     - 15
   * - ``stress``
     - sar_adc
     - 3 corners
     - 17.5, the mean of three runs on two cores
     - 35.7
     - 5
   * - ``register_plain_power``, full form
     - register_study
     - 3 corners
     - 216.0
     - 440.6
     - 37
   * - ``register_gated_power``, full form
     - register_study
     - 3 corners
     - 134.1
     - 273.6
     - 23

The function benches of the flip-flops took 20 to 21 s a corner on the slowest machine as well, so the factor overstates their time there. The full form of the register study runs outside CI.

Against the budget
------------------

.. list-table::
   :header-rows: 1

   * - part
     - allowance (core-minutes)
     - one core here
     - slowest machine, by 1.44 (core-minutes)
   * - unit tests and build from source
     - 4
     - 200.9 s: the environment 8.3 s (commit 37010ef), ``make`` from an empty ``build/`` and an empty device cache 9.3 s, the unit tests 183.3 s (640 tests, commit 1c8dbc9)
     - 4.8, and 4.3 by the neighbouring reference runs; 6.0 by 1.78
   * - primitives sign-off
     - 8
     - 402.0 s (13 cells, commit 1c8dbc9), after 304.7 s, 317.0 s and 379.6 s for 12 cells at commits 37010ef and d32fb8b
     - 9.6, and 7.9 by the neighbouring reference runs; 11.9 by 1.78
   * - DRC, LVS and extraction of the converter's cells
     - 12
     - 33.7 s of wall time on two cores for ``cdac_array`` and ``sample_dac`` (commit 1c81014), after 10.5 s for ``cdac_array`` alone
     - at most 2.0 by 1.78 (two cores' worth of the wall time)
   * - ``dynamic``, 3 corners and 3 samples
     - 10
     - 237.8 s (six runs, commit 1c81014)
     - 5.7, and 7.1 by 1.78
   * - ``stress``, 3 corners (in the group of noise, trim, kickback, settling and stress)
     - 12
     - 52.5 s (three runs, commit 1c81014)
     - 1.3, and 1.6 by 1.78
   * - faults
     - 23
     - 69.0 s of wall time on two cores for ``bootstrap_cap_shorted`` (its build, extraction and three dynamic runs)
     - at most 3.3, and 4.1 by 1.78

The environment was made with an empty ``HOME``, so that pip downloaded every package. The sign-off runs were ``taskset -c 7 signoff run signoff/primitives.toml -j 1`` at commits 37010ef (379.6 s) and d32fb8b (317.0 s and 304.7 s), all SIGNOFF PASS. The deck of the reference corner was run just before each of them and just after the last two. Scaled by the mean of those neighbouring runs instead of the median, the three sign-off runs give 7.4, 8.0 and 8.1 core-minutes. The primitives sign-off is therefore at its allowance and exceeds it by up to 0.1 core-minutes (about 2%) within the spread of this machine. In the run at commit 37010ef the register benches took 195 s of it even in the short form, because each run has 41 clock pulses and a pulse of the extracted register costs 0.6 s (gated) to 1 s (plain). The setup and hold scans of the two flip-flop function benches took 116 s, and DRC, LVS and extraction of the twelve cells with the run's own work about 50 s. The full form of both register benches at three corners takes about 980 s here, five times the short form.

The runs at commit 1c8dbc9 were made on 2026-12-23 with ``HOME`` set to an empty folder, so that Magic drew every device cell into a fresh cache, and the reference deck took 151.0 s before the unit tests, 137.0 s between them and the sign-off, and 173.0 s after it. Scaled by the mean of the neighbouring reference runs, the unit tests and the build take 4.3 core-minutes and exceed their allowance of 4 by about 6%, and the primitives sign-off takes 7.9 core-minutes. Scaled by the median, both exceed their allowances. The unit tests grew by 128 tests with the library's one-call primitives, its user cache and the capacitor array's placement rule, and the test that signs off a cell of one's own outside the repository takes 17.6 s of it. The primitives sign-off grew by the radix test array (246 units).

The converter's times were taken at commit 1c81014 on 2026-12-23. ``signoff sim signoff/sar_adc.toml dynamic`` took 88.2 s of wall time and 469.5 s of core time on all eight cores, and 124.0 s and 237.8 s under ``taskset -c 0,1``. The stress bench took 34.1 s and 86.3 s on all cores, and 36.3 s and 52.5 s under ``taskset -c 0,1``. Runs that share the machine slow each other down, so the core time on two cores is the one counted. The whole of ``signoff run signoff/sar_adc.toml -j 2`` under ``taskset -c 0,1`` took 210.7 s of wall time and 374.4 s of core time (SIGNOFF OPEN, with only pending rows open): DRC 20.6 s, LVS 7.1 s, extraction 6.0 s, the spec rows 140.8 s and the fault 69.0 s of wall time. The reference deck took 227.1 s before the runs on two cores and 148.9 s after the benches, and 132.1 s after the whole run. The short form of the dynamic bench fits its allowance of 10 core-minutes by either factor.

The other parts of the converter, the remaining transistor-level benches and faults are not built yet, and the time of one transistor-level conversion of the extracted converter, the second early measurement, cannot be taken until the converter is assembled.

CI under load
-------------

``.ci/run`` on a clean clone of main at commit 6e223ec, with an empty ``HOME``, while four busy loops kept half of the eight cores busy, ended with exit status 0 in 4 min 19 s of wall time and 10.4 core-minutes (258.6 s, 602.4 s user and 20.5 s system). It made the environment, passed the 512 unit tests, signed off the primitives (SIGNOFF PASS) and left the converter SIGNOFF OPEN with only its pending rows open. Its core time is larger than the sum of the one-core runs above, because runs that share the machine slow each other down.

The same run at commit 77638f4, with the library's one-call primitives, its user cache and the radix test array, ended with exit status 0 in 6 min 8 s of wall time and 13.6 core-minutes (367.7 s, 784.8 s user and 28.7 s system). It passed 640 unit tests, signed off the primitives (SIGNOFF PASS, 13 cells) and left the converter SIGNOFF OPEN with only its pending rows open.

The same run at commit 922b2ea, with ``sample_dac``, its dynamic and stress benches and its fault, ended with exit status 0 in 9 min 5 s of wall time and 24.9 core-minutes (544.7 s, 1454.3 s user and 38.5 s system). It passed 705 unit tests in 218.6 s, signed off the primitives (SIGNOFF PASS) and left the converter SIGNOFF OPEN with only its pending rows open. The converter's DRC took 42 s, its spec rows 107 s and the fault 51 s of wall time there.

Early state
-----------

The figures below were taken on the design machine of eight cores before the allowances were stated in one-core time of the slowest machine, while the full-size capacitor array (``cdac_array``, 528 units and a ring of 96 dummy units) was the only laid-out cell of the converter. They are the record of that state and are not scaled. Until commit 1188d26 each bench set ``minutes`` to about twice a time measured there, which finding CR-2 showed too short for another machine of the same kind.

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

Within the two-core run of ``signoff/sar_adc.toml``, DRC of ``cdac_array`` took 6.9 s, LVS 2.0 s and extraction 2.0 s. Magic's extraction of the array is fast because its parasitics are extracted as capacitance only. One run of the array weight bench took 0.31 s to 0.43 s on one core. The unit tests with the logic cells and the register study (469 tests, commit 4e43f69) took 158.5 s of core time there, 66 s of it the hand-count test on the full form of the extracted gated register, and the primitives sign-off with both study registers in their full form took 11.2 core-minutes (commit 7f6ffc9).
