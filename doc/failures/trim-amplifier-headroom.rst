Trim reference amplifier out of saturation at 1.08 V
===================================================

What was seen
-------------
At ff, 85 C and 1.08 V the NMOS input device of the trim DAC's reference
amplifier had 31 mV across it, and the sense node sat at 0.758 V against
0.8 V, so the trim step was 4 % small there.

Cause
-----
The amplifier compared the sense node with vref itself on an NMOS pair and
drove the unit gates straight from its output. Its input devices' sources sat
one gate-source voltage below 0.8 V, while the output sat one unit
source-gate voltage below vdda, so at the lowest supply the output met the
sources. A PMOS pair at 0.8 V has no room at 1.08 V either.

Fix
---
The trim current is now vref/4 across a quarter of the resistor (xrt, 36 um).
A PMOS-input amplifier compares the resistor's top with vref/4 from a divider
of four matched 72 um segments, and drives an NMOS source follower (xdrv),
whose drain current flows through eight diode-connected units that every trim
unit mirrors. The unit gates are off the loop, so the amplifier's output alone
sets the dominant pole.

Two slips on the way, both seen in a scratch operating-point deck
(``build/lead/amp``, not committed) at seven supply, temperature and process
combinations:

- With a 1u/2u NMOS mirror the vref/4 node's error was -9 to -15 mV (4 to
  8 %), because the mirror's diode sat 0.2 V below the output and the short
  device's output conductance turned that into an 18 nA current error. A
  0.5u/16u mirror brings it to within 2.5 mV (about 1 %) at every
  combination.
- With a 5u/5u NMOS gate capacitor on the output, the phase margin was 39 to
  44 degrees (``signoff sim signoff/slaqo.toml stability --schematic``), since
  the capacitor is in depletion at the output's 0.35 to 0.55 V. A 20 x 20 um
  MIM capacitor gives 82 to 84 degrees at 0.4 to 1 MHz of unity gain.

Each device now keeps at least 0.18 V across it at 1.08 V (tail 0.36 V,
pair 0.19 V, driver 0.31 V at ss and -40 C).
