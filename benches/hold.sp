Top-plate hold over the ten bit cycles

* droop_mv is the change of v(top) - v(ref) between two samples at DAC code 512, divided by the
* array's attenuation, so it is referred to the input. After sampling, the DAC steps through the
* SAR codes of the input. After bit 0 the bottom plates track the input again, with the top plate
* still open, and are switched to code 512 as at the sampling instant. Both samples follow the same
* transition by the same time, so the window holds ten bit cycles at the input's codes and one
* bottom-plate transition, as a frame does. A positive figure is a top plate that rose, which reads
* the input low. The attenuation comes from the step of top minus ref between the first two trials.
* Each input of the list is run, and the largest drift in magnitude is printed, sign kept.

* supplies through 1 ohm, vref through 50 ohm and 2 nH
vsupa src_vdda 0 dc {vdd}
rsupa src_vdda vdda 1
vsref src_vref 0 dc {vref}
rsref src_vref vref_l 50
lsref vref_l vref 2n

* low-gain path, high-gain input at vdda
vlg src_lg 0 dc 0.8
rslg src_lg vin_lg 1k
vhg src_hg 0 dc {vdd}
rshg src_hg vin_hg 1k

* sampler, array, references and the comparator's input pair with its latch in reset
xsampler vin_hg vin_lg sel_hg sel_lg trk ts dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ top ref b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd vcm vref vdda 0 sampler
xdac top ref b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd 0 capdac
xcore ref top latch trim4 trim3 trim2 trim1 trim0 vbp vref trim_gate trim_gate cmp cmpb vdda 0 comparator
xbias vbp vbn vref vdda 0 bias
xvcm vcm vref vdda 0 vcm
xdecap vref 0 decap
ccmp cmp 0 8f
ccmpb cmpb 0 4f

* phase wiring as at the top level
xcw_ts ts 0 cparasitic c=8f
xcw_trk trk 0 cparasitic c=8f
xcw_shg sel_hg 0 cparasitic c=8f
xcw_slg sel_lg 0 cparasitic c=8f
xcw_lat latch 0 cparasitic c=10f

* Track from the operating point, sample at 20 ns
* The logic opens the mux, top-plate and bottom-plate switches on one falling edge, and the first
* trial follows on the next rising edge, 31.25 ns later. From 648 ns to 678 ns the mux and the
* bottom-plate switches close again to repeat the transition of the sampling instant.
vp_sel_hg src_sel_hg 0 dc 0
rp_sel_hg src_sel_hg sel_hg 50
vp_sel_lg src_sel_lg 0 pwl(0 {vdd} 20n {vdd} 21n 0 648n 0 649n {vdd} 678n {vdd} 679n 0)
rp_sel_lg src_sel_lg sel_lg 50
vp_trk src_trk 0 pwl(0 {vdd} 20n {vdd} 21n 0 648n 0 649n {vdd} 678n {vdd} 679n 0)
rp_trk src_trk trk 50
vp_ts src_ts 0 pwl(0 {vdd} 20n {vdd} 21n 0)
rp_ts src_ts ts 50
vp_latch src_latch 0 dc 0
rp_latch src_latch latch 50

* DAC bits, rewritten for each input
vp_dac9 src_dac9 0 pwl(0 0 1 0)
rp_dac9 src_dac9 dac9 50
vp_dac8 src_dac8 0 pwl(0 0 1 0)
rp_dac8 src_dac8 dac8 50
vp_dac7 src_dac7 0 pwl(0 0 1 0)
rp_dac7 src_dac7 dac7 50
vp_dac6 src_dac6 0 pwl(0 0 1 0)
rp_dac6 src_dac6 dac6 50
vp_dac5 src_dac5 0 pwl(0 0 1 0)
rp_dac5 src_dac5 dac5 50
vp_dac4 src_dac4 0 pwl(0 0 1 0)
rp_dac4 src_dac4 dac4 50
vp_dac3 src_dac3 0 pwl(0 0 1 0)
rp_dac3 src_dac3 dac3 50
vp_dac2 src_dac2 0 pwl(0 0 1 0)
rp_dac2 src_dac2 dac2 50
vp_dac1 src_dac1 0 pwl(0 0 1 0)
rp_dac1 src_dac1 dac1 50
vp_dac0 src_dac0 0 pwl(0 0 1 0)
rp_dac0 src_dac0 dac0 50

