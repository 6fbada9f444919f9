Comparator trip point follows the held decision
===============================================

What was seen
-------------
A first cut of a faster offset bench, which takes many decisions in one
transient, read offsets 0.09 to 0.13 mV away from the landed bench on three
of five samples at tt. Both benches found the same trim word on four of the
five samples and the same untrimmed offset on all five.

What was run
------------
Copies of the offset deck on the extracted core, in build/dev (not
committed), on 2026-12-23. Each trip point was searched with the comparator's
output latch holding a known decision, set by a decision at +-5 mV in the
cycle before.

.. list-table::
   :header-rows: 1

   * - tt sample
     - Trip point after a 0
     - Trip point after a 1
   * - 1 (code 17)
     - -0.570 mV
     - -0.398 mV
   * - 2
     - -0.367 mV
     - -0.195 mV
   * - 3
     - -0.180 mV
     - 0.055 mV
   * - 4
     - -0.352 mV
     - -0.117 mV
   * - 5
     - -0.461 mV
     - -0.242 mV

Over 20 samples at each corner the trip point after a 1 was higher than after
a 0 on every sample, by 0.16 to 0.28 mV at tt, 0.09 to 0.22 mV at ss_cold and
0.22 to 0.31 mV at ff_hot. The gap was the same with clock periods of 20, 60
and 300 ns, so it is not a decaying kickback. It has not been traced to a
device. Every trip point of the 60 samples stayed within 0.92 mV, inside the
1.2 mV of offset_trimmed.

Cause
-----
The landed offset bench sets the output latch with one decision at the
input under test and then takes its decision. Its figure is therefore the
trip point of whichever state that first decision left, which is one of the
two above, and not a defined one.

Fix
---
The offset bench (``python/slaqo/offset.py``) now searches both trip points
of every word, one with the output latch holding a 0 and one holding a 1,
and reports their mean. Each decision serves as the held state of the next
test where it can, and a set decision 5 mV past the search's bound is spent
only where it cannot. A scratch copy with a set decision before every test
gave the same bounds on tt sample 1 for words 16 and 17 (build/dev runs of
2026-12-23). On the two samples run at each corner the gap was 0.12 to 0.23
mV, and the nominal core reads exactly 0.098 mV either side of its mean. In a
conversion every decision's trip point moves with the previous bit's
decision by the same amount, which is a quarter to two fifths of an LSB. The
model leaves it out.
