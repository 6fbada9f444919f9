* Comparator latch

.subckt latch inp inn clk q qb vdda vss

* clock inverter for the PMOS tail and the reset switches
xci_p clkb clk vdda vdda sg13_lv_pmos w=2u l=0.13u
xci_n clkb clk vss vss sg13_lv_nmos w=1u l=0.13u

* StrongARM, PMOS input
* The input pair at 4u/0.3u keeps the latch offset near 2.5 mV, which the preamp gain divides by 5.
xmt tail clkb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2
xm1 xa inn tail vdda sg13_lv_pmos w=4u l=0.3u ng=2
xm2 xb inp tail vdda sg13_lv_pmos w=4u l=0.3u ng=2
xm3 oa ob xa vdda sg13_lv_pmos w=2u l=0.13u
xm4 ob oa xb vdda sg13_lv_pmos w=2u l=0.13u
xm5 oa ob vss vss sg13_lv_nmos w=1u l=0.13u
xm6 ob oa vss vss sg13_lv_nmos w=1u l=0.13u

* reset to vss while clk is low
xr1 xa clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xr2 xb clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xr3 oa clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xr4 ob clkb vss vss sg13_lv_nmos w=0.5u l=0.13u

* NOR set-reset latch, holds through reset
* hq = nor(ob, hqb), hqb = nor(oa, hq)
xn1p1 n1 ob vdda vdda sg13_lv_pmos w=1u l=0.13u
xn1p2 hq hqb n1 vdda sg13_lv_pmos w=1u l=0.13u
xn1n1 hq ob vss vss sg13_lv_nmos w=0.5u l=0.13u
xn1n2 hq hqb vss vss sg13_lv_nmos w=0.5u l=0.13u
xn2p1 n2 oa vdda vdda sg13_lv_pmos w=1u l=0.13u
xn2p2 hqb hq n2 vdda sg13_lv_pmos w=1u l=0.13u
xn2n1 hqb oa vss vss sg13_lv_nmos w=0.5u l=0.13u
xn2n2 hqb hq vss vss sg13_lv_nmos w=0.5u l=0.13u

* output buffers
xbq_p q hqb vdda vdda sg13_lv_pmos w=1u l=0.13u
xbq_n q hqb vss vss sg13_lv_nmos w=0.5u l=0.13u
xbqb_p qb hq vdda vdda sg13_lv_pmos w=1u l=0.13u
xbqb_n qb hq vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends latch
