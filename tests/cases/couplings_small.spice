* comparator, hand-written extraction for the coupling reader
.subckt comparator inp inn latch cmp cmpb vdda vss
X0 xlatch_oa xlatch_ob vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 xlatch_xa xlatch_oa 1.5e-15
Cw1 xlatch_xb xlatch_ob 2.5e-15
Cw2 xlatch_xa xlatch_clkb 0.4f
Cw3 xlatch_clkb xlatch_xb 0.4f
Cw4 xlatch_xa vss 3e-15
Cw5 xlatch_xb vss 1e-15
Cw6 xlatch_xb vss 2e-15
Cw7 xlatch_xa xlatch_hqb 0.7f
Cw8 xlatch_oa xlatch_ob 1f
Cw9 latch xlatch_oa 2.0e-15
Cw10 latch xlatch_ob 0.5e-15
Cw11 inp inn 3e-16
Cw12 outp outn 1e-16
Cw13 xlatch_n1 xlatch_n2 1e-17
Cw14 xlatch_hq cmpb 1e-15
Cw15 xlatch_hqb cmp 1e-15
Cw16 outp vss 2e-15
Cw17 outn vss 2e-15
Cw18 inp vss 1e-15
Cw19 inn vss 1e-15
Cw20 xlatch_xa xlatch_hq 0.2f
Cw21 xlatch_oab vss 1e-15
Cw22 xlatch_obb vss 1e-15
.ends comparator
