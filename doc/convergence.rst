Convergence of the benches
==========================

A clocked comparator's decision is only as good as the integration around the
latch edge, so every figure that a decision sets is shown converged: the bench
is run once more at a tenfold tighter ``reltol`` (or a fifth of the step), and
no code may move.

Whole-circuit benches
---------------------

The whole-circuit benches (``convert``, ``levels_hg``, ``levels_lg``, ``make
frame-time`` and ``make convert``) run the analog blocks as transistors and the
logic co-simulated (``doc/logic_views.rst``). They share one setting:

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - step
     - ``.tran 1n`` (1 ns is also the largest step)
   * - integration
     - gear, KLU
   * - ``reltol``
     - 1e-5
   * - ``trtol``
     - 7, kept with ``set xtrtol=7`` because the XSPICE devices lower it to 1

The Python benches take the setting from ``python/slaqo/decks.py``, and
``benches/convert.sp`` carries the same lines. The power bench keeps the logic
as transistors, which needs ``.tran 0.1n`` (``doc/failures/logic-timestep.rst``).

The setting was chosen by the decision check below, at tt, on copies of the
decks that ``signoff sim signoff/slaqo.toml convert --corner tt`` and
``signoff sim signoff/slaqo.toml levels_hg --corner tt`` wrote. The convert
copy holds the comparator core as a schematic and the levels copy holds it
extracted from its layout. A tenfold tighter ``reltol`` could not be the check,
because at ``reltol=1e-6`` the operating point of the levels deck fails (gmin
and source stepping, then "timestep too small" in the transient operating
point). The check is therefore a fifth of the step, at the same ``reltol``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Setting
     - Words
     - Other figures
     - CPU seconds
   * - convert
     - ``.tran 1n``, ``reltol=1e-5``
     - 256, 511, 767, 256 (LG), 63, 1022 (LG)
     - settle_mv 0.1014, vcm_err_mv 24.91
     - about 1180
   * - convert
     - ``.tran 0.2n``, ``reltol=1e-5``
     - 256, 511, 767, 256 (LG), 63, 1022 (LG)
     - settle_mv 0.1011, vcm_err_mv 24.91
     - 1487
   * - convert
     - ``.tran 1n``, ``reltol=1e-4``
     - 256, 511, 767, 256 (LG), 63, 1022 (LG)
     - settle_mv 0.1017, vcm_err_mv 24.92
     - 605
   * - levels_hg, trim word 17
     - ``.tran 1n``, ``reltol=1e-5``
     - 41, 65, 193, 385, 577, 769, 897
     - error_lsb 1
     - about 1260
   * - levels_hg, trim word 17
     - ``.tran 0.2n``, ``reltol=1e-5``
     - 41, 65, 193, 385, 577, 769, 897
     - error_lsb 1
     - 1971

No code moved, in either bench, when the step was cut to a fifth. The levels
words are those of the pedestal (code 40) and the six levels at code centres,
each 1 LSB high from the trimmed front-end offset of -0.58 mV.

``reltol=1e-4`` gave the same six convert words at half the cost, but it is
not used. On the comparator core alone, decisions at ``reltol=1e-4`` flipped
once 0.25 mV past the true trip point, and the convert inputs sit only 0.31 mV
(0.4 LSB) past their code transitions, so a pass at tt does not carry to the
other corners.

Each CPU time is that of the whole-circuit transient alone, one thread, on a
machine shared with other simulations. The "about" figures are read from the
file times and progress lines of the sign-off runs, the others are user
and system time from ``time``.

Block benches
-------------

Each block bench that takes decisions runs at ``reltol=1e-5`` with gear
integration, set in its own deck. Each was run once more at ``reltol=1e-6``
at tt with everything else the same. A figure may move by at most a tenth of
its limit.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - reltol 1e-5
     - reltol 1e-6
     - Moved
     - Allowed
   * - ``latch``, decision_ns (tt, extracted core; trip point 5.190 mV in both)
     - 1.5620 ns
     - 1.5623 ns
     - 0.0003 ns
     - 0.8 ns
   * - ``range``, trip_mv (tt, nominal, vthresh 0.5 V)
     - -1.531 mV
     - -1.531 mV
     - 0
     - 2 mV
   * - ``range``, trip_mv (tt, nominal, vthresh 0.75 V)
     - -1.344 mV
     - -1.344 mV
     - 0
     - 2 mV
   * - ``offset``, after_mv, samples 1 to 5 (tt, extracted core)
     - -0.203, -0.234, -0.047, -0.141, -0.078 mV
     - the same, each sample
     - 0
     - 0.12 mV
   * - ``offset``, before_mv, samples 1 to 5 (tt, extracted core)
     - 6.328, 3.516, 6.172, 5.078, 4.922 mV
     - the same, each sample
     - 0
     - printed only

The offset bench was rerun on five of its twenty samples, because one sample
takes about 130 CPU s. The offset and latch runs were ``signoff sim`` of the
bench and of a copy of its deck at
the tighter setting, through a configuration of the same cells in build/dev
(not committed). The range runs were the deck with the range latch's cell file
and the tt model sections, run by ngspice in build/dev, without mismatch. The
range bench was a slow ramp over 300 frames until this change (59 CPU s a run
at ``reltol=1e-4``, 82 s at ``reltol=1e-5``). It now bisects the second of two
decisions, the first taken 30 mV below the threshold, so the latch comes from
the same state as on a rising input. That takes about 10 CPU s a run. The ramp
read -1.396 mV at both reltol settings, on a 0.2 mV grid, against -1.531 mV
from the bisection on a 0.06 mV grid.

Front-end offset search
-----------------------

