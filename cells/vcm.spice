* Sampling common mode

.subckt vcm vcm vref vdda vss

* Two fifths of vdda
* The first trials of a full-scale input take the top plate vref/2 below vcm, and at ff and 85 C the
* off top-plate switch leaks into it once it nears 0 V, so vcm sits at 2/5 of vdda (0.432 V at
* 1.08 V) and not at vdda/3. Higher costs the preamplifier tail its headroom at ss_cold and 1.08 V.
* Following vdda keeps the tail headroom and the top-plate switch's gate drive in proportion to the
* supply, and draws nothing from vref. Both comparator inputs sample vcm at one instant, so supply
* ripple on it cancels. Five 80 kohm rhigh strips draw 3 uA at 1.2 V.
xrtop1 vdda upper1 vss rhigh w=0.5u l=24.6u
xrtop2 upper1 upper2 vss rhigh w=0.5u l=24.6u
xrtop3 upper2 vcm vss rhigh w=0.5u l=24.6u
xrbottom1 vcm lower1 vss rhigh w=0.5u l=24.6u
xrbottom2 lower1 vss vss rhigh w=0.5u l=24.6u

* Hold vcm through tracking
* Tracking returns up to 1.8 pC, and the 96 kohm divider recovers with a time constant of
* several microseconds, so the capacitor alone must hold the step. Ten 58 x 58 um squares
* give 50 pF, a 36 mV step for 1.8 pC (40 mV at cap bcs).
xc1 vcm vss cap_cmim w=58u l=58u
xc2 vcm vss cap_cmim w=58u l=58u
xc3 vcm vss cap_cmim w=58u l=58u
xc4 vcm vss cap_cmim w=58u l=58u
xc5 vcm vss cap_cmim w=58u l=58u
xc6 vcm vss cap_cmim w=58u l=58u
xc7 vcm vss cap_cmim w=58u l=58u
xc8 vcm vss cap_cmim w=58u l=58u
xc9 vcm vss cap_cmim w=58u l=58u
xc10 vcm vss cap_cmim w=58u l=58u
.ends vcm
