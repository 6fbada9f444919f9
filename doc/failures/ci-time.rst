Clean-clone CI over its 30 minutes
==================================

What was seen
-------------
``.ci/run`` from a clean clone was aimed at 30 minutes on 8 cores, and then
at 60 minutes once the model, its benches and the planted faults were in. It
has not yet met either.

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
   * - 4
     - the power bench first (the specification's rows now run longest
       first), the DAC faults aimed at the nominal sample, one trip point a
       table word in the offset bench. Added in the same change: the room
       trim table in the levels benches, the memory deck in every parameter
       writer, the hold bench and the bit 9 fault
     - 4315 s, commit 334b0b0, alone on the machine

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

In the run of commit 334b0b0 the rows took 3912 s and the four faults
340 s. The run folders' file times give about 30,500 CPU seconds of
simulation in the rows: offset 9560 s (60 runs), levels_hg and levels_lg
10,700 s (6 runs of about 30 minutes each under a full machine), dnl 4750 s
(23 runs), convert 2250 s, power 1460 s, range 570 s and sndr 480 s. That is
about 64 minutes of eight busy cores, so no order of the rows brings this
run within 60 minutes. The levels runs started 32 minutes in, after the
offset and dnl rows that the specification lists first, and ran to the end.

What is left
------------
The row stays in ``signoff/pending``. The remaining levers are CPU, not
order: the levels benches' parameter runs (weights, two offset tables, noise,
memory and range before each whole-circuit transient), the offset bench's
six settling cycles at each table word, and the memory deck's window, which
searches +-4 mV where the held-state trip points lie within a few tenths of
a millivolt of the single one.

Redrawn core
------------
The clean-clone run of commit ba26cdd took about 71 minutes: the
specification rows 3608 s and the four faults 354 s, with pytest, the logic
bench and the comparator configuration before them. The offset bench's latch
clock went from 25 to 42 ns in that commit (``offset-bench-settle.rst``),
which makes its 60 runs about 1.7 times as long, and the 60 offset runs still
finished within the first 20 minutes, beside the dnl runs. The 45 minutes
that the redrawn core's issue asks for are not reached, and the row stays
pending.

The run of commit e419945, which mends the dnl bench, took 4423 s (74
minutes): the specification rows 3957 s and the faults 367 s.
