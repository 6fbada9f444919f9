* comparator, hand-written extraction for the matching bench's coupling figure
.subckt comparator inp inn latch cmp cmpb vdda vss
X0 outn inp tail tail sg13_lv_pmos w=25u l=0.5u
X1 outp inn tail tail sg13_lv_pmos w=25u l=0.5u
X2 outn vss vss rhigh l=25.4u w=2.2u
X3 outp vss vss rhigh l=25.4u w=2.2u
X4 xlatch_oa xlatch_ob vss vss sg13_lv_nmos w=1u l=0.13u
X5 xlatch_ob xlatch_oa vss vss sg13_lv_nmos w=1u l=0.13u
X6 cmp xlatch_hqb vdda vdda sg13_lv_pmos w=1u l=0.13u
X7 cmpb xlatch_hq vdda vdda sg13_lv_pmos w=1u l=0.13u
X8 xlatch_xa outp xlatch_tail vdda sg13_lv_pmos w=4u l=0.3u
X9 xlatch_xb outn xlatch_tail vdda sg13_lv_pmos w=4u l=0.3u
X10 xlatch_oab xlatch_oa vss vss sg13_lv_nmos w=0.5u l=0.13u
X11 xlatch_obb xlatch_ob vss vss sg13_lv_nmos w=0.5u l=0.13u
X12 xlatch_hq xlatch_oab xlatch_n2 vss sg13_lv_nmos w=1u l=0.13u
X13 xlatch_hqb xlatch_obb xlatch_n1 vss sg13_lv_nmos w=1u l=0.13u
Cw0 outp vss 2.0f
Cw1 outn vss 1.7f
Cw2 outp net_0_25_67_1 0.2f
Cw3 outn net_n2_45_67_1 0.2f
Cw4 net_0_25_67_1 vss 3f
Cw5 inp tail 1f
Cw6 inn tail 1f
Cw7 xlatch_xa vss 1f
Cw8 xlatch_xb vss 1f
Cw9 inp outn 0.1f
Cw10 inn outp 0.1f
Cw11 xlatch_oa latch 0.5f
Cw12 xlatch_ob latch 0.5f
Cw13 xlatch_oab vss 0.3f
Cw14 xlatch_obb vss 0.3f
Cw15 xlatch_hq vss 0.3f
Cw16 xlatch_hqb vss 0.3f
Cw17 xlatch_n1 vss 0.1f
Cw18 xlatch_n2 vss 0.1f
Cw19 cmp vss 1f
Cw20 cmpb vss 1f
Rfloat0 net_0_25_67_1 0 1e15
Rfloat1 net_n2_45_67_1 0 1e15
.ends comparator
