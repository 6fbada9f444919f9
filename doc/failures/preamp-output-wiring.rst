Preamplifier output wiring on the redrawn core
==============================================

What was seen
-------------
The clean-clone run of commit 29ca2a5, the first on the redrawn core, read
settle_mv = 0.1045 mV in the convert bench at ss_cold, against 0.1 mV
(0.0058 mV on the core drawn before). The offset bench's trip points also
kept part of the previous decision's overdrive (``offset-bench-settle.rst``).

Cause
-----
Each preamplifier output carried 75 fF of wiring in the extraction, against
30 fF before: 30.5 fF between outp and outn and 26 fF on vss. The unit row
is 75 um wide, and the two output lanes along it ran 0.5 um apart between
two vss shields. The coupling between the outputs counts twice for a
differential step, so the output time constant grew by about half.

Fix
---
The two lanes along the unit row now run 1.8 um apart with no shield. They
still change places at the centre line, so each output sees the same
neighbours. outp and outn carry 45.6 and 45.8 fF, of which 15.4 fF between
them and 10 fF on vss (``signoff extract``). The matching bench reads
0.12 fF for the largest mirrored coupling difference.
