Capacitor weights
=================

The capacitor DAC of each side contains ten weighted capacitors on the
bottom-plate nets BOT9 (MSB) to BOT0 (LSB), a perturbation capacitor BOTP of
16 units used by calibration and a half-step capacitor BOTH of one unit, which
is switched on one side only. A side therefore holds 511 + 16 + 1 = 528 units,
and 1 LSB is VREF/528. Moving a capacitor of *w* units on both sides moves the
differential residue by exactly *w* LSB, and the half step moves it by 0.5 LSB.
The full scale is ±512 LSB.

The weights are derived, proven and written by ``sar_adc/weights.py``. The
weight table file that it writes is the only input that the array layout and
the array schematic share.

Derivation
----------

The ideal weight of net BOT\ *i* is proportional to :math:`1.87^i`, and the
ten ideal weights are scaled so that they sum to the full scale of 512 LSB. Every
weight except the MSB is rounded to the nearest whole unit, with halves rounded
up. The MSB takes the remainder, so that the ten weights sum to 511. The last
LSB of range is covered by the half step and the final decision. All of this is
done in exact rational arithmetic.

Conversion model
----------------

A conversion takes 12 decisions. Decision 0 is the sign of the input *x*. The
steps are numbered from 0 at the MSB to 9 at the LSB. At step *k* the residue
moves by :math:`-s w_k`, where *s* is the previous decision, and the next
decision is the sign of the new residue. The half step then moves the
residue by :math:`-0.5\, s` LSB and the last decision follows. The input is
reconstructed as

.. math::

   \hat{x} = \sum_{k=0}^{9} s_k w_k + 0.5\, s_{10} + 0.25\, s_{11}

A conversion is correct when :math:`|x - \hat{x}| \le 0.25` LSB for every
*x* in [−512, +512] LSB. At a residue of exactly zero the comparator may decide
either way, and the proof must follow both decisions.

Redundancy margin
-----------------

The redundancy margin of step *k* is the largest residue, in LSB, at which the
decision ahead of step *k* may be wrong and still be corrected by the later
steps:

.. math::

   m_k = \sum_{j>k} w_j + 1 - w_k

The extra LSB is made up of the 0.5 LSB half step and the final 0.5 LSB of
range. A table passes when no margin is negative and the full scale does not
exceed the range that the table covers, which is the sum of the weights plus
one. The script does not rely on this argument, because the proof below
checks every input by enumeration.

Proof
-----

The proof runs in integer arithmetic, with the LSB scaled by the least common
multiple of 4 and the denominators of the grid and the full scale (64 for the
default grid). It has three parts:

1. A grid of inputs every 1/64 LSB over the full scale [−FS, +FS] is
   converted by the comparator model, and both decisions are followed at every
   zero residue.
2. Every reachable decision threshold is enumerated recursively and converted
   in the same way. A threshold is an input at which some comparison sees a
   residue of exactly zero.
3. The range [−FS, +FS] is partitioned exactly into closed intervals that each
   have a single decision sequence, and whose ends are the thresholds of part 2.
   The error :math:`x - \hat{x}` is linear on each interval, which gives the
   worst error and the gaps exactly. A gap is an input interval where
   :math:`|x - \hat{x}|` exceeds the bound.

Parts 1 and 2 must fail at exactly the inputs that lie in a gap of part 3. Any
disagreement stops the script with an internal error (a Python exception, exit
status 1).

The proof passes when there are no gaps. The script then prints the worst
error and ``PASS``. Otherwise it prints ``FAIL`` and every gap with its
interval, the signed error :math:`x - \hat{x}` of largest magnitude in it, the
input where that error occurs and the step whose redundancy is exceeded. That
step is the first one after which the residue leaves the range that the
remaining steps can still correct, and it has a negative margin. An input
beyond the range that the table covers names the full scale instead. The report
ends with every step that has a negative margin. For example, the planted fault
in ``tests/cases/weights/msb300.toml`` (BOT9 raised to 300 units) gives::

   FAIL: 1 gap(s) where |x - x_hat| > 0.25 LSB:
     gap x in (-25, +25) LSB: x - x_hat reaches +25.25 LSB at x = 0; redundancy of step 0 (BOT9, 300 units) exceeded, margin -25
   negative margin at BOT9 (step 0, -25)

Results
-------

