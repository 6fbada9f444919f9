* Sampling switches and drivers

* Gates
.subckt sampler_inv in out vdda vss wn=0.3u wp=0.6u l=0.13u
xmn out in vss vss sg13_lv_nmos w={wn} l={l}
xmp out in vdda vdda sg13_lv_pmos w={wp} l={l}
.ends sampler_inv

.subckt sampler_nand2 a b out vdda vss wn=0.6u wp=0.6u
xmna out a mid vss sg13_lv_nmos w={wn} l=0.13u
xmnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u
xmpa out a vdda vdda sg13_lv_pmos w={wp} l=0.13u
xmpb out b vdda vdda sg13_lv_pmos w={wp} l=0.13u
.ends sampler_nand2

.subckt sampler_nor2 a b out vdda vss wn=0.3u wp=1.2u
xmna out a vss vss sg13_lv_nmos w={wn} l=0.13u
xmnb out b vss vss sg13_lv_nmos w={wn} l=0.13u
xmpa mid a vdda vdda sg13_lv_pmos w={wp} l=0.13u
xmpb out b mid vdda sg13_lv_pmos w={wp} l=0.13u
.ends sampler_nor2

* Transmission gate
* L = 0.5 um lowers both thresholds enough that the pair conducts across 0 to 0.8 V at ss_cold
* and 1.08 V, where a minimum-length gate leaves a dead band around mid-rail.
.subckt sampler_tg a b on onb vss vdda w=1u
xmn a on b vss sg13_lv_nmos w={w} l=0.5u
xmp a onb b vdda sg13_lv_pmos w={w*2} l=0.5u
.ends sampler_tg

* Delayed phase with both polarities
* Three slow stages give about 1 ns at tt, so every switch that this phase drives opens after the
* top-plate switch. The last two stages are strong enough for the switch gates.
.subckt sampler_delay in out outb vdda vss wn=1u wp=2u
xs1 in d1 vdda vss sampler_inv wn=0.3u wp=0.6u l=1u
xs2 d1 d2 vdda vss sampler_inv wn=0.3u wp=0.6u l=1u
xs3 d2 d3 vdda vss sampler_inv wn=0.3u wp=0.6u l=1u
xs4 d3 out vdda vss sampler_inv wn={wn} wp={wp}
xs5 out outb vdda vss sampler_inv wn={wn} wp={wp}
.ends sampler_delay

* One bottom plate: TG to the input bus, PMOS to vref, NMOS to vss
* The vref and vss switches need no long channel because each passes only its own rail.
.subckt sampler_bit bus bottom trkd trkdb dacen dacenb dac vref vdda vss wtg=1u wp=1u wn=0.5u
xtg bus bottom trkd trkdb vss vdda sampler_tg w={wtg}
xnand dacen dac pgate vdda vss sampler_nand2
xnor dacenb dac ngate vdda vss sampler_nor2
xmp bottom pgate vref vdda sg13_lv_pmos w={wp} l=0.13u
xmn bottom ngate vss vss sg13_lv_nmos w={wn} l=0.13u
.ends sampler_bit

* Path multiplexer, one T-switch
* When the path is off the middle node is held at vss, so the off input leaks into ground and not
* into the bus. Fingers stay at 5 um because the kit's PMOS model loses conductance per width in a
* finger wider than 10 um (a 40 um finger keeps a tenth of it near 0.7 V at ss_cold).
* L = 0.3 um gives the most conductance per width near 0.6 V at ss_cold, where the NMOS fades
* and the PMOS takes over.
.subckt sampler_tswitch vin bus sel vdda vss
xdrive sel on onb vdda vss sampler_delay wn=1u wp=2u

* input side, wide because its off leakage goes into the shunt
xn1 vin on mid vss sg13_lv_nmos w=25u l=0.3u ng=5
xp1 vin onb mid vdda sg13_lv_pmos w=50u l=0.3u ng=10

* Bus side. The NMOS stays narrow because, when off, it leaks from the bus into the grounded
* middle (about 10 nA per um at ff_hot) whatever the off input does. The PMOS is held off by
* its gate at vdda and can be wide.
xn2 mid on bus vss sg13_lv_nmos w=8u l=0.3u ng=2
xp2 mid onb bus vdda sg13_lv_pmos w=50u l=0.3u ng=10

