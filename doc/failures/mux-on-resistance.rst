Path mux on-resistance at ss_cold
=================================

What was seen
-------------
In the clean-clone CI run of 2026-12-22 (commit 6d7715c), the sampler
on-resistance sweep (``sampler_ron``) printed ``mux_kohm = 5.874`` at ss_cold
against the 2 kohm of the tracking budget; tt gave 1.008 kohm and ff_hot
0.187 kohm. The top-plate switch (0.381 kohm) and the bit 9 time constant
(4.21 ns against 6 ns) held at ss_cold.

Cause
-----
Each path is a T-switch of two transmission gates of 20 um at L = 0.5 um.
At ss_cold and 1.08 V, the threshold of both devices at 0.5 um still leaves
little overdrive for an input near mid-rail, the same dead band that review
case R7 found for minimum length, only narrower. The first cut chose the
length at tt.

Attempts, each a run of the ss_cold ``sampler_ron`` deck on a copy of the
sampler with other mux TG sizes (build/dev, not committed), printing
mux_kohm: the first cut (L = 0.5 um, NMOS 20 um, PMOS 40 um) is 0.13 kohm at
vin 0 V and 5.87 kohm at 0.70 to 0.72 V, where the NMOS is off and the PMOS
alone conducts with little overdrive. L = 1 um with 40 um gave 4.55 kohm,
L = 1 um with 60 um 3.61 kohm, and L = 2 um with 80 um 2.89 kohm. L = 0.5 um
with 60 um gave 6.12 kohm, higher than at 20 um, which is not explained yet
and makes the deck's measurement itself the first thing to check.

Fix
---
Not made yet; the row is listed in ``signoff/pending`` with this figure. The
kit's threshold falls with length (the architecture's table of threshold
against length), so the mux devices move to a longer channel, with the width
raised to keep the resistance, or to a bootstrapped gate. The change is to be
checked with ``sampler_ron`` at ss_cold first and then with ``convert``,
whose tracking time constant it sets.
