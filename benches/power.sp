* Slaqo supply current at 1 MS/s

.include $ROOT/cells/slaqo.spice
.include $ROOT/cells/slaqo_top.spice
.include $ROOT/benches/sources.inc

* every block as transistors, the logic too
xdut vdda vddd 0 vref vin_hg vin_lg vthresh clk rst_n start trim4 trim3 trim2 trim1 trim0
+ dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid slaqo

* mid-scale input on the high-gain path at a code centre (384.5 LSB), trim at mid code
vhg src_hg 0 dc 0.3003906
vlg src_lg 0 dc 0.1
vth src_th 0 dc 0.6
vtrim4 src_trim4 0 dc {vdd}
vtrim3 src_trim3 0 dc 0
vtrim2 src_trim2 0 dc 0
vtrim1 src_trim1 0 dc 0
vtrim0 src_trim0 0 dc 0

.option method=gear reltol=1e-4 klu
.tran 0.1n 1300n

.control
set num_threads=1
save i(vsupa) i(vsupd) i(vsref) v(valid) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4)
+ v(dout3) v(dout2) v(dout1) v(dout0) v(src_hg) v(src_lg) v(src_th) v(xdut.ts)
run

* average over one frame; bias and vcm start settled from the operating point
meas tran ia avg i(vsupa) from=250n to=1250n
meas tran idd avg i(vsupd) from=250n to=1250n
meas tran iref avg i(vsref) from=250n to=1250n
let supply = -1e6 * (ia + idd)
let vref_current = -1e6 * iref
let digital = -1e6 * idd
echo "supply_ua = $&supply"
echo "vref_ua = $&vref_current"
echo "logic_ua = $&digital"

* words for the post step, which checks them
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata power.dat v(valid) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4)
+ v(dout3) v(dout2) v(dout1) v(dout0) v(src_hg) v(src_lg) v(src_th) v(xdut.ts)
.endc
.end
