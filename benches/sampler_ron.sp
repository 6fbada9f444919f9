* Sampler on-resistance over the input range


* supplies and static phases: high-gain path tracking, top plate on vcm
vsupply vdda 0 {vdd}
vsel_hg sel_hg 0 {vdd}
vsel_lg sel_lg 0 0
vtrk trk 0 {vdd}
vts ts 0 {vdd}
vcm vcm 0 {vdd/3}
vref vref 0 {vref}
vdac9 dac9 0 0
vdac8 dac8 0 0
vdac7 dac7 0 0
vdac6 dac6 0 0
vdac5 dac5 0 0
vdac4 dac4 0 0
vdac3 dac3 0 0
vdac2 dac2 0 0
vdac1 dac1 0 0
vdac0 dac0 0 0

* input swept, 1 mV across the path from vin_hg to bit 9
vin vin_hg 0 0
vprobe b9 vin_hg dc 1m
vlg vin_lg 0 0

* 1 mV across the top-plate switch
vtop top vcm dc 1m
vrefside ref vcm dc 1m

xdut vin_hg vin_lg sel_hg sel_lg trk ts dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ top ref b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd vcm vref vdda 0 sampler

.control
set num_threads=1
dc vin 0 0.8 0.02

* path mux and bit 9 TG from the drop across each
let path = 1m / abs(i(vprobe))
let mux = abs(v(vin_hg) - v(xdut.bus)) / abs(i(vprobe))
let bit9 = abs(v(xdut.bus) - v(b9)) / abs(i(vprobe))
let top = 1m / abs(i(vtop))

* bit 9 holds 512 units of 2.17 fF
let tau9 = bit9 * 512 * 2.17e-15
let mux_max = 1e-3 * vecmax(mux)
let tau9_max = 1e9 * vecmax(tau9)
let top_kohm = 1e-3 * vecmax(top)
echo "mux_kohm = $&mux_max"
echo "bit9_tau_ns = $&tau9_max"
echo "top_kohm = $&top_kohm"
.endc
.end
