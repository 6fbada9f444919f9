Planted logic fault that did not build
======================================

What was seen
-------------
The clean-clone ``.ci/run`` of commit ce20197 (2026-12-23) met every row of
``signoff/slaqo.toml``, but its faults check failed. The planted logic fault
stored each decision one bit too low, and the rebuild of the logic in the
fault's copy stopped with "port cmp connects to no cell".

Cause
-----
Written one bit too low, each decision lands on the bit that the same cycle
sets as its next trial, and that later assignment wins. No decision was then
stored at all, synthesis removed the comparator's input buffer, and the
netlist writer rightly refuses an input that drives nothing. signoff counts a
fault whose build fails as no catch.

Fix
---
The planted logic fault now stores each decision inverted, as if the
comparator's two outputs were swapped. It builds, and the logic bench reads 80
failures on the two views (a clone with the patch applied, ``make logic``,
``python3 -m slaqo.logicbench``).