The numbers below were printed by ``python sar_adc/weights.py --check-only``.

===== ===== ===== ======= ======
step  net   units ideal   margin
===== ===== ===== ======= ======
0     BOT9  237   238.660 38
1     BOT8  128   127.625 19
2     BOT7  68    68.249  11
3     BOT6  36    36.497  7
4     BOT5  20    19.517  3
5     BOT4  10    10.437  3
6     BOT3  6     5.581   1
7     BOT2  3     2.985   1
8     BOT1  2     1.596   0
9     BOT0  1     0.854   0
\-    BOTP  16    \-      \-
\-    BOTH  1     \-      \-
===== ===== ===== ======= ======

The weights sum to 511, and a side holds 528 units. The proof converted 65537
grid inputs and 2047 decision thresholds over 2502 decision sequences. The
worst error is 0.25 LSB at x = −512 LSB, which equals the bound, and there are
no gaps. The worst margin is 0 at BOT1 and BOT0, so the last two weights have
no redundancy.

Weight table file
-----------------

The table is a TOML file, written as follows for the derived weights::

   # generated by sar_adc/weights.py, do not edit
   lsb_net = "BOT0"
   [units]
   BOT9 = 237
   BOT8 = 128
   BOT7 = 68
   BOT6 = 36
   BOT5 = 20
   BOT4 = 10
   BOT3 = 6
   BOT2 = 3
   BOT1 = 2
   BOT0 = 1
   BOTP = 16
   BOTH = 1

The weights are written MSB first, followed by BOTP and BOTH, with LF line
ends. The file is written to a temporary file in the same folder and then
renamed, so that a reader never sees a partial table. A table that is read must
follow these rules:

* The only top-level keys are ``lsb_net``, which must be ``"BOT0"``, and the
  table ``[units]``.
* ``[units]`` contains the weights from BOT0 upwards with no index missing,
  at most 16 of them, and the highest index is the MSB. BOTP and BOTH are
  optional, and no other key is allowed.
* Every count is a TOML integer of at least one unit, and BOTH must be 1.
* A table with BOTP must also have BOTH, because BOTP alone means a truncated
  file.
* With ``--full`` the table must be the converter's own, with ten weights,
  BOTP and BOTH.

A missing file or one that breaks a rule is bad input. The message names the
file and the fault.

Small test tables
-----------------

A table without BOTH has no half step, which is allowed only for small test
tables. With *n* weights the conversion then has *n* + 1 decisions, and the
last decision is worth 0.5 LSB:

.. math::

   \hat{x} = \sum_{k=0}^{n-1} s_k w_k + 0.5\, s_n

The last decision resolves only to 0.5 LSB, so the bound becomes
:math:`|x - \hat{x}| \le 0.5` LSB. The margin rule is unchanged, because the
extra LSB is now the 0.5 LSB of the last decision plus the 0.5 LSB bound. A
small table with BOTH keeps the half step and the bound of 0.25 LSB. Small
tables cover far less than ±512 LSB and are normally proven with
``--full-scale auto``.

Usage
-----

.. code-block:: sh

   python sar_adc/weights.py                 # derive, prove, write sar_adc/weights.toml
   python sar_adc/weights.py --write PATH    # derive, prove, write PATH
   python sar_adc/weights.py --check-only    # derive and prove only
   python sar_adc/weights.py --table FILE    # prove the table in FILE

================== ==========================================================
option             effect
================== ==========================================================
``--table FILE``   prove the table in FILE instead of deriving, write nothing
``--write PATH``   write the derived table to PATH
``--check-only``   derive and prove, write nothing
``--full``         with ``--table``, require the converter's full table
``--full-scale``   input range in LSB (default 512), or ``auto`` for the sum
                   of the weights plus one
``--max-gaps N``   print at most N gaps (default 20)
================== ==========================================================

``--write`` cannot be combined with ``--table`` or ``--check-only``, because
only a derived table is written. ``--table`` and ``--check-only`` cannot be
combined either, because one proves a given table and the other derives one.
Each of these pairs exits with status 2 before anything is proved. A derived
table that fails the proof is not written. A full scale that needs more than
:math:`2^{22}` grid points is refused as bad input.

=========== ============================================================
exit status meaning
=========== ============================================================
0           the proof passes
1           the proof fails
2           bad input (missing or garbled table file, bad option)
=========== ============================================================
