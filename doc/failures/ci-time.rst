Clean-clone CI over its 30 minutes
==================================

What was seen
-------------
``.ci/run`` from a clean clone must finish within 30 minutes on 8 cores. It
has not yet done so.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Clean-clone run
   * - 1
     - logic as kit transistors in every whole-circuit bench
     - 6191 s, commit f06c4eb
   * - 2
     - logic co-simulated in Icarus, range bench as a bisection
     - 5126 s, the landing run of commit 0d357b8
   * - 3
     - one kit buffer on each logic input, the levels trim word by a
       bisection of 100 ns front-end decisions, the power bench on one frame
     - 4921 s, commit 3852a1f, with two other simulations on the machine
   * - after the third
     - not an attempt at speed: the model with its parameter writer in the
       levels benches, the dnl and sndr benches, the offset bench with both
       held-decision trip points and the search on the model, the logic
       bench and the OpenROAD flow, and two more planted faults
     - 5676 s, commit ce20197, alone on the machine

Cause
-----
In the third run, ``signoff run signoff/slaqo.toml`` took 4782 s. Its rows
run in the order of the specification, and the file times of the run show
three phases:

.. list-table::
   :header-rows: 1

   * - Time into the run
     - Benches
   * - 0 to 45 minutes
     - convert at three corners (24 minutes), levels_hg and levels_lg at
       three corners each (36 to 45 minutes), then range (120 runs)
   * - 29 to 67 minutes
     - offset, 20 samples at each of three corners (about 135 CPU s a
       sample at tt)
   * - 64 to 80 minutes
     - power, one frame with the logic as transistors (16 minutes), and the
       short block benches; for most of this phase one core works

A whole-circuit microsecond still costs 87 CPU s at tt and 124 s at ss_cold
(``doc/failures/frame-cpu-time.rst``), the offset bench's 60 samples take
about as long as all whole-circuit benches together, and the power bench,
whose row comes late in the specification, runs alone at the end.

In the ce20197 run the specification rows took 3987 s and the three planted
faults 1658 s after them. Each fault runs with two cores, and the DAC fault
runs the dnl row over its 20 samples at ss_cold, so it alone takes most of
that time. The offset bench now takes about 220 CPU s a sample, since it
searches both trip points of every word (``doc/failures/comparator-memory.rst``).

What is left
------------
The row stays in ``signoff/pending``. The next steps are the DAC fault aimed
at a shorter run of the model, the offset bench's corner search at tt, which
repeats its room search, and a shorter power run.
