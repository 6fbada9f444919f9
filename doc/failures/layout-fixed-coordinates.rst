Rule checks of the fixed-coordinate core
========================================

The first builds of the rewritten ``layout/comparator.py`` (devices and tracks
at fixed coordinates, mirrored by construction) failed DRC or the script's own
routing check. Each is fixed in the script.

- pSD notch (pSD.b, 14 places). PMOS devices 0.6 um apart in the latch rows
  and the amplifier row leave 0.24 to 0.28 um between the PCells' own pSD. A
  pSD box now covers each of those rows.
- NWell enclosure of the unit well tap (NW.e). The tap ran to within 0.1 um
  of the well's ends. It stops 0.3 um short.
- Poly space and Via1 space at the centre columns (Gat.b, V1.b). With the gate
  heads turned towards the centre line, the heads of the two columns beside it
  were 0.1 um apart. Every head now faces away from the centre line.
- Metal1 notch at the corners of the tie rings (M1.b, 8 places). The Metal1 of
  a side stopped 0.06 um short of the Metal1 of the strip across it. A side's
  Metal1 runs 0.1 um into the strips.
- TopMetal1 enclosure of TopVia1 (TV1.d). 0.39 um over the via to the Metal5
  island, against 0.42 um. The TopMetal1 strips are 0.1 um longer.
- Stubs meeting in a shared channel (routing check). Drain stubs of the upper
  and lower quad rows sit at the same x, and in the latch the gate stubs of
  the PMOS row met the drain stubs of the NMOS row. Each row's stubs now end
  in lanes on its own side of the channel, the quad with two lanes for each
  output, and the latch with a second oa, oab and hq lane joined by the
  spines.
- Two Via1 merged (V1.a). A substrate tie's stub landed 0.11 um from the
  resistor chain's vss stub on the same lane. The tie is 0.6 um further left.
