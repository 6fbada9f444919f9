* Slaqo supply current at 1 MS/s

.include $ROOT/cells/comparator.spice
.include $ROOT/cells/slaqo.spice
.include $ROOT/benches/sources.inc

* mid-scale input on the high-gain path, trim at mid code
vhg src_hg 0 dc 0.3
vlg src_lg 0 dc 0.1
vth src_th 0 dc 0.6
vtrim4 src_trim4 0 dc {vdd}
vtrim3 src_trim3 0 dc 0
vtrim2 src_trim2 0 dc 0
vtrim1 src_trim1 0 dc 0
vtrim0 src_trim0 0 dc 0

.option method=gear reltol=1e-4 klu
.tran 0.1n 2300n

.control
set num_threads=1
save i(vsupa) i(vsupd) i(vsref) v(valid)
run

* average over the first two frames; bias and vcm start settled from the operating point
meas tran ia avg i(vsupa) from=250n to=2250n
meas tran idd avg i(vsupd) from=250n to=2250n
meas tran iref avg i(vsref) from=250n to=2250n
let supply = -1e6 * (ia + idd)
let vref_current = -1e6 * iref
let digital = -1e6 * idd
echo "supply_ua = $&supply"
echo "vref_ua = $&vref_current"
echo "logic_ua = $&digital"
.endc
.end
