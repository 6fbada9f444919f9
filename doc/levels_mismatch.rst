Levels over mismatch
====================

``make levels-mismatch`` converts the pedestal and the six levels of each
path after trim on the whole circuit, at ss_cold and ff_hot, on the nominal
circuit and on five mismatch samples, with the drawn core extracted. It runs
outside CI, because it is 24 whole-circuit runs of about 20 CPU minutes each.

It was run once, whole, on commit 7f6ba58 (2026-12-23, ``make
levels-mismatch LEVELS_JOBS=3`` in a clean clone, 16:40 to 18:19 with other
simulations on the machine). At that commit the levels benches found the trim
word by a bisection of front-end decisions and kept the bracketing word of
the smaller offset. The model, and with it the search on the model and the
rows model_hg and model_lg, came later, so the run ended with those two rows
not measured, and make returned 1 for that reason alone.

The largest code error of the six levels (``error_lsb``, at most 3 LSB) and
the trim word:

.. list-table::
   :header-rows: 1

   * - Run
     - levels_hg ss_cold
     - levels_lg ss_cold
     - levels_hg ff_hot
     - levels_lg ff_hot
   * - nominal
     - 1 (word 16)
     - 1 (16)
     - 1 (16)
     - 1 (16)
   * - sample 1
     - 0 (17)
     - 1 (17)
     - 1 (17)
     - 1 (17)
   * - sample 2
     - 1 (17)
     - 1 (17)
     - 1 (16)
     - 1 (16)
   * - sample 3
     - 1 (16)
     - 1 (16)
     - 1 (15)
     - 1 (15)
   * - sample 4
     - 1 (17)
     - 1 (17)
     - 1 (17)
     - 1 (17)
   * - sample 5
     - 1 (17)
     - 1 (17)
     - 2 (18)
     - 2 (18)

Every level of every sample converts within 2 LSB, inside the 3 LSB of the
levels rows. The front-end offset left at the chosen word was -0.53 to +0.47
mV at ss_cold and -0.47 to +0.66 mV at ff_hot. Both paths of one sample chose
the same word, because they share the comparator and the DAC. The worst
sample, 5 at ff_hot, needed word 18, two steps from mid code.
