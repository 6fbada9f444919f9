* Comparator core

.subckt preamp inp inn outp outn vbp vdda vss

* tail, 40x the bias gm device at the same length
* Twice the first cut's current at the same output time constant halves the thermal noise power.
xmt tail vbp vdda vdda sg13_lv_pmos w=100u l=0.5u ng=20

* input pair as a cross-coupled quad
* 2 x 25u/0.5u per side keeps the bias device's current density, so gm/Id stays near 20, and
* WL = 25 um2 a device gives about 0.6 mV of pair mismatch.
* Bulk on the tail saves the body effect, which the headroom at ss_cold and 1.08 V cannot spare.
xm1a outn inp tail tail sg13_lv_pmos w=25u l=0.5u ng=4
xm1b outn inp tail tail sg13_lv_pmos w=25u l=0.5u ng=4
xm2a outp inn tail tail sg13_lv_pmos w=25u l=0.5u ng=4
xm2b outp inn tail tail sg13_lv_pmos w=25u l=0.5u ng=4

* loads
* About 16 kohm puts the output near 0.35 V at tt with the pair and trim currents. rhigh tracks
* the bias resistor, so the gain gm R stays near 6. 2.2u x 25.4u keeps the first cut's area.
xr1 outn vss vss rhigh w=2.2u l=25.4u
xr2 outp vss vss rhigh w=2.2u l=25.4u

.ends preamp

.subckt trimdac outp outn trim4 trim3 trim2 trim1 trim0 vbp vref amp_out amp_in vdda vss

* reference divider, vref/4
* The amplifier compares at vref/4 so that its PMOS pair and the driver below keep their
* saturation at 1.08 V. At vref itself the NMOS input had 31 mV across it at ff, 85 C and
* 1.08 V. Four matched 72 um segments draw 1 uA from vref.
xdiv3 vref tap2 vss rhigh w=0.5u l=72u
xdiv2 tap2 tap1 vss rhigh w=0.5u l=72u
xdiv1 tap1 quarter vss rhigh w=0.5u l=72u
xdiv0 quarter vss vss rhigh w=0.5u l=72u

* reference amplifier
* It forces vref/4 across xrt through the driver xdrv, so the diode branch and every unit that
* mirrors it carry a fixed fraction of vref / R. The step I / gm then holds over temperature
* because the pair gm tracks the rhigh bias resistor.
* Pair bulk on vdda: the body effect lifts its source, which the output needs for headroom
* above the driver's gate. 2u/4u keeps the pair's offset near 1 mV (0.6 % of the step).
* 0.5u/16u mirror: long for low output conductance, since its drain sits 0.1 to 0.15 V
* off the output's at the corners (systematic error within 2.5 mV, about 1 % of the step).
xota_t ota vbp vdda vdda sg13_lv_pmos w=1u l=0.5u
xota_a mir quarter ota vdda sg13_lv_pmos w=2u l=4u
xota_b amp_out sense ota vdda sg13_lv_pmos w=2u l=4u
xota_m mir mir vss vss sg13_lv_nmos w=0.5u l=16u
xota_o amp_out mir vss vss sg13_lv_nmos w=0.5u l=16u
* the amplifier output is the dominant pole
xcomp_a amp_out vss cap_cmim w=20u l=20u

* driver, wide for a low gate-source voltage, so the amplifier output stays below its pair
xdrv unit_gate amp_in sense vss sg13_lv_nmos w=8u l=0.5u
* 36u is a quarter of the 144u that vref set before: the same 2 uA at vref/4
xrt sense vss vss rhigh w=0.5u l=36u

* reference branch, 8 diode-connected units carry vref / (4 R)
xref0 unit_gate unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xref1 unit_gate unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xref2 unit_gate unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xref3 unit_gate unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xref4 unit_gate unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xref5 unit_gate unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xref6 unit_gate unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xref7 unit_gate unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u

* the diode's gate node is quiet: the latch kicks the unit drains, and this holds the gates
xcdec vdda unit_gate vdda vdda sg13_lv_pmos w=10u l=5u ng=2

