Top-plate droop in hold at fast, hot and low supply
===================================================

What was seen
-------------
The first trials of an input near full scale take the top plate about vref/2
below vcm. With vcm at vdda/3 that is 0.36 V at 1.08 V, so the top plate sat
near 10 mV for the bit 9 trial. It also dips 0.1 to 0.3 V below vss for about
a nanosecond when the bottom plates change over at the sampling instant,
because bit 9's plate floats until its vref switch is on while the vss
switches of the other bits already pull. The off top-plate switch, gate at
vss, conducts there, most of all at ff and 85 C (99 nA with the top plate at
0 V), and the top plate rises while the bits are decided, so the input reads
low.

The hold bench (``benches/hold.sp``) reads this droop. It steps the DAC
through the SAR codes of each input from code 512, as the logic loads it, then
lets the bottom plates track the input again with the top plate still open and
repeats the changeover of the sampling instant. It prints the change of top
minus ref between the two samples, ten bit cycles and one changeover apart,
referred to the input through the array's attenuation. A positive figure reads
the input low. The design as it stood read the figures below (mV, schematic
netlists). They were run with the original cells through copies of the
bench's composed deck in ``build/dev/B/exp``, because ``signoff sim`` takes
the cells of the work tree.

======= ======= ======= ======= ===============
Input   tt      ss_cold ff_hot  ff_hot, 1.08 V
======= ======= ======= ======= ===============
0.8 V   +0.586  +0.104  +0.896  +4.078
0.795 V +0.515  +0.075  +0.791  +3.633
0.78 V  +0.352  +0.017  +0.550  +2.554
0 V     -0.021  -0.062  -0.147  -0.186
======= ======= ======= ======= ===============

The limit is 0.39 mV either way, so the row failed at tt, ff_hot and ff_hot
with 1.08 V.

Cause
-----
The top-plate switch was drawn at L = 0.5 um. In this process the threshold
falls with length, so the off switch leaked most where the top plate came
nearest to vss. That happens at the lowest supply, where vdda/3 puts vcm
lowest, and leakage is worst at ff and 85 C.

Fix
---
Two changes, each worth a factor of 5 to 8 in the leak:

- The top-plate and reference switches are drawn at the minimum length
  (0.13 um). At ff and 85 C with 0.36 V across it and its gate and source at
  vss, an 8 um switch leaks 12 nA at L = 0.13 um against 99 nA at
  L = 0.5 um. The reference switch keeps its width ratio (2.1 um against
  8 um), so both still inject in proportion, and the front-end offset stayed
  within 0.25 mV without retuning.
- vcm is 2/5 of vdda (0.432 V at 1.08 V, 0.48 V at 1.2 V, 0.528 V at
  1.32 V), from five equal rhigh strips. An operating point at res_typ and
  1.2 V read 0.480 V and 3.0 uA, the budget of the old divider. The top plate
  then stays near 90 mV during the bit 9 trial at 1.08 V.

vcm was not raised further, because every millivolt of vcm is about a
millivolt of headroom lost by the preamplifier's PMOS tail at ss_cold and
1.08 V. vcm alone was not enough: with the switch at L = 0.5 um, a fixed vcm
of 0.44 V still read +0.47 mV at ff_hot and 1.08 V, in an earlier version of
the bench that left the changeover out of its window.

Figures after the fix
---------------------
Hold, from ``signoff sim signoff/slaqo.toml hold --corner tt,ss_cold,ff_hot
--schematic -j 1 --out build/dev/B/hold`` (mV):

========= ======= ======= ======= ===============
Input     tt      ss_cold ff_hot  ff_hot, 1.08 V
========= ======= ======= ======= ===============
0.8 V     +0.025  -0.065  +0.045  +0.103
0.795 V   +0.024  -0.061  +0.031  +0.083
0.78 V    +0.023  -0.055  +0.012  +0.048
0 V       -0.043  -0.076  -0.209  -0.222
droop_mv  -0.043  -0.076  -0.209  -0.222
========= ======= ======= ======= ===============

At ff_hot the largest drift now comes from a 0 V input and not from the leak.
There the top plate holds within 0.01 mV, and the reference side rises while
the preamplifier's tail recovers from the saturating first trials.

The other figures that the change could move:

=========================================== ===================================================
Figure                                      Value
=========================================== ===================================================
frontend offset at trim 16                  -0.141 mV (tt), -0.234 mV (ss_cold), +0.141 mV (ff_hot)
sampler at ss_cold                          top 0.412 kohm, mux 1.49 kohm, bit 9 time constant 4.21 ns
convert at ss_cold                          tail_vds_mv 173.1, error_lsb 0, settle_mv 0.0067, vcm_err_mv 27.0
full-scale low-gain words at ff_hot_low     998, 1017 and 1023 for 0.78, 0.795 and 0.8 V, 0 LSB
=========================================== ===================================================

The frontend figures come from ``signoff sim signoff/slaqo.toml frontend
--corner tt,ss_cold,ff_hot --schematic``, and the sampler figures from
``sampler_ron`` at ss_cold. That bench first drove vcm at vdda/3 itself, so
its ``top_kohm`` was taken at 0.36 V. It now sets the top plate's source to
the vcm cell's own level, and ``signoff sim signoff/slaqo.toml sampler_ron
--corner tt,ss_cold,ff_hot`` read top_kohm 0.30, 0.86 and 0.19 kohm at 0.480,
0.432 and 0.528 V, against 2 kohm.

The convert run at ss_cold used the deck that ``signoff sim ... convert
--corner ss_cold --schematic`` composes, run by ngspice in
``build/dev/B/convert_ss_2fifths`` with the tail probe renamed to
``xdut.xanalog.xcore.xpreamp.tail``. The deck probes the tail by its flat name
in the drawn core's extraction, so the schematic run of ``signoff sim`` fails
for lack of that vector. The full-scale words come from the crossing runner
(``doc/crossings.rst``). Every run used the schematic netlists in ``cells/``.
