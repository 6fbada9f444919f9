Preamplifier gain of the comparator core

.include $ROOT/cells/bias.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/vcm.spice

* The latch clock is held low, so the latch stays in reset and its input pair
* loads the preamp outputs as it does before each decision. The trim word is at
* code 16 and the trim DAC loop is closed outside the core, as at the top level.

vsupply supply 0 {vdd}
rsupply supply vdda 1
vrefsrc refsrc 0 {vref}
rref refsrc refmid 50
lref refmid vref 2n

xbias vbp vbn vref vdda 0 bias
xvcm vcm vref vdda 0 vcm
xcore inp inn latch trim4 trim3 trim2 trim1 trim0 vbp vref trim_gate trim_gate cmp cmpb vdda 0 comparator
ccmp cmp 0 8f
ccmpb cmpb 0 4f

* differential ac of 1 V split over the two inputs, on the macro's common mode
vinp inpsrc vcm dc 0 ac 0.5
rinp inpsrc inp 1k
vinn innsrc vcm dc 0 ac 0.5 180
rinn innsrc inn 1k

vclock clocksrc 0 0
rclock clocksrc latch 50

vtrim4 trim4src 0 {vdd}
vtrim3 trim3src 0 0
vtrim2 trim2src 0 0
vtrim1 trim1src 0 0
vtrim0 trim0src 0 0
rtrim4 trim4src trim4 50
rtrim3 trim3src trim3 50
rtrim2 trim2src trim2 50
rtrim1 trim1src trim1 50
rtrim0 trim0src trim0 50

.control
set num_threads=1
op
let common = (v(xcore.outp) + v(xcore.outn)) / 2
echo "output common mode $&common V"
ac dec 10 1k 10G
let differential = abs(v(xcore.outp) - v(xcore.outn))
let gain = differential[0]
echo "gain = $&gain"
.endc
.end