* shunt, holds the off middle within 0.3 mV of vss at ff_hot
xshunt mid onb vss vss sg13_lv_nmos w=2u l=0.3u
.ends sampler_tswitch

.subckt sampler vin_hg vin_lg sel_hg sel_lg trk ts dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ top ref b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd vcm vref vdda vss

* Path mux
xmux_hg vin_hg bus sel_hg vdda vss sampler_tswitch
xmux_lg vin_lg bus sel_lg vdda vss sampler_tswitch

* Input bus wiring, about 300 um over the array
xcbus bus vss cparasitic c=60f

* Sampling phase, buffered
xts1 ts tsb vdda vss sampler_inv wn=0.5u wp=1u
xts2 tsb tsd vdda vss sampler_inv wn=2u wp=4u

* Top-plate and reference switches
* Both sit at vcm, 0.43 to 0.53 V, so an NMOS is enough. The first trials of a full-scale input
* take the top plate to about 90 mV at 1.08 V, and briefly below vss while the bottom plates
* change over, where the off switch, gate at vss, conducts in weak inversion. The minimum length
* has the highest threshold in this process and leaks 8 times less than L = 0.5 um at ff and 85 C,
* so both switches are drawn at 0.13 um. The reference switch is scaled so that the charge that
* each injects gives the same step on both comparator inputs. At 2.1 um the front-end offset at
* trim 16 reads -0.23 to +0.14 mV over the corners at this length, so it was not retuned.
xmtop top tsd vcm vss sg13_lv_nmos w=8u l=0.13u
xmref ref tsd vcm vss sg13_lv_nmos w=2.1u l=0.13u

* Bottom-plate phase, delayed past the sampling instant
xtrk trk trkd trkdb vdda vss sampler_delay wn=2u wp=4u

* DAC switches enabled only once the bottom-plate TGs are open
xen trk trkd dacen vdda vss sampler_nor2 wn=0.5u wp=2u
xenb dacen dacenb vdda vss sampler_inv wn=0.5u wp=1u

* Bits
* TG width follows the bit's capacitance down to 4 units. The vref PMOS of bit 9 is about 1 kohm
* at ss_cold, which holds the DAC time constant near 0.6 ns against its 2.5 ns budget.
xbit9 bus b9 trkd trkdb dacen dacenb dac9 vref vdda vss sampler_bit wtg=4u wp=8u wn=4u
xbit8 bus b8 trkd trkdb dacen dacenb dac8 vref vdda vss sampler_bit wtg=2u wp=4u wn=2u
xbit7 bus b7 trkd trkdb dacen dacenb dac7 vref vdda vss sampler_bit wtg=1u wp=2u wn=1u
xbit6 bus b6 trkd trkdb dacen dacenb dac6 vref vdda vss sampler_bit wtg=0.5u wp=1u wn=0.5u
xbit5 bus b5 trkd trkdb dacen dacenb dac5 vref vdda vss sampler_bit wtg=0.3u wp=0.5u wn=0.3u
xbit4 bus b4 trkd trkdb dacen dacenb dac4 vref vdda vss sampler_bit wtg=0.3u wp=0.3u wn=0.3u
xbit3 bus b3 trkd trkdb dacen dacenb dac3 vref vdda vss sampler_bit wtg=0.3u wp=0.3u wn=0.3u
xbit2 bus b2 trkd trkdb dacen dacenb dac2 vref vdda vss sampler_bit wtg=0.3u wp=0.3u wn=0.3u
xbit1 bus b1 trkd trkdb dacen dacenb dac1 vref vdda vss sampler_bit wtg=0.3u wp=0.3u wn=0.3u
xbit0 bus b0 trkd trkdb dacen dacenb dac0 vref vdda vss sampler_bit wtg=0.3u wp=0.3u wn=0.3u

* Dummy unit, to vss after tracking
xtgd bus bd trkd trkdb vss vdda sampler_tg w=0.3u
xmnd bd dacen vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends sampler