* trim word 16
vtrim4 src_trim4 0 dc {vdd}
rtrim4 src_trim4 trim4 50
vtrim3 src_trim3 0 dc 0
rtrim3 src_trim3 trim3 50
vtrim2 src_trim2 0 dc 0
rtrim2 src_trim2 trim2 50
vtrim1 src_trim1 0 dc 0
rtrim1 src_trim1 trim1 50
vtrim0 src_trim0 0 dc 0
rtrim0 src_trim0 trim0 50

.option method=gear reltol=1e-5
.control
set num_threads=1
* supply and reference from the operating point
op
let supply = v(vdda)
let reference = v(vref)
set high = "$&supply"
set full = "$&reference"
destroy all
save v(top) v(ref) v(vref) v(vcm)

* Sampling at 20 ns, bit 8's trial at 113.75 ns, then one bit every 62.5 ns
* The logic loads code 512 during tracking, so bit 9 is on vref from the sampling instant and its
* decision lands 93.75 ns later. Bit 0's trial is cut short at 648 ns, where the bottom-plate
* switches close. The DAC returns to 512 at 652 ns, once its drivers are disabled, because a change
* of code with the drivers on would add a second undershoot of the top plate that no frame has.
* The samples are 34.25 ns after each opening.
set period = 62.5e-9
set first = 113.75e-9
set back = 652e-9
set start = 54.25e-9
set step = 145e-9
set finish = 712.25e-9
set stop = 714e-9
set tstep = 1n
set worst = 0
set count = 0

foreach vin 0.8 0.795 0.78 0
  alter vlg dc = $vin

  * SAR code of the input, the path's full scale clipped to 1023
  let code = floor($vin / $full * 1024)
  if code > 1023
    let code = 1023
  end
  if code < 0
    let code = 0
  end
  set sar = "$&code"

  * Bit 9 holds from sampling to its decision. Every other bit is low until its trial, high for
  * the trial, then holds its decision until the return.
  let keep = $high * floor($sar / 512)
  let edge = $first + 1e-9
  let back_edge = $back + 1e-9
  alter @vp_dac9[pwl] = [ 0 $high $first $high $&edge $&keep $back $&keep $&back_edge $high ]
  foreach bit 8 7 6 5 4 3 2 1 0
    let keep = $high * (floor($sar / 2^$bit) - 2 * floor($sar / 2^($bit + 1)))
    let on = $first + (8 - $bit) * $period
    let on_edge = on + 1e-9
    let off = on + $period
    let off_edge = off + 1e-9
    if $bit = 0
      alter @vp_dac{$bit}[pwl] = [ 0 0 $&on 0 $&on_edge $high $back $high $&back_edge 0 ]
    else
      alter @vp_dac{$bit}[pwl] = [ 0 0 $&on 0 $&on_edge $high $&off $high $&off_edge $&keep $back $&keep $&back_edge 0 ]
    end
  end

  * the second trial adds bit 8 to bit 9, or moves bit 9 down to bit 8
  set second = 768
  if $sar < 512
    set second = 256
  end

  tran $tstep $stop
  let across = v(top) - v(ref)
  meas tran at_start find across at=$start
  meas tran at_step find across at=$step
  meas tran at_finish find across at=$finish
  meas tran ref_start find v(vref) at=$start
  let attenuation = (at_step - at_start) / (($second - 512) * ref_start / 1024)
  let drift = 1e3 * (at_finish - at_start) / attenuation
  let top_low = vecmin(v(top))
  echo "input $vin V: code $sar, attenuation $&attenuation, lowest top $&top_low V, drift $&drift mV"
  if abs(drift) > abs($worst)
    set worst = "$&drift"
  end
  let next = $count + 1
  set count = "$&next"
  destroy all
end

* all four inputs or no figure
if $count = 4
  echo "droop_mv = $worst"
end
.endc
.end
