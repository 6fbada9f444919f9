Trim DAC reference loop stability

* supplies and reference
vsupply supply 0 {vdd}
rsupply supply vdda 1
vrefsrc refsrc 0 {vref}
rref refsrc refmid 50
lref refmid vref 2n

* bias and core, latch in reset
xbias vbp vbn vref vdda 0 bias
xvcm vcm vref vdda 0 vcm
xcore inp inn latch trim4 trim3 trim2 trim1 trim0 vbp vref amp_out amp_in cmp cmpb vdda 0 comparator
ccmp cmp 0 10f
ccmpb cmpb 0 10f
vclock latch 0 0

* both inputs on the macro's common mode
rinp vcm inp 1k
rinn vcm inn 1k

* trim word 16 to start
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* Loop probe between the amplifier output and the driver gate. Both sources are 0 at DC, so
* the loop keeps its operating point and its loading on both sides.
vloop amp_in amp_out dc 0 ac 1
iloop 0 amp_out dc 0 ac 0

.control
set num_threads=1

* read the supply for the trim word
op
let vdd_volts = v(supply)
set vdd_value = "$&vdd_volts"
set worst = 1000
set worst_ugf = 0
set worst_gain = 0
set voided = 0

foreach code 0 16 31

  * set the trim word
  let bits = $code
  let b4 = floor(bits / 16)
  let v4 = $vdd_value * b4
  let v3 = $vdd_value * (floor(bits / 8) - 2 * b4)
  let v2 = $vdd_value * (floor(bits / 4) - 2 * floor(bits / 8))
  let v1 = $vdd_value * (floor(bits / 2) - 2 * floor(bits / 4))
  let v0 = $vdd_value * (bits - 2 * floor(bits / 2))
  alter vtrim4 dc = $&v4
  alter vtrim3 dc = $&v3
  alter vtrim2 dc = $&v2
  alter vtrim1 dc = $&v1
  alter vtrim0 dc = $&v0

  * voltage injection
  alter @vloop[acmag] = 1
  alter @iloop[acmag] = 0
  ac dec 40 0.1 10g
  let tv = -v(amp_out) / v(amp_in)
  set vplot = $curplot

  * current injection, ti is the current into the amplifier side over that into the driver side
  alter @vloop[acmag] = 0
  alter @iloop[acmag] = 1
  ac dec 40 0.1 10g
  let ix = -i(vloop)
  let ti = (1 - ix) / ix

  * Combine the two injections into the loop gain (Middlebrook, Tian)
  let t = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
  let mag = abs(t)
  let phase = 180 / pi * cph(t)
  let freq = real(frequency)

  * margin at every unity-gain crossing, interpolated in log frequency
  let n = length(mag)
  let k = 0
  let margin = 1000
  let ugf = 0
  while k < n - 1
    let m0 = mag[k]
    let m1 = mag[k+1]
    if (m0 - 1) * (m1 - 1) <= 0
      let x = log10(m0) / (log10(m0) - log10(m1))
      let p = phase[k] + x * (phase[k+1] - phase[k])
      if 180 + p < margin
        let margin = 180 + p
        let ugf = 10 ^ (log10(freq[k]) + x * (log10(freq[k+1]) - log10(freq[k])))
      end
    end
    let k = k + 1
  end

  let gain_db = 20 * log10(mag[0])
  echo "trim $code: margin $&margin deg, unity gain $&ugf Hz, gain at 0.1 Hz $&gain_db dB"

  * A loop whose phase does not start near 0 is not a negative feedback loop, so no margin is printed.
  let phase0 = phase[0]
  if abs(phase0) > 90
    echo "trim $code: loop phase starts at $&phase0 deg"
    set voided = 1
  end
  if margin < $worst
    set worst = "$&margin"
    set worst_ugf = "$&ugf"
    set worst_gain = "$&gain_db"
  end
end

* A loop that never crosses unity gain prints no margin, so the row fails.
let worst_margin = $worst
let worst_mhz = $worst_ugf / 1e6
let worst_db = $worst_gain
if worst_margin < 999 and $voided = 0
  echo "phase_margin_deg = $&worst_margin"
  echo "unity_gain_mhz = $&worst_mhz"
  echo "dc_loop_gain_db = $&worst_db"
end
.endc
.end
