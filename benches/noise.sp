Comparator input-referred noise (estimate)


* Estimate of the comparator's input-referred rms noise at the bench temperature, in three shares.
* Each input of the core sits on the capacitance that it meets in a conversion, as in the converter:
* the positive input on the reference capacitor and the negative input on the top plate of the
* capdac array in hold. The bottom plates are on vss, an AC ground as the on DAC switches are, and
* the switches' own noise is not in this estimate.
* Preamplifier: .noise on the core with the latch clock low (latch in reset, its pair off), output
* noise v(outp,outn) integrated from 1 kHz to 10 GHz and referred to the input through the
* low-frequency gain from v(inp,top) of an .ac run.
* Latch: a regenerative latch is not a small-signal circuit, so its share is the kT/C sampled on
* each of its integration nodes xa and xb, referred to the input through the preamp gain alone (the
* latch's own integration gain is left out, so the share is high). Each node holds 29 fF: a 4 x 4 um
* MIM plus the pair's drains, 28.9 fF in an .ac probe of the schematic at tt; the drawn core's
* wiring only adds to it.
* Sampling: the kT/C frozen on the top plate and on the reference capacitor when the sampling
* switches open, sqrt(kT/C_top + kT/C_ref). Each capacitance is read from an .ac current probe of
* its node at 1 MHz, so it holds the cells' array, wiring and the core's input.
* All three are an estimate, not a transient noise run; input_mv is their root sum of squares.

vsupply supply 0 {vdd}
rsupply supply vdda 1
vrefsrc refsrc 0 {vref}
rref refsrc refmid 50
lref refmid vref 2n

xbias vbp vbn vref vdda 0 bias
xvcm vcm vref vdda 0 vcm
xcore inp top latch trim4 trim3 trim2 trim1 trim0 vbp vref trim_gate trim_gate cmp cmpb vdda 0 comparator
ccmp cmp 0 8f
ccmpb cmpb 0 4f

* sampled capacitances in hold
xdac top ref 0 0 0 0 0 0 0 0 0 0 0 0 capdac

* input probe, ac 1 V between the reference capacitor and the positive input
vinp ref inp dc 0 ac 1

* Bias both plates at vcm through noiseless resistors. The plates float in hold, so the path only
* sets the operating point and must add no noise. 300 Mohm keeps the corner below 750 Hz, under
* the band, while the pair's gate leakage at 85 C puts only about 1.4 mV across the inputs. At
* 10 Gohm that offset reached 23 mV and raised the preamp share by 6 %.
rtop vcm top 300meg noisy=0
rrefbias vcm ref 300meg noisy=0

* capacitance probes, off until their own .ac run
itop 0 top dc 0 ac 0
iref 0 ref dc 0 ac 0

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
let offset_mv = 1000 * (v(inp) - v(top))
echo "input offset at the operating point $&offset_mv mV"

* preamp gain
ac dec 10 1k 10G
let gain = abs(v(xcore.outp) - v(xcore.outn)) / abs(v(inp) - v(top))
let a0 = gain[0]
set a0s = "$&a0"
echo "preamp gain $a0s"

* preamp and latch shares
noise v(xcore.outp, xcore.outn) vinp dec 20 1k 10G
setplot noise2
let pre_mv = 1000 * onoise_total / $a0s
let latch_mv = 1000 * sqrt(2 * $kts / 29e-15) / $a0s
set pres = "$&pre_mv"
set latchs = "$&latch_mv"

* node capacitances, 1 A at 1 MHz into each plate in turn
alter @vinp[acmag] = 0
alter @itop[acmag] = 1
ac lin 1 1meg 1meg
let ctop = imag(1 / v(top)) / (2 * pi * 1e6)
set ctops = "$&ctop"
alter @itop[acmag] = 0
alter @iref[acmag] = 1
ac lin 1 1meg 1meg
let cref = imag(1 / v(ref)) / (2 * pi * 1e6)
set crefs = "$&cref"

* sampling share and total
let top_ff = 1e15 * $ctops
let ref_ff = 1e15 * $crefs
echo "node capacitance top $&top_ff fF, ref $&ref_ff fF"
if $ctops > 0 and $crefs > 0
  let sampling_mv = 1000 * sqrt($kts / $ctops + $kts / $crefs)
  let total = sqrt($pres^2 + $latchs^2 + sampling_mv^2)
  echo "top_ff = $&top_ff"
  echo "ref_ff = $&ref_ff"
  echo "preamp_mv = $pres"
  echo "latch_mv = $latchs"
  echo "sampling_mv = $&sampling_mv"
  echo "input_mv = $&total"
else
  echo "Error: a node capacitance is not positive, no input_mv"
end
.endc
.end
