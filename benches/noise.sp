Comparator input-referred noise (estimate)


* Estimate of the comparator's input-referred rms noise at the bench temperature.
* Preamplifier: .noise on the core with the latch clock low (latch in reset, its
* pair off), output noise v(outp,outn) integrated from 1 kHz to 10 GHz and
* referred to the input through the low-frequency differential gain of an .ac run.
* Latch: a regenerative latch is not a small-signal circuit, so its share is the
* kT/C sampled on each of its integration nodes xa and xb, referred to the input
* through the preamp gain alone (the latch's own integration gain is left out, so
* the share is high). Each node holds 29 fF: a 4 x 4 um MIM plus the pair's
* drains, 28.9 fF in an .ac probe of the schematic at tt; the drawn core's wiring
* only adds to it. Both are an estimate, not a transient noise run; input_mv is
* their root sum of squares.

vsupply supply 0 {vdd}
rsupply supply vdda 1
vrefsrc refsrc 0 {vref}
rref refsrc refmid 50
lref refmid vref 2n

xbias vbp vbn vref vdda 0 bias
xvcm vcm vref vdda 0 vcm
xcore inp inn latch trim4 trim3 trim2 trim1 trim0 vbp vbn vref trim_gate trim_gate cmp cmpb vdda 0 comparator
ccmp cmp 0 8f
ccmpb cmpb 0 4f

* differential input on the macro's common mode, ac 1 V on the positive side only
vinp inpsrc vcm dc 0 ac 1
rinp inpsrc inp 1k
rinn vcm inn 1k

vclock latch 0 0

vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* kT read from the bench temperature
bkt kt 0 v=1.380649e-23*(temper+273.15)
rkt kt 0 1meg

.control
set num_threads=1
op
let ktv = v(kt)
set kts = "$&ktv"
ac dec 10 1k 10G
let gain = abs(v(xcore.outp) - v(xcore.outn))
let a0 = gain[0]
set a0s = "$&a0"
echo "preamp gain $a0s"
noise v(xcore.outp, xcore.outn) vinp dec 20 1k 10G
setplot noise2
let pre_mv = 1000 * onoise_total / $a0s
let latch_mv = 1000 * sqrt(2 * $kts / 29e-15) / $a0s
let total = sqrt(pre_mv^2 + latch_mv^2)
echo "preamp share $&pre_mv mV rms, latch share (kT/C estimate) $&latch_mv mV rms"
echo "input_mv = $&total"
.endc
.end