The front end (the analog part with the DAC at code 512, the logic's pins
driven by bench sources) takes one decision per transient of 100 ns. It tracks from the operating point to
40 ns, the top plate opens at 40 ns and the latch fires at 70 ns. The
``frontend`` bench bisects the input at trim 16 in 8 steps over +-12 mV
(0.094 mV). The levels, dnl and sndr benches take the model's offset table
from the same decisions at trim words 16, 17, 18, 20, 24 and 0, in 9 steps
over +-24 mV (0.094 mV), and the levels benches search the trim word on the
model (``doc/model.rst``). Until that change the levels benches bisected the
word by decisions at zero input and kept the nearer of the two bracketing
words. All run at ``reltol=1e-5`` with ``.tran 1n``.

Tracking for 250 ns instead of 40 ns gave the same offset at trim 16 (0.9845
mV on an earlier extraction, build/dev copies of the deck). The offset search
at trim 16 was rerun on copies of the deck that ``signoff sim
signoff/slaqo.toml levels_hg --corner tt`` wrote, extracted core, tt, before
the front end held the whole analog part (``doc/failures/levels-mismatch-order.rst``;
the frontend bench read 0.047 mV after that change too):

.. list-table::
   :header-rows: 1

   * - Setting
     - Offset at trim 16
     - CPU seconds
   * - ``.tran 1n``, ``reltol=1e-5`` (the bench)
     - 0.047 mV
     - about 70
   * - ``.tran 1n``, ``reltol=1e-6``
     - 0.047 mV
     - about 115
   * - ``.tran 0.2n``, ``reltol=1e-5``
     - -0.234 mV
     - about 105
   * - ``.tran 0.05n``, ``reltol=1e-5``
     - 0.047 mV
     - about 155
   * - ``.tran 0.04n``, ``reltol=1e-5``
     - 0.047 mV
     - about 220

The bench setting agrees with a tenfold tighter ``reltol`` and with a
twentieth and a twenty-fifth of the step. The run at a fifth of the step
alone reads 0.28 mV lower: its first decision, at exactly zero input, went
high where every other setting went low, and the rest of its search followed
from there. So the trip point lies within about 0.3 mV of zero at trim 16
and one setting out of five lands on the other side of it. The same run of
the whole trim search at ``.tran 0.2n`` bracketed words 15 and 16 instead of
16 and 17, and chose word 16 as the bench did (-0.22 against +1.03 mV, where
the bench read +0.09 against -1.22 mV). The 0.28 mV shift is more than a
tenth of the ``frontend_offset`` row (0.08 mV), and it is recorded here as
found. The row reads 0.047 mV at tt, a tenth of its limit.

Offset against a known answer
-----------------------------

The offset bench (``python/slaqo/offset.py``) has a ``--planted-mv`` option
that puts a DC source in series with the positive input. At tt without
mismatch it read, in ``signoff sim`` runs of copies of the configuration in
build/dev on 2026-12-23:

============ ============ ========== ==========
Planted      before_mv    Expected   Error
============ ============ ========== ==========
none         0.0000 mV
+3 mV        3.0078 mV    3.0000 mV  0.008 mV
-3 mV        -2.9883 mV   -3.0000 mV 0.012 mV
============ ============ ========== ==========

Both read back within 0.1 mV, and the production search moved the word by
three steps each way (19 and 13 against 16). Those runs searched on a Python
table channel that stood in for the model until it was built. The same bench at
``reltol=1e-6`` on tt samples 1 and 2 gave every trip point of both decks
identical to ``reltol=1e-5``, so before_mv, after_mv, the trim word and the
conversion count did not move. The rows above for the offset bench were run
on the deck that it replaced.

Offset bench with one trip point a table word
---------------------------------------------

The offset bench now bisects one trip point for each word of the trim table,
and searches the trip points after a held 0 and after a held 1 only at the
trimmed word, to 0.0039 mV, for ``memory_mv``. Its inputs sit on the vcm
cell's level. Run on 2026-12-24 at tt on sample 1 of the extracted core
(``signoff sim signoff/slaqo.toml offset --corner tt --samples 2``, then
``python3 -m slaqo.offset`` with that run's header and netlist in build/dev
copies):

============================ =========== =========== ===========
Run                          before_mv   after_mv    memory_mv
============================ =========== =========== ===========
``reltol=1e-5``              1.2305      0.2578      -0.0039
``reltol=1e-6``              1.2305      0.2578      -0.0039
+3 mV planted                4.2383
-3 mV planted                -1.7773
============================ =========== =========== ===========

Every trip point of both decks was the same at the tighter ``reltol``, and
the trim word (17) and the conversion count (8) did not move. The planted
runs read back 3 mV within 0.008 mV each way.

Offset bench with the conversion's settle time
----------------------------------------------

The bench's latch clock is now 42 ns, low for 29 ns
(``doc/failures/offset-bench-settle.rst``). Run on 2026-12-24 at ss_cold on
sample 17 of the redrawn core's extraction (``signoff sim signoff/slaqo.toml
offset --corner ss_cold --samples 20``, then ``python3 -m slaqo.offset
--reltol 1e-6`` with that sample's header and netlist in build/lead):

============================ =========== =========== =========== ==========
Run                          before_mv   after_mv    memory_mv   trim word
============================ =========== =========== =========== ==========
``reltol=1e-5``              0.9961      -0.1348     0.0156      17
``reltol=1e-6``              0.9961      -0.1328     0.0195      17
============================ =========== =========== =========== ==========

The trimmed trip points moved by one step of the held-state search
(0.0039 mV) at the tighter ``reltol``, and the trim word and the conversion
count (8) did not move.
