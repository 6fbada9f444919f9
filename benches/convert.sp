* Slaqo whole-circuit conversion, back to back on both paths

.include $ROOT/cells/comparator.spice
.include $ROOT/cells/slaqo.spice
.include $ROOT/benches/sources.inc

* frame inputs: hg/lg in volts, one frame each, threshold 0.7 V
*  f0 hg 0.2003125 (256.4 LSB)   f1 hg 0.4003125   f2 hg 0.6003125
*  f3 lg 0.2003125 (path change) f4 lg 0.6003125   f5 hg 0.05 (path change)
*  f6 lg 0.8 full scale          f7 hg 0.05 (full-scale swing back)
* Inputs move at 600 ns into the previous frame, after its sampling instant.
vhg src_hg 0 pwl(0 0.2003125 850n 0.2003125 851n 0.4003125 1850n 0.4003125 1851n 0.6003125
+ 2850n 0.6003125 2851n 0.8 4850n 0.8 4851n 0.05 5850n 0.05 5851n 0.8 6850n 0.8 6851n 0.05)
vlg src_lg 0 pwl(0 0.4 2850n 0.4 2851n 0.2003125 3850n 0.2003125 3851n 0.6003125
+ 4850n 0.6003125 4851n 0.4 5850n 0.4 5851n 0.8 6850n 0.8 6851n 0.4)
vth src_th 0 dc 0.7
vtrim4 src_trim4 0 dc {vdd}
vtrim3 src_trim3 0 dc 0
vtrim2 src_trim2 0 dc 0
vtrim1 src_trim1 0 dc 0
vtrim0 src_trim0 0 dc 0

.option method=gear reltol=1e-4 klu
.tran 0.1n 8300n

.control
set num_threads=1
save v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(valid) v(src_hg) v(src_lg) v(src_th) v(vref) v(xdut.vcm) v(xdut.top) v(xdut.ref) v(xdut.ts) v(xdut.latch)
+ v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.xcore.xpreamp.tail)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata convert.dat v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(valid) v(src_hg) v(src_lg) v(src_th) v(vref) v(xdut.vcm) v(xdut.top) v(xdut.ref) v(xdut.ts) v(xdut.latch)
+ v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.xcore.xpreamp.tail) v(vdda)
.endc
.end
