Sampler on-resistance over the input range

* supplies and static phases: high-gain path tracking, top plate on vcm
vsupply vdda 0 {vdd}
vsel_hg sel_hg 0 {vdd}
vsel_lg sel_lg 0 0
vtrk trk 0 {vdd}
vts ts 0 {vdd}
vcm vcm 0 0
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

* input swept, probe across the path from vin_hg to bit 9
vin vin_hg 0 0
vprobe b9 vin_hg dc 1m
vlg vin_lg 0 0

* probe across the top-plate switch
vtop top vcm dc 1m
vrefside ref vcm dc 1m

xdut vin_hg vin_lg sel_hg sel_lg trk ts dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ top ref b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd vcm vref vdda 0 sampler

* the macro's common mode, unloaded
* The probes draw microamps, which the divider's high resistance cannot source, so the top-plate
* switch is driven from a source set to the vcm cell's own level at this supply and corner.
xvcm vcmcell vref vdda 0 vcm

* one off T-switch, input at vdda, bus side held by vleak
voffin offin 0 {vdd}
voffsel offsel 0 0
vleak offbus 0 0
xoff offin offbus offsel vdda 0 sampler_tswitch

.control
set num_threads=1

* set the top plate's source to the vcm cell's level
op
let level = v(vcmcell)
alter vcm dc = $&level
echo "vcm_v = $&level"
destroy all

* Sweep twice with opposite probe voltages and use only the differences. The bus also carries
* leakage that never passes the probe (off vref switches through the bit TGs, the off path,
* junctions), and at ff_hot it is several hundred nA against a probe current of a few uA.
dc vin 0 0.8 0.01
alter vprobe dc=-1m
alter vtop dc=-1m
dc vin 0 0.8 0.01

* resistance from the change in drop over the change in probe current
let iprobe = dc1.i(vprobe) - dc2.i(vprobe)
let mux = abs((dc1.v(xdut.bus) - dc1.v(vin_hg)) - (dc2.v(xdut.bus) - dc2.v(vin_hg))) / abs(iprobe)
let bit9 = abs((dc1.v(b9) - dc1.v(xdut.bus)) - (dc2.v(b9) - dc2.v(xdut.bus))) / abs(iprobe)
let top = 2m / abs(dc1.i(vtop) - dc2.i(vtop))

* bit 9 holds 512 units of 2.17 fF
let tau9 = bit9 * 512 * 2.17e-15
let mux_max = 1e-3 * vecmax(mux)
let tau9_max = 1e9 * vecmax(tau9)
let top_kohm = 1e-3 * vecmax(top)
echo "mux_kohm = $&mux_max"
echo "bit9_tau_ns = $&tau9_max"
echo "top_kohm = $&top_kohm"

* Sweep the bus side of the off path with its input at vdda, then at 0 V. The first gives the
* whole current that the off path exchanges with the bus, the difference the part fed from its input.
dc vleak 0 0.8 0.05
alter voffin dc=0
dc vleak 0 0.8 0.05
let leak = 1e9 * vecmax(abs(dc3.i(vleak)))
let feed = 1e9 * vecmax(abs(dc3.i(vleak) - dc4.i(vleak)))
echo "off_leak_na = $&leak"
echo "off_feed_na = $&feed"
.endc
.end
