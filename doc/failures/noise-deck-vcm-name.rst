Noise deck stopped beside the vcm cell
======================================

What was seen
-------------
The parameter writer runs the project's noise deck with the whole analog
netlist included, and ngspice stopped on it with "Undefined parameter [vcm]"
(``signoff sim signoff/slaqo.toml dnl --corner ss_cold``, 2026-12-23). The
same deck runs in the noise bench, where only the comparator and the bias
cell are included.

Cause
-----
The deck's input level was ``.param vcm=0.4``. With the ``vcm`` subcircuit
in the same netlist, ngspice no longer substitutes a parameter of that name.

Fix
---
The parameter is ``vcm_level``, with a comment that says why.
