Offset bench clock shorter than a conversion's settle time
===========================================================

What was seen
-------------
In the clean-clone run of commit 29ca2a5, the first on the redrawn core,
the offset bench read memory_mv of -0.164 mV on sample 17 at ss_cold, and
-0.10 and -0.066 mV on samples 15 and 12, against 0.05 mV. At tt and ff_hot
every sample stayed within 0.04 mV.

Cause
-----
It was not the held decision. On sample 17 the trip point after a held 0
read +0.006 mV when the 0 had been forced by an input 5 mV below the search
window, and -0.15 mV when it came from a search level a few tenths of a
millivolt below the trip point. The bench's latch clock was low for only
12 ns, and the redrawn core's preamplifier outputs carry about 75 fF of
wiring each against 30 fF before, so part of the 5 mV overdrive was still
on them at the next decision. Twenty settling cycles after the trim change
instead of six gave the same trip points, so the trim reference was not
the cause. The schematic core, run with the same deck on samples 12, 15 and
17, read 0 to 0.004 mV.

Fix
---
The bench's latch clock is now low for 29 ns, the time from a trial edge
to the latch edge in a conversion, and high for 12 ns (42 ns a cycle). On
sample 17 at ss_cold the extracted core then reads -0.174 mV after a held 0
and -0.162 mV after a held 1, a memory of +0.012 mV. The bench takes about
1.7 times as long. The recorded logs in tests/cases keep the 25 ns clock
that they ran with, and the tests read them with it.

The runs are in build/lead/mem (not committed): the whole offset bench with
the run's header and netlist through ``python3 -m slaqo.offset``, with the
settling count and the clock set by small wrappers.
