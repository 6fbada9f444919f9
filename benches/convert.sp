* Slaqo whole-circuit conversion, back to back on both paths

.include $ROOT/cells/comparator.spice
.include $ROOT/cells/slaqo.spice
.include $ROOT/benches/sources.inc

* frame inputs: hg/lg in volts, one frame each, threshold 0.7 V
*  f0 hg 0.2003125 (256.4 LSB, 0.4 LSB past vref/4)
*  f1 hg 0.4003125 (0.4 LSB past vref/2)
*  f2 hg 0.6003125 (0.4 LSB past 3 vref/4)
*  f3 lg 0.2003125 with hg at 0.8 (path change to LG, 0.4 LSB past vref/4)
*  f4 hg 0.05 (path change back to HG, near zero after a mid-scale frame)
*  f5 lg 0.8 with hg at 0.8 (path change to LG, full scale after near zero)
* Inputs move at 600 ns into the previous frame, after its sampling instant.
* Six frames: each whole-circuit microsecond costs about 400 CPU seconds at tt
* (doc/cpu_time.rst), so the bench holds the fewest frames that cover the cases.
vhg src_hg 0 pwl(0 0.2003125 850n 0.2003125 851n 0.4003125 1850n 0.4003125 1851n 0.6003125
+ 2850n 0.6003125 2851n 0.8 3850n 0.8 3851n 0.05 4850n 0.05 4851n 0.8)
vlg src_lg 0 pwl(0 0.4 2850n 0.4 2851n 0.2003125 3850n 0.2003125 3851n 0.4 4850n 0.4 4851n 0.8)
vth src_th 0 dc 0.7
vtrim4 src_trim4 0 dc {vdd}
vtrim3 src_trim3 0 dc 0
vtrim2 src_trim2 0 dc 0
vtrim1 src_trim1 0 dc 0
vtrim0 src_trim0 0 dc 0

.option method=gear reltol=1e-4 klu
.tran 0.1n 6300n

.control
set num_threads=1
save v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(valid) v(src_hg) v(src_lg) v(src_th) v(vref) v(xdut.vcm) v(xdut.top) v(xdut.ref) v(xdut.ts) v(xdut.latch)
+ v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.xcore.xpreamp.tail) v(vdda)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata convert.dat v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(valid) v(src_hg) v(src_lg) v(src_th) v(vref) v(xdut.vcm) v(xdut.top) v(xdut.ref) v(xdut.ts) v(xdut.latch)
+ v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.xcore.xpreamp.tail) v(vdda)
.endc
.end
