DAC weights read away from balance
==================================

What was seen
-------------
The first weight deck sampled one mid-scale input and stepped through every
bit's carry from there. At tt on the schematic core, with no mismatch, it
read bit 8 0.31 LSB heavy and bit 9 0.36 LSB heavy, where the array is exactly
binary. The error grew with the distance of the top plate from balance: 0.008
LSB at 19 mV, 0.07 LSB at 78 mV and 0.21 LSB at 166 mV (build/dev runs of
2026-12-23).

Cause
-----
A carry moves the top plate by one unit, and the deck turns that step into
input volts through the input's share, read at balance. Far from balance one
side of the preamplifier's PMOS pair is off and its gate capacitance falls,
so the same charge moves the plate further. A conversion meets each decision
at balance, so that is where the weights must be read. The latch also fired
during the first version's readings, and its kickback moved the floating
plate by a different amount after each decision.

Fix
---
Each carry is now taken with its own input, sampled half an LSB below the
upper code, so the plate stays within half a unit of balance, and the latch
stays in reset through the deck. The same schematic run then read every
weight 0.06 % above binary, the same ratio for every bit, which is a gain of
the whole array and no DNL (``doc/model.rst``).
