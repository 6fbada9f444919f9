CPU time of a whole-circuit frame
=================================

``make frame-time`` simulates reset, start and one conversion (vin_hg
0.4 LSB past vref/2) on the whole circuit, 1.3 us of simulated time, with the
logic as the kit's standard-cell transistors, ``.tran 0.1n``, gear,
``reltol=1e-4`` and KLU, one ngspice thread. It reports the CPU seconds of the
ngspice child.

Run on 2026-12-22 on the development machine (``make frame-time``):

======== ================ ===================
corner   CPU seconds      per simulated us
======== ================ ===================
tt       516.9            about 400
ss_cold  520.8            about 400
======== ================ ===================

What follows from it
--------------------
- One frame costs close to 7 CPU minutes. The convert bench (six frames,
  6.3 us) takes about 42 CPU minutes a corner, and each levels bench (pedestal
  and six levels, 7.3 us) about 50, so whole-circuit transients dominate the
  sign-off run. On 8 cores they run side by side; on 2 cores the run does not
  fit the 30 minutes that CI aims at.
- A trim search on transistors of 11 to 18 frames would take 77 to 126 CPU
  minutes, which is why the search runs on the front-end offset table and one
  whole-circuit transient converts the pedestal and six levels (review case R6).
- Most of the cost is the logic's transistors: the logic alone takes about
  240 s per simulated microsecond (see ``doc/failures/logic-timestep.rst``).
