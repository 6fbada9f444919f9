Front end and whole circuit drew different mismatch
===================================================

What was seen
-------------
``signoff sim signoff/slaqo.toml levels_hg --corner ss_cold --samples 5``
read 0, 1, 1, 1 and 3 LSB on its five samples. Sample 5 converted every
level 3 LSB low although its front end had measured a trimmed offset of
+0.47 mV (0.6 LSB) at the chosen word.

Cause
-----
ngspice hands out the mismatch draws of a seed in the order in which the
devices are expanded, not by their names. Two small decks with the same seed
(build/dev) showed it: a transistor alone and the first of two transistors
read the same current. The front-end deck placed sampler, DAC array,
comparator, bias, vcm and decoupling at its top level, while the
whole-circuit deck places ``slaqo_analog``, which starts with the range
latch. Every device therefore drew another value in the two decks of one
sample, and the trim word was found for another comparator than the one that
converted. At the nominal corners there is no mismatch, so nothing showed.

Fix
---
The front-end deck places ``slaqo_analog`` itself, as its first device,
with the range latch held in reset and the logic's pins driven by bench
sources, so its devices come in the same order as under ``xdut`` in the
whole-circuit decks. ``tests/test_levels.py`` checks that order. The frontend
bench read 0.047 mV at tt before and after the change. The five-sample run
has not been repeated since the fix.
