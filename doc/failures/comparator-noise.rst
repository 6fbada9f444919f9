Comparator noise above 0.3 mV rms
=================================

What was seen
-------------
``signoff sim signoff/slaqo.toml noise --corner tt`` (85 C) printed
``input_mv = 0.362`` against the row's 0.3 mV: the preamplifier's share is
0.319 mV rms and the latch's kT/C estimate 0.172 mV rms, through a
preamplifier gain of 5.77 (same run's log).

Cause
-----
The first-cut preamplifier was sized for settling (output time constant below
2.5 ns) and offset, not for noise. With 31 kohm rhigh loads and about 50 fF on
each output its noise bandwidth is near 2 GHz, so the integrated kT/C-like
output noise of the loads and the pair, divided by a gain of only 5.8, lands
above the budget by itself.

Fix
---
Not made yet; the row is listed in ``signoff/pending`` with this figure. The
directions, to be weighed against the settling row and the supply budget:
a higher preamp gain (larger load or gm/Id of the pair at the same tail),
which also shrinks the latch's referred share; or a band limit on the preamp
output sized to the 29 ns from the trial edge to the latch edge.
