Reset released without a synchroniser
=====================================

What was seen
-------------
rst_n was called asynchronous, but it reached every flip-flop directly, and
the constraints assumed that it rises 2 to 10 ns after a rising edge (design
review, D13). A release near an edge could leave part of the logic in reset
for one cycle more than the rest.

Fix
---
rst_n now clears two flip-flops (``reset_sync1``, ``reset_sync2``) at once,
and the second one's output resets the rest of the logic and gates the latch
clock. The release reaches the logic just after the second rising edge. The
SDC cuts every path from rst_n, and the recovery and removal of the
synchronised reset are timed from the rising edge. The path from
``reset_sync2`` to latch is cut too, because the release comes in the high
phase of clk, where the latch clock is held low.

``tests/logic/tb_sar_logic.sv`` asserts reset at eight phases of cycle 7 of a
frame and releases it at the same eighths of a period after an edge. The
outputs are at their reset values in reset, and the first frame after the
release is the same at every phase, sampled after every edge. With start held
high through the release, the first frame begins on the fourth edge. The
testbench reads 7 failures with a one-stage synchroniser
(``tests/logic/bug_one_stage_sync.patch``). The decks release rst_n at 40 ns
and raise start at 150 ns, so start is registered at 187.5 ns and the first
frame still begins at 250 ns. ``signoff sim signoff/slaqo.toml convert
--corner tt`` gave the same six words before and after the change (256, 512,
768, 256 LG, 64 and 1023 LG), with every valid and ts edge within 20 ps.
