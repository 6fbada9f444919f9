Whole-circuit frame over its CPU budget
=======================================

What was seen
-------------
One co-simulated whole-circuit frame (``make frame-time``, 1.3 us at ss_cold)
must take at most 60 CPU seconds at the benches' own step and ``reltol``. It
took 280 s when the logic was first co-simulated, and it still takes about
160 s.

What was run
------------
Copies of the ss_cold frame deck that ``make frame-time`` writes, each timed
with ``time`` and ``rusage all`` in a scratch folder on 2026-12-23, analog
blocks as schematics, one thread, other simulations on the machine.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Setting
     - CPU seconds
     - Accepted points
   * - logic as transistors
     - ``.tran 0.1n``, gear, ``reltol=1e-5``
     - about 1400 (1052 per us at tt)
     -
   * - 1, logic co-simulated, loads at its pins
     - ``.tran 1n``, gear, ``reltol=1e-5``
     - 211
     - 6678
   * - 2, one kit buffer on each logic input, word pins bridged
     - ``.tran 1n``, gear, ``reltol=1e-5``
     - 161
     - 6895
   * - 3a, as 2
     - ``.tran 2n``, gear, ``reltol=1e-5``
     - 159
     - 6469
   * - 3b, as 2
     - ``.tran 1n``, trapezoidal, ``reltol=1e-5``
     - 133
     - 5504
   * - 3c, as 2
     - ``.tran 1n``, gear, ``reltol=1e-4``
     - 111
     - 3793

Cause
-----
Loading the device equations takes 89 % of the time, and most of it is the
PSP transistors: 442 of them in attempt 2 (175 in the sampler, 150 in the
comparator core, 84 at the logic's pins). Three quarters of the time points
fall within 3 ns after the clock edges, where the DAC switches, the latch
regenerates and each logic event restarts the integration with a small step,
so a longer largest step gains little (attempt 3a).

What was kept
-------------
Attempt 2 is kept, because the buffers are a sound design choice of their
own (``doc/logic_views.rst``). Attempts 3b and 3c are not. ``reltol=1e-4``
moved a comparator decision on the core bench by 0.25 mV
(``doc/convergence.rst``), and trapezoidal integration would need every
whole-circuit decision shown converged again for 17 %. The frame stays over
its budget and is listed in ``signoff/pending`` with its figure.
