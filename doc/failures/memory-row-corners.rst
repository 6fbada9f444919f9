Decision memory row judged at tt alone
======================================

What was seen
-------------
In the clean-clone run of commit 334b0b0 the ``decision_memory`` row held 20
values, all at tt, although the offset bench that prints ``memory_mv`` ran
every sample at every corner for ``offset_trimmed``.

Cause
-----
A row with ``samples`` runs its mismatch sample at the typical corner unless
it lists its corners. The locked offset rows list all three, and the
project's own row did not.

Fix
---
The row lists tt, ss_cold and ff_hot. The offset bench's runs are shared
with ``offset_trimmed``, so it costs no simulation. The clean-clone run of
commit 3039424 judged 60 values: -0.008 to -0.004 mV at tt, -0.020 to 0 mV
at ss_cold and -0.004 to +0.004 mV at ff_hot, against 0.05 mV.
