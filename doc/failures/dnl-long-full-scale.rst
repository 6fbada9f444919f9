DNL bench on a sample whose full scale runs long
================================================

What was seen
-------------
In the clean-clone run of commit ba26cdd the dnl bench stopped on sample 18
at ss_cold with "a conditioning frame for a held 1 did not read code 1023",
and before that counted codes 924 to 927 of the high-gain path as missing.
The other 19 samples read 0.57 LSB at worst with no missing code.

Cause
-----
The parameter writer read an input share of 0.780 on that sample, against
0.79 to 0.80 on the others, so the model's DAC weights add up to
1030.15 LSB instead of about 1024.1 LSB. The bench conditioned a held 1 with
a low-gain frame 2 LSB over vref, and its ramp ended 2 LSB past the top of
the last code on the ideal scale. With a full scale 0.6 % long, the
conditioning frame read less than 1023, and the last transitions of the
high-gain path lay past the end of the ramp, which the bench counts as
missing codes. The low share of sample 18 was not traced further.

Fix
---
The conditioning frame is 5 % over vref, and the ramp is stretched by the
DAC's full scale (the sum of the weights over 1023 LSB) when that is over 1,
so that every code that the DAC can reach lies on it. A code that the
transfer skips is still missing, and an offset that takes an end code out of
the range still counts (``tests/test_dnl.py``). On that sample's header and
netlist from the same run folder, the mended bench read 0.358 LSB and no
missing code (``python3 -m slaqo.dnl`` in build/lead/dnl18).
