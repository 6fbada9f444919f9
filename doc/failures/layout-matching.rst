Matching rows on the rewritten core
===================================

What was seen
-------------
The first ``signoff run signoff/comparator.toml`` of the rewritten core
passed DRC, LVS and preamp_gain, and failed two rows of the matching bench:
trim_centroid read 17.1 um and mirror_coupling 1.68 fF (outp to trim4
1.83 fF against outn to trimb4 0.17 fF).

Cause
-----
The unit array had bit 0 alone on the centre column and the extra unit
paired with a dummy 36 um away. The bench judges bit 0 and the extra unit as
one group, whose centroid was then 17.1 um off.

The couplings came from lanes that were mirrored in place but not in their
neighbours, as ``signoff extract`` and ``layout/couplings.py`` showed after
each change:

- outp's unit lane ran 2.1 um below the lowest trim lane (trim4), outn's
  3.2 um below trimb4, and outn's lane lay next to the reference units'
  unit_gate bars (1.36 fF).
- In the quad, outn's upper lane ran 9.4 um beside the tail lane and outp's
  lower lane 4.6 um (1.16 fF to the preamplifier tail).
- The upper quad gates ran on two lanes, inp's nearer the tie ring
  (0.75 fF to vss).
- With vss shields added, outn's stubs crossed two shields and outp's one
  (2.7 fF to vss), and the trimb3 spine ran 1.8 um beside the outn spine.

Fix
---
- 42 columns with no centre column: bit 0 and the extra unit take the two
  columns beside the centre line, every other group both columns at one
  distance, dummies at the ends. Every centroid reads 0.
- The unit output lanes lie between two vss shields and change places at the
  centre line, and the upper quad gates cross once at the centre line, both
  by the same crossing as the latch links.
- Every quad output lane runs the full width. The trim spines keep 5.4 um or
  more from the outn spine, and outp's load lane crosses as many vss stubs as
  outn's.

mirror_coupling now reads 0.160 fF (outn / outp to vss), the largest pair
difference. Left as it is: the load segments' resistor bodies come out of the
extraction as floating nets (``net_*_67_1``) that the bench takes for nets of
their own image; each couples to one output only, up to 0.157 fF.

Later change
------------
The vss shields along the unit row were taken out again, because they
slowed the preamplifier (``preamp-output-wiring.rst``). The bench then read
0.92 fF, from two faults of its own mirror map rather than of the layout:
it took trimK and the inverted bit as mirror images, while both run the full
width of the unit row and are each their own, and it compared each trim
unit's drain, which Magic names by a corner of its shape, with itself
instead of with the unit across the centre line. Every net that Magic
named, and every net with no device, now counts as one net in the
comparison, and the drains of bit 0's unit and of the extra unit are each
other's mirror images. It reads 0.12 fF.