* unit cells
* Each unit has its own drain node and its own pair of NMOS steering switches, so every cell
* loads outp and outn alike and the capacitance that a code puts on each output is linear in the
* code. With one drain node per bit, the carry from 15 to 16 moved seven switches from one output
* to the other, and the latch's common-mode kick then gave a 6 to 8 mV step there.
* 0.5u x 5u in strong inversion keeps each unit within about 1 % (one sigma).
* A switch gate at the rail keeps it in deep triode, so the drain follows the output and the unit
* keeps 0.6 V or more across it at ss_cold. Minimum-width switches carry a unit's 255 nA with a few
* mV of drop, and keep the 64 switches from dominating the preamp output capacitance: at 0.5 um
* they took the output time constant from 1.25 to 1.85 ns at ss_cold.
* bit 0
xu0_0 d0_0 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp0_0 outp trim0 d0_0 vss sg13_lv_nmos w=0.15u l=0.13u
xsn0_0 outn trimb0 d0_0 vss sg13_lv_nmos w=0.15u l=0.13u
* bit 1
xu1_0 d1_0 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp1_0 outp trim1 d1_0 vss sg13_lv_nmos w=0.15u l=0.13u
xsn1_0 outn trimb1 d1_0 vss sg13_lv_nmos w=0.15u l=0.13u
xu1_1 d1_1 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp1_1 outp trim1 d1_1 vss sg13_lv_nmos w=0.15u l=0.13u
xsn1_1 outn trimb1 d1_1 vss sg13_lv_nmos w=0.15u l=0.13u
* bit 2
xu2_0 d2_0 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp2_0 outp trim2 d2_0 vss sg13_lv_nmos w=0.15u l=0.13u
xsn2_0 outn trimb2 d2_0 vss sg13_lv_nmos w=0.15u l=0.13u
xu2_1 d2_1 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp2_1 outp trim2 d2_1 vss sg13_lv_nmos w=0.15u l=0.13u
xsn2_1 outn trimb2 d2_1 vss sg13_lv_nmos w=0.15u l=0.13u
xu2_2 d2_2 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp2_2 outp trim2 d2_2 vss sg13_lv_nmos w=0.15u l=0.13u
xsn2_2 outn trimb2 d2_2 vss sg13_lv_nmos w=0.15u l=0.13u
xu2_3 d2_3 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp2_3 outp trim2 d2_3 vss sg13_lv_nmos w=0.15u l=0.13u
xsn2_3 outn trimb2 d2_3 vss sg13_lv_nmos w=0.15u l=0.13u
* bit 3
xu3_0 d3_0 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp3_0 outp trim3 d3_0 vss sg13_lv_nmos w=0.15u l=0.13u
xsn3_0 outn trimb3 d3_0 vss sg13_lv_nmos w=0.15u l=0.13u
xu3_1 d3_1 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp3_1 outp trim3 d3_1 vss sg13_lv_nmos w=0.15u l=0.13u
xsn3_1 outn trimb3 d3_1 vss sg13_lv_nmos w=0.15u l=0.13u
xu3_2 d3_2 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp3_2 outp trim3 d3_2 vss sg13_lv_nmos w=0.15u l=0.13u
xsn3_2 outn trimb3 d3_2 vss sg13_lv_nmos w=0.15u l=0.13u
xu3_3 d3_3 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp3_3 outp trim3 d3_3 vss sg13_lv_nmos w=0.15u l=0.13u
xsn3_3 outn trimb3 d3_3 vss sg13_lv_nmos w=0.15u l=0.13u
xu3_4 d3_4 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp3_4 outp trim3 d3_4 vss sg13_lv_nmos w=0.15u l=0.13u
xsn3_4 outn trimb3 d3_4 vss sg13_lv_nmos w=0.15u l=0.13u
xu3_5 d3_5 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp3_5 outp trim3 d3_5 vss sg13_lv_nmos w=0.15u l=0.13u
xsn3_5 outn trimb3 d3_5 vss sg13_lv_nmos w=0.15u l=0.13u
xu3_6 d3_6 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp3_6 outp trim3 d3_6 vss sg13_lv_nmos w=0.15u l=0.13u
xsn3_6 outn trimb3 d3_6 vss sg13_lv_nmos w=0.15u l=0.13u
xu3_7 d3_7 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp3_7 outp trim3 d3_7 vss sg13_lv_nmos w=0.15u l=0.13u
xsn3_7 outn trimb3 d3_7 vss sg13_lv_nmos w=0.15u l=0.13u
* bit 4
xu4_0 d4_0 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp4_0 outp trim4 d4_0 vss sg13_lv_nmos w=0.15u l=0.13u
xsn4_0 outn trimb4 d4_0 vss sg13_lv_nmos w=0.15u l=0.13u
xu4_1 d4_1 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp4_1 outp trim4 d4_1 vss sg13_lv_nmos w=0.15u l=0.13u
xsn4_1 outn trimb4 d4_1 vss sg13_lv_nmos w=0.15u l=0.13u
xu4_2 d4_2 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp4_2 outp trim4 d4_2 vss sg13_lv_nmos w=0.15u l=0.13u
xsn4_2 outn trimb4 d4_2 vss sg13_lv_nmos w=0.15u l=0.13u
xu4_3 d4_3 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp4_3 outp trim4 d4_3 vss sg13_lv_nmos w=0.15u l=0.13u
xsn4_3 outn trimb4 d4_3 vss sg13_lv_nmos w=0.15u l=0.13u
xu4_4 d4_4 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp4_4 outp trim4 d4_4 vss sg13_lv_nmos w=0.15u l=0.13u
xsn4_4 outn trimb4 d4_4 vss sg13_lv_nmos w=0.15u l=0.13u
xu4_5 d4_5 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp4_5 outp trim4 d4_5 vss sg13_lv_nmos w=0.15u l=0.13u
xsn4_5 outn trimb4 d4_5 vss sg13_lv_nmos w=0.15u l=0.13u
xu4_6 d4_6 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp4_6 outp trim4 d4_6 vss sg13_lv_nmos w=0.15u l=0.13u
xsn4_6 outn trimb4 d4_6 vss sg13_lv_nmos w=0.15u l=0.13u
xu4_7 d4_7 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp4_7 outp trim4 d4_7 vss sg13_lv_nmos w=0.15u l=0.13u
xsn4_7 outn trimb4 d4_7 vss sg13_lv_nmos w=0.15u l=0.13u
xu4_8 d4_8 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp4_8 outp trim4 d4_8 vss sg13_lv_nmos w=0.15u l=0.13u
xsn4_8 outn trimb4 d4_8 vss sg13_lv_nmos w=0.15u l=0.13u
xu4_9 d4_9 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp4_9 outp trim4 d4_9 vss sg13_lv_nmos w=0.15u l=0.13u
xsn4_9 outn trimb4 d4_9 vss sg13_lv_nmos w=0.15u l=0.13u
xu4_10 d4_10 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp4_10 outp trim4 d4_10 vss sg13_lv_nmos w=0.15u l=0.13u
xsn4_10 outn trimb4 d4_10 vss sg13_lv_nmos w=0.15u l=0.13u
xu4_11 d4_11 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp4_11 outp trim4 d4_11 vss sg13_lv_nmos w=0.15u l=0.13u
xsn4_11 outn trimb4 d4_11 vss sg13_lv_nmos w=0.15u l=0.13u
xu4_12 d4_12 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp4_12 outp trim4 d4_12 vss sg13_lv_nmos w=0.15u l=0.13u
xsn4_12 outn trimb4 d4_12 vss sg13_lv_nmos w=0.15u l=0.13u
xu4_13 d4_13 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp4_13 outp trim4 d4_13 vss sg13_lv_nmos w=0.15u l=0.13u
xsn4_13 outn trimb4 d4_13 vss sg13_lv_nmos w=0.15u l=0.13u
xu4_14 d4_14 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp4_14 outp trim4 d4_14 vss sg13_lv_nmos w=0.15u l=0.13u
xsn4_14 outn trimb4 d4_14 vss sg13_lv_nmos w=0.15u l=0.13u
xu4_15 d4_15 unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsp4_15 outp trim4 d4_15 vss sg13_lv_nmos w=0.15u l=0.13u
xsn4_15 outn trimb4 d4_15 vss sg13_lv_nmos w=0.15u l=0.13u
* the extra unit, always on outn, balances code 16
xuh dh unit_gate vdda vdda sg13_lv_pmos w=0.5u l=5u
xsph outp vss dh vss sg13_lv_nmos w=0.15u l=0.13u
xsnh outn vdda dh vss sg13_lv_nmos w=0.15u l=0.13u

