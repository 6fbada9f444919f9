* Comparator preamplifier

.subckt preamp inp inn outp outn vbp vdda vss

* tail, 20x the bias gm device at the same length
xmt tail vbp vdda vdda sg13_lv_pmos w=50u l=0.5u ng=10

* input pair as a cross-coupled quad
* 2 x 12.5u/0.5u per side puts the pair at gm/Id near 20 and WL = 12.5 um2 for 0.9 mV sigma.
* Bulk on the tail saves the body effect, which the headroom at ss_cold and 1.08 V cannot spare.
xm1a outn inp tail tail sg13_lv_pmos w=12.5u l=0.5u ng=2
xm1b outn inp tail tail sg13_lv_pmos w=12.5u l=0.5u ng=2
xm2a outp inn tail tail sg13_lv_pmos w=12.5u l=0.5u ng=2
xm2b outp inn tail tail sg13_lv_pmos w=12.5u l=0.5u ng=2

* loads
* About 32 kohm puts the output near 0.3 V with the pair and trim currents. rhigh tracks the bias
* resistor, so the gain gm R stays put. 1.6u x 37u holds load mismatch near 0.45 mV at the input.
xr1 outn vss vss rhigh w=1.6u l=37u
xr2 outp vss vss rhigh w=1.6u l=37u

.ends preamp
