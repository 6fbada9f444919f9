Comparator trip point follows the held decision
===============================================

What was seen
-------------
A first cut of a faster offset bench, which takes many decisions in one
transient, read offsets 0.09 to 0.13 mV away from the landed bench on three
of five samples at tt. Both benches found the same trim word on four of the
five samples and the same untrimmed offset on all five.

What was run
------------
Copies of the offset deck on the extracted core, in build/dev (not
committed), on 2026-12-23. Each trip point was searched with the comparator's
output latch holding a known decision, set by a decision at +-5 mV in the
cycle before.

.. list-table::
   :header-rows: 1

   * - tt sample
     - Trip point after a 0
     - Trip point after a 1
   * - 1 (code 17)
     - -0.570 mV
     - -0.398 mV
   * - 2
     - -0.367 mV
     - -0.195 mV
   * - 3
     - -0.180 mV
     - 0.055 mV
   * - 4
     - -0.352 mV
     - -0.117 mV
   * - 5
     - -0.461 mV
     - -0.242 mV

Over 20 samples at each corner the trip point after a 1 was higher than after
a 0 on every sample, by 0.16 to 0.28 mV at tt, 0.09 to 0.22 mV at ss_cold and
0.22 to 0.31 mV at ff_hot. The gap was the same with clock periods of 20, 60
and 300 ns, so it is not a decaying kickback. Every trip point of the 60
samples stayed within 0.92 mV, inside the 1.2 mV of offset_trimmed.

Cause
-----
The set-reset latch that holds cmp and cmpb was a pair of NOR gates driven
straight from the StrongARM outputs oa and ob. The input NMOS of a NOR gate
draws 0.305 fC of gate charge with its output low and 0.284 fC with it high
(design review, "Review of the corners-and-core landing", finding D1), so the
held state loaded one StrongARM output more than the other while it decided.

The landed offset bench sets the output latch with one decision at the
input under test and then takes its decision. Its figure is therefore the
trip point of whichever state that first decision left, which is one of the
two above, and not a defined one.

Fix
---
Matched inverters (1u/0.5u, the size of the output buffers) now buffer oa and
ob into oab and obb, and a NAND set-reset latch follows them, as in the range
latch. Both StrongARM outputs see one inverter gate in the same state whatever
decision is held. oab and obb rest high while the StrongARM is reset, oa
rising sets hq, and the output buffers are unchanged, so cmp is still high
when inp is above inn and holds through the reset. A six-cycle transient at tt
with inputs of +-5 mV confirmed both. In the drawn core the NAND gate that oa
sets lies on the left of the centre line with its output hq, so cmpb is now
drawn on the left and cmp on the right.

The offset bench (``python/slaqo/offset.py``) searches both trip points
of every word, one with the output latch holding a 0 and one holding a 1,
and reports their mean. Each decision serves as the held state of the next
test where it can, and a set decision 5 mV past the search's bound is spent
only where it cannot. A scratch copy with a set decision before every test
gave the same bounds on tt sample 1 for words 16 and 17 (build/dev runs of
2026-12-23). With the NOR latch, on the two samples run at each corner the gap
was 0.12 to 0.23 mV, and the nominal core reads exactly 0.098 mV either side of its mean.

Results
-------
The gap is the trip point after a held 1 less the trip point after a held 0,
at trim 16 without mismatch. It was found by a scratch deck in build/dev/A
(not committed) built with the offset bench's deck functions: bias and
comparator, both inputs at 0.4 V through 1 kohm, a 25 ns latch clock,
reltol=1e-5, and 17 bisection steps over +-20 mV after each held state, a
resolution of 0.0003 mV. The extracted rows use the netlist that
``signoff sim signoff/slaqo.toml latch --corner tt`` simulated. The runs are
of 2026-12-24.

.. list-table:: Gap in mV
   :header-rows: 1

   * - Netlist
     - tt
     - ss_cold
     - ff_hot
   * - Schematic, NOR latch
     - +0.0858
     - +0.0601
     - +0.1422
   * - Schematic, NAND latch
     - +0.0021
     - 0.0000
     - +0.0018
   * - Extracted, NAND latch
     - -0.0040
     - -0.0085
     - 0.0000

Four mismatch samples at tt on the extraction (ngspice seeds 1 to 4), whose
trip points lay between -1.86 and +1.24 mV, gave gaps of -0.0040 to -0.0061
mV. The decision_memory row (within 0.05 mV over 20 samples at every corner)
has not been run on this latch.

The latch bench at ss_cold (``signoff sim signoff/slaqo.toml latch --corner
ss_cold -j 1``) decides in 1.86 ns on the schematic against 1.73 ns with the
NOR latch, and in 3.24 ns on the extraction against 2.79 ns in the clean-clone
run of ce20197, inside the 8 ns stretch limit. The bench gave the same within
0.01 ns with its inputs at 0.4 V and at the vcm cell's output.
``signoff run signoff/comparator.toml`` ends SIGNOFF PASS with 159 devices and
17 ports matched in LVS (155 before), preamp_gain 5.69 to 6.09, and the
planted reset net fault refused by LVS. The core is 2 um taller, 40.84 x
171.87 um.

``layout/couplings.py`` does not list oab and obb as a mirrored pair yet, so
it prints their couplings to xa and oa as mismatches. Side by side they agree
within 0.001 fF (xa to oab 2.471 fF, xb to obb 2.470 fF, oa to oab and ob to
obb 2.285 fF each).
