Noisy DNL missed a missing code
===============================

What was seen
-------------
With bit 9 one unit light, code 511 is absent from the model's noise-free
transfer. The dnl bench ramped 32 conversions a code through the model with
the sample's comparator noise. The design review (review of the
corners-and-core landing, finding D4) found that with 0.15 to 0.2 mV of
noise code 511 still got 1 to 7 hits, so missing_codes read 0 in 9 runs out
of 9, and that at 32 hits a code the estimate alone read 0.34 LSB of DNL on
ideal weights.

Cause
-----
Noise spreads every transition over a few tenths of an LSB and fills a code
of zero width. Code density measures the noisy transfer, which belongs to
SNDR, and not the weights.

Fix
---
The dnl bench sets comparator_noise to 0 and bisects every transition of
both paths to 1/128 LSB, after a frame that leaves the comparator holding a
0 and after one that leaves it holding a 1. A code narrower than the grid is
missing, and the end codes count. In ``signoff sim signoff/slaqo.toml dnl
--corner ss_cold --samples 0 --schematic -j 1`` on a copy of the project,
the nominal sample read worst_lsb 0.008 and missing_codes 0, and with
``tests/faults/dac_bit9_short_unit.patch`` applied it read worst_lsb 1 and
missing_codes 2 (code 511 on each path). The run took 145 CPU s, of which
the model's 62,500 conversions took about 26 s.
