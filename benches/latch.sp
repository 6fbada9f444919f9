Comparator decision time at 0.4 mV overdrive


* The core at trim code 16, fed as in the converter: both inputs near vcm through
* the sampler's on-resistance, outputs loaded with the logic's input and wire.
* The trip point is found first; then the output is set one way by a large
* input and the next decision is made 0.4 mV past the trip point the other way.
* decision_ns runs from the latch clock's rising half-supply point to cmp or
* cmpb crossing half supply, whichever decision is the slower of the two.

vsupply supply 0 {vdd}
rsupply supply vdda 1
vrefsrc refsrc 0 {vref}
rref refsrc refmid 50
lref refmid vref 2n

xbias vbp vbn vref vdda 0 bias
xvcm vcm vref vdda 0 vcm
xcore inp inn latch trim4 trim3 trim2 trim1 trim0 vbp vref trim_gate trim_gate cmp cmpb vdda 0 comparator
* logic input plus wire, as in the top level
ccmp cmp 0 8f
ccmpb cmpb 0 4f

* inputs on the macro's common mode, each source stepping its half of the difference
vinp inpsrc vcm pwl(0 0 40n 0 45n 0)
rinp inpsrc inp 1k
vinn innsrc vcm pwl(0 0 40n 0 45n 0)
rinn innsrc inn 1k

* two latch pulses of 31 ns, as in the frame
vclock clocksrc 0 pwl(0 0 2n 0 3n {vdd} 34n {vdd} 35n 0 64n 0 65n {vdd} 96n {vdd})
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

.option method=gear reltol=1e-5
.control
set num_threads=1
op
let supply = @vsupply[dc]
let halfv = supply / 2
set half = "$&halfv"
destroy all

* trip point by bisection on the second decision, 12 steps over +-20 mV
set lo = "-0.02"
set hi = "0.02"
repeat 12
  let vd = ($lo + $hi) / 2
  let vp = vd / 2
  let vn = -vd / 2
  alter @vinp[pwl] = [ 0 $&vp 40n $&vp 45n $&vp ]
  alter @vinn[pwl] = [ 0 $&vn 40n $&vn 45n $&vn ]
  set middle = "$&vd"
  tran 0.1n 95n
  let decision = v(cmp)[length(v(cmp)) - 1] gt $half
  if decision
    set hi = $middle
  else
    set lo = $middle
  end
  destroy all
end
let tripv = ($lo + $hi) / 2
set trip = "$&tripv"
echo "trip point $trip V"

* each direction: a 20 mV input sets the output, then 0.4 mV past the trip decides
set worst = 0
foreach dir 1 -1
  let vset = $trip - $dir * 0.02
  let vdec = $trip + $dir * 0.0004
  let psetv = vset / 2
  let nsetv = -vset / 2
  let pdecv = vdec / 2
  let ndecv = -vdec / 2
  alter @vinp[pwl] = [ 0 $&psetv 40n $&psetv 45n $&pdecv ]
  alter @vinn[pwl] = [ 0 $&nsetv 40n $&nsetv 45n $&ndecv ]
  tran 0.02n 95n
  meas tran tclk when v(latch)=$half rise=2
  if $dir = 1
    meas tran tout when v(cmp)=$half rise=1 td=60n
  else
    meas tran tout when v(cmpb)=$half rise=1 td=60n
  end
  let dt = (tout - tclk) * 1e9
  echo "direction $dir: decision in $&dt ns"
  if dt > $worst
    set worst = "$&dt"
  end
  destroy all
end
echo "decision_ns = $worst"
.endc
.end
