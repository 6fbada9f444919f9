* Sampling common mode

.subckt vcm vcm vref vdda vss

* Divide vdda by three
* vdda/3 keeps the preamplifier's tail headroom and the top-plate switch's gate drive in proportion
* to the supply, and it draws nothing from vref. Both comparator inputs sample vcm at one instant,
* so supply ripple on it cancels. Three 133 kohm rhigh strips draw 3 uA at 1.2 V.
xrtop vdda mid vss rhigh w=0.5u l=41u
xrmid mid vcm vss rhigh w=0.5u l=41u
xrbottom vcm vss vss rhigh w=0.5u l=41u

* Hold vcm through tracking
* Tracking returns up to 1.8 pC, and the 89 kohm divider recovers with a time constant of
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