* bit inverters
xip0 trimb0 trim0 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xin0 trimb0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xip1 trimb1 trim1 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xin1 trimb1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xip2 trimb2 trim2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xin2 trimb2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xip3 trimb3 trim3 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xin3 trimb3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xip4 trimb4 trim4 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xin4 trimb4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends trimdac

.subckt latch inp inn clk q qb vdda vss

* clock inverter for the PMOS tail and the reset switches
xci_p clkb clk vdda vdda sg13_lv_pmos w=2u l=0.13u
xci_n clkb clk vss vss sg13_lv_nmos w=1u l=0.13u

* StrongARM, PMOS input
* The input pair at 4u/0.3u keeps the latch offset near 2.8 mV, which the preamp gain divides by 6.
* A wider pair would kick the preamp outputs harder through its gate capacitance when the tail
* turns on.
xmt tail clkb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2
xm1 xa inn tail vdda sg13_lv_pmos w=4u l=0.3u ng=2
xm2 xb inp tail vdda sg13_lv_pmos w=4u l=0.3u ng=2
xm3 oa ob xa vdda sg13_lv_pmos w=2u l=0.13u
xm4 ob oa xb vdda sg13_lv_pmos w=2u l=0.13u
xm5 oa ob vss vss sg13_lv_nmos w=1u l=0.13u
xm6 ob oa vss vss sg13_lv_nmos w=1u l=0.13u

