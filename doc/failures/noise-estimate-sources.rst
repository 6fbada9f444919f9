Noise estimate counted the bench and missed the sampling
========================================================

What was seen
-------------
The noise deck drove the core through 1 kohm source resistors, whose
thermal noise made about 18 % of the preamplifier's output noise power,
while no share held the kT/C frozen on the top plate and on the reference
capacitor when the sampling switches open (review finding D10). On the
extracted core of commit e57633c at 85 C the old deck printed 0.2135 mV at
tt, 0.2147 mV at ss_cold and 0.2166 mV at ff_hot.

Cause
-----
A source resistor is a bench convenience with no counterpart in the
converter, where in hold each comparator input sees only a capacitance: the
top plate of the capdac array on one side and the reference capacitor on
the other. The sampled kT/C of those capacitances is a noise of its own,
drawn once a conversion, and the model had only the comparator's noise,
drawn at each decision.

Fix
---
The deck now instantiates the capdac cell, with the reference capacitor on
the core's positive input and the top plate on its negative input, as in
the converter, and biases both plates at vcm through 300 Mohm resistors
with ``noisy=0``. It reads each plate's capacitance with an ``.ac`` current
probe and prints the sampling share, sqrt(kT/C_top + kT/C_ref), beside the
preamplifier and latch shares, with ``input_mv`` as the root sum of squares
of the three. The model has a new parameter, ``sampling_noise``, drawn once
a sample in the sampler, and the parameter writer fills it from the
sampling share, while ``comparator_noise`` takes the other two. The writer
now divides both by the input share of the weight deck (0.77 at tt on the
schematic), because the deck refers its noise to the core's input while the
model works in input volts. Before, the comparator noise went into the
model unscaled, about 23 % low.

The first try biased the plates through 1 Gohm. The pair's gate leakage then
put 4.5 mV across the inputs at tt and 85 C, and the operating point needed
source stepping at every analysis. At 300 Mohm the offset is 1.4 mV, the
operating point converges directly, and the corner is below 750 Hz at every
corner.

Result
------
``signoff sim signoff/slaqo.toml noise`` at 85 C on the extracted core, with
the trim DAC's PMOS-input reference amplifier in the working tree, printed
the figures below (run folders build/noise-helper/tt, ss_cold and ff_hot).
The old deck on the same extracted netlists read 0.2030, 0.2040 and
0.2064 mV, so removing the source resistors lowered the preamplifier share
by about 7 % and the kT/C raised the total by about 5 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - preamp_mv
     - latch_mv
     - sampling_mv
     - input_mv
     - C_top, C_ref
   * - tt
     - 0.1639
     - 0.1011
     - 0.0924
     - 0.2136
     - 2394 fF, 764 fF
   * - ss_cold
     - 0.1650
     - 0.1035
     - 0.0892
     - 0.2142
     - 2597 fF, 817 fF
   * - ff_hot
     - 0.1672
     - 0.1016
     - 0.0960
     - 0.2179
     - 2191 fF, 710 fF

The probed capacitances hold the core's input, about 150 fF on each side,
so the reference side's kT/C is about 80 uV at tt and not the 89 uV of the
reference capacitor alone.
