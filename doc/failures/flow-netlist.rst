Flow routed another netlist
===========================

What was seen
-------------
``make flow`` synthesised the RTL again inside ORFS (17 mux2, 12 o21ai,
4 a221oi), while the benches simulate the netlist of ``make logic``
(13 mux2, 3 o21ai, 17 a21oi), and both corners were timed with one
parasitics file at nominal RC (design review, D14).

Cause
-----
The flow's configuration named the RTL. Fed the netlist alone, ORFS still
resized cells, buffered five nets over the fanout limit of 8, cloned the
clock inverters and moved the tie cell, so the routed cells again differed.

Fix
---
The flow takes ``build/logic/sar_logic.v`` through ``SYNTH_NETLIST_FILES``.
Every cell and every data net is do-not-touch from synthesis on, except the
cells on a clock net during clock-tree synthesis, and the repair steps are
skipped. ``flow/run.py`` matches the routed netlist to the simulated one by
name and type and fails on any other cell than clock-tree buffers and
physical-only cells. Renamed copies of the clock inverters count as the
simulated inverter. The five fanout violations stay, because the kit's slew
and capacitance limits hold on every pin. The timing run now prints the pins
over each of the three limits and fails on any slew or capacitance one.

The platform has one OpenRCX rule set, so the slow corner is timed at the
platform's nominal extraction scaled by the kit's ratios of maximum over
nominal total capacitance and resistance, and the fast corner by its
minimum over nominal ratios.