* integration capacitors
* 4 x 4 um MIM on each of xa and xb takes them to about 29 fF, which holds the latch's kT/C
* noise near 0.1 mV at the preamp input. The pair's own drains are only about 7 fF.
xcxa xa vss cap_cmim w=4u l=4u
xcxb xb vss cap_cmim w=4u l=4u

* reset to vss while clk is low
xr1 xa clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xr2 xb clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xr3 oa clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xr4 ob clkb vss vss sg13_lv_nmos w=0.5u l=0.13u

* set inverters
* The set-reset latch is driven through matched inverters, so that oa and ob see the same gate
* charge whatever decision is held. Driven straight from oa and ob, a NOR latch loaded the side of
* its low output more and moved the trip point by 0.09 to 0.31 mV with the held decision.
* 1u/0.5u matches the output buffers.
xia_p oab oa vdda vdda sg13_lv_pmos w=1u l=0.13u
xia_n oab oa vss vss sg13_lv_nmos w=0.5u l=0.13u
xib_p obb ob vdda vdda sg13_lv_pmos w=1u l=0.13u
xib_n obb ob vss vss sg13_lv_nmos w=0.5u l=0.13u

* NAND set-reset latch, holds through reset
* oab and obb rest high while oa and ob are reset. oa rising sets hq and ob rising clears it, as
* in the NOR latch before.
* hq = nand(oab, hqb), hqb = nand(obb, hq)
* series NMOS at twice the inverter width
xn1p1 hq oab vdda vdda sg13_lv_pmos w=1u l=0.13u
xn1p2 hq hqb vdda vdda sg13_lv_pmos w=1u l=0.13u
xn1n1 hq oab n2 vss sg13_lv_nmos w=1u l=0.13u
xn1n2 n2 hqb vss vss sg13_lv_nmos w=1u l=0.13u
xn2p1 hqb obb vdda vdda sg13_lv_pmos w=1u l=0.13u
xn2p2 hqb hq vdda vdda sg13_lv_pmos w=1u l=0.13u
xn2n1 hqb obb n1 vss sg13_lv_nmos w=1u l=0.13u
xn2n2 n1 hq vss vss sg13_lv_nmos w=1u l=0.13u

* output buffers
xbq_p q hqb vdda vdda sg13_lv_pmos w=1u l=0.13u
xbq_n q hqb vss vss sg13_lv_nmos w=0.5u l=0.13u
xbqb_p qb hq vdda vdda sg13_lv_pmos w=1u l=0.13u
xbqb_n qb hq vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends latch

.subckt comparator inp inn latch trim4 trim3 trim2 trim1 trim0 vbp vref amp_out amp_in cmp cmpb vdda vss
xpreamp inp inn outp outn vbp vdda vss preamp
xtrim outp outn trim4 trim3 trim2 trim1 trim0 vbp vref amp_out amp_in vdda vss trimdac
xlatch outp outn latch cmp cmpb vdda vss latch
.ends comparator
