* Range comparator

.subckt range_latch vin vthresh clk rng rngb vdda vss

* Filter the threshold
* 20 kohm and 4 pF, with the 10 kohm source a 120 ns time constant
xrf vthresh filtered vss rppd w=0.5u l=38u
xcf1 filtered vss cap_cmim w=36.5u l=36.5u
xcf2 filtered vss cap_cmim w=36.5u l=36.5u

* Match the kickback impedance
* The tail's turn-on pulls both input gates down through their gate-source capacitance. The vin gate
* sees its 1 kohm source, so the threshold gate gets 1 kohm to the stiff filter node too and both
* gates kick alike.
xrmatch filtered thresh vss rppd w=1u l=3.6u

* StrongARM, evaluates while clk is high
* Long input devices: threshold near 0.3 V at ss_cold for a 0.5 V input, and 6 um2 each for
* 1.6 mV of threshold mismatch.
xtail tail clk vss vss sg13_lv_nmos w=1u l=0.5u
xin1 p vin tail vss sg13_lv_nmos w=6u l=1u
xin2 q thresh tail vss sg13_lv_nmos w=6u l=1u
* cross-coupled pair, mismatch divided by the input pair's gain
xn1 outp outn p vss sg13_lv_nmos w=2u l=0.5u
xn2 outn outp q vss sg13_lv_nmos w=2u l=0.5u
xp1 outp outn vdda vdda sg13_lv_pmos w=2u l=0.5u
xp2 outn outp vdda vdda sg13_lv_pmos w=2u l=0.5u
* reset switches
xrp1 outp clk vdda vdda sg13_lv_pmos w=1u l=0.13u
xrp2 outn clk vdda vdda sg13_lv_pmos w=1u l=0.13u
xrp3 p clk vdda vdda sg13_lv_pmos w=1u l=0.13u
xrp4 q clk vdda vdda sg13_lv_pmos w=1u l=0.13u

* Buffer the latch outputs
* The inverters present the same load on outp and outn whatever the stored state. A NAND latch
* driven straight from them loads one side more and gave 7 mV of hysteresis.
xbp1 setp outp vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp2 setp outp vdda vdda sg13_lv_pmos w=1u l=0.13u
xbn1 setn outn vss vss sg13_lv_nmos w=0.5u l=0.13u
xbn2 setn outn vdda vdda sg13_lv_pmos w=1u l=0.13u

* NOR latch, holds the decision through reset
* outp falls when vin is above the threshold, which sets rng.
xsn1 rngb setp vss vss sg13_lv_nmos w=1u l=0.13u
xsn2 rngb rng vss vss sg13_lv_nmos w=1u l=0.13u
xsp1 rngb setp s1 vdda sg13_lv_pmos w=2u l=0.13u
xsp2 s1 rng vdda vdda sg13_lv_pmos w=2u l=0.13u
xsn3 rng setn vss vss sg13_lv_nmos w=1u l=0.13u
xsn4 rng rngb vss vss sg13_lv_nmos w=1u l=0.13u
xsp3 rng setn s2 vdda sg13_lv_pmos w=2u l=0.13u
xsp4 s2 rngb vdda vdda sg13_lv_pmos w=2u l=0.13u
.ends range_latch
