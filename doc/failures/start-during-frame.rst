Start pulse lost during a frame
===============================

What was seen
-------------
A one-cycle start registered in cycles 0 to 14 of a running frame gave no
frame and no flag (design review, D12). The datasheet promised a frame at the
next edge.

Cause
-----
The frame counter looked at the registered start only when idle or in
cycle 15, and nothing held a start that came earlier.

Fix
---
A rising start that cannot begin a frame at once sets a request flip-flop,
and the frame after the current one begins on it. The request is taken from
the rising edge of the registered start, so a start held high raises none,
and back-to-back frames and the frame count after dropping start are as
before. ``tests/logic/tb_sar_logic.sv`` pulses start in every cycle 0 to 15
of a frame on the RTL and the gates, and each pulse gives exactly one more
frame, 16 cycles after the one in flight, with its word. Two pulses in one
frame give one frame. The testbench reads 34 failures on the RTL with the
request removed (``tests/logic/bug_lost_start.patch``).
