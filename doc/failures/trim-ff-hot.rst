Trimmed offset outside 1.2 mV at ff_hot
=======================================

What was seen
-------------
The offset bench finds each mismatch sample's trim word at 27 C and 1.2 V
and then holds it at the corner (review case S1). Run with
``signoff sim signoff/slaqo.toml offset --corner ff_hot`` on 2026-12-22
(20 samples, gear integration), 6 of 20 samples end outside 1.2 mV, the worst
at -2.68 mV (sample 12). tt (all within 0.37 mV) and ss_cold (all within
1.07 mV) held in the clean-clone CI run of the same day (commit 6d7715c).

Read from the run logs: at 27 C and 1.2 V on the ff process, the step
between trim codes 15 and 16 (the carry into bit 4) is 2.0 to 2.5 mV in
samples 1, 4, 9 and 12, against about 0.8 mV between other codes, so a sample
whose offset falls in that gap keeps up to 1.2 mV at room already. The words
found at room then move by up to another 1.5 mV at 85 C and 1.32 V.

Cause
-----
Not found yet. A static sweep of the trim DAC alone without mismatch (its
outputs held at 0.3 V, codes 12 to 20, run by hand in build/dev, not
committed) gives an even differential current step: 158 nA a code on the ff
process at 27 C and 1.2 V (158 nA at tt), with no gap at the carry into bit 4.
So the wide step at that carry comes with mismatch, which this sweep did not
include. The same sweep at ff_hot (85 C, 1.32 V) gives 181 nA a code, 14 %
more current than at 27 C; whether the preamplifier's gm moves with it, which
keeps the step flat at the input, has not been simulated yet.

Fix
---
Not made yet; the row is listed in ``signoff/pending`` with this figure. The
next steps are the same static sweep over the mismatch samples that miss,
and the preamplifier's gm at 27 C and at ff_hot, to separate the two.

A second finding of the same work: the CI run's ff_hot sample 15 stopped with
"timestep too small" at 1.6 ns, under the default trapezoidal integration. The
deck now uses gear integration, as the whole-circuit decks do, and the rerun
above finished all 20 samples.
