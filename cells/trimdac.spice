* Offset trim DAC

.subckt trimdac outp outn trim4 trim3 trim2 trim1 trim0 vbn vref vdda vss

* reference amplifier
* It forces vref across xrt, so every unit is a fixed fraction of vref / R. The step
* I / gm then holds over temperature because the pair gm tracks the rhigh bias resistor.
xota_t ota vbn vss vss sg13_lv_nmos w=0.5u l=8u
xota_a amp vref ota vss sg13_lv_nmos w=1u l=1u
xota_b mir sense ota vss sg13_lv_nmos w=1u l=1u
xota_m mir mir vdda vdda sg13_lv_pmos w=1u l=2u
xota_o amp mir vdda vdda sg13_lv_pmos w=1u l=2u
* the gate node is the dominant pole, so it carries the compensation
xcomp_a vdda amp vdda vdda sg13_lv_pmos w=10u l=5u ng=2

* reference branch, 8 units, 0.8 V / 1.15 Mohm
xref0 sense amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xref1 sense amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xref2 sense amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xref3 sense amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xref4 sense amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xref5 sense amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xref6 sense amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xref7 sense amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xrt sense vss vss rhigh w=0.5u l=389u

* units
* 0.5u x 5u in strong inversion keeps each unit within about 1 % (one sigma).
xu0_0 d0 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu1_0 d1 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu1_1 d1 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu2_0 d2 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu2_1 d2 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu2_2 d2 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu2_3 d2 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu3_0 d3 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu3_1 d3 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu3_2 d3 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu3_3 d3 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu3_4 d3 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu3_5 d3 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu3_6 d3 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu3_7 d3 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu4_0 d4 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu4_1 d4 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu4_2 d4 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu4_3 d4 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu4_4 d4 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu4_5 d4 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu4_6 d4 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu4_7 d4 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu4_8 d4 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu4_9 d4 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu4_10 d4 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu4_11 d4 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu4_12 d4 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu4_13 d4 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu4_14 d4 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xu4_15 d4 amp vdda vdda sg13_lv_pmos w=0.5u l=5u
xuh dh amp vdda vdda sg13_lv_pmos w=0.5u l=5u

* steering
* A set bit sends its current to outp. The half unit always goes to outn, so code 16 is balanced.
xsp0 outp trimb0 d0 vdda sg13_lv_pmos w=0.5u l=0.13u
xsn0 outn trim0 d0 vdda sg13_lv_pmos w=0.5u l=0.13u
xsp1 outp trimb1 d1 vdda sg13_lv_pmos w=0.5u l=0.13u
xsn1 outn trim1 d1 vdda sg13_lv_pmos w=0.5u l=0.13u
xsp2 outp trimb2 d2 vdda sg13_lv_pmos w=0.5u l=0.13u
xsn2 outn trim2 d2 vdda sg13_lv_pmos w=0.5u l=0.13u
xsp3 outp trimb3 d3 vdda sg13_lv_pmos w=0.5u l=0.13u
xsn3 outn trim3 d3 vdda sg13_lv_pmos w=0.5u l=0.13u
xsp4 outp trimb4 d4 vdda sg13_lv_pmos w=0.5u l=0.13u
xsn4 outn trim4 d4 vdda sg13_lv_pmos w=0.5u l=0.13u
xsh outn vss dh vdda sg13_lv_pmos w=0.5u l=0.13u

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
