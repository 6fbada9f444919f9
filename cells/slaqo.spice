* Slaqo analog part

.subckt slaqo_analog vdda vss vref vin_hg vin_lg vthresh trim4 trim3 trim2 trim1 trim0
+ rng_clk rng cmp latch sel_hg sel_lg trk ts dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0

* range decision ahead of sampling
xrange vin_hg vthresh rng_clk rng rngb vdda vss range_latch

* switches and DAC array
xsampler vin_hg vin_lg sel_hg sel_lg trk ts
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ top ref b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd vcm vref vdda vss sampler
xdac top ref b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd vss capdac

* comparator core, ref on the positive input
xcore ref top latch trim4 trim3 trim2 trim1 trim0 vbp vref trim_gate trim_gate cmp cmpb vdda vss comparator

* references
xbias vbp vbn vref vdda vss bias
xvcm vcm vref vdda vss vcm
xdecap vref vss decap

* phase line wiring, logic to switch drivers (about 60 um of Metal2 each)
xcw_ts ts vss cparasitic c=8f
xcw_trk trk vss cparasitic c=8f
xcw_shg sel_hg vss cparasitic c=8f
xcw_slg sel_lg vss cparasitic c=8f
xcw_lat latch vss cparasitic c=10f
xcw_rclk rng_clk vss cparasitic c=10f
xcw_cmp cmp vss cparasitic c=6f
xcw_rng rng vss cparasitic c=6f
xcw_d9 dac9 vss cparasitic c=6f
xcw_d8 dac8 vss cparasitic c=6f
xcw_d7 dac7 vss cparasitic c=6f
xcw_d6 dac6 vss cparasitic c=6f
xcw_d5 dac5 vss cparasitic c=6f
xcw_d4 dac4 vss cparasitic c=6f
xcw_d3 dac3 vss cparasitic c=6f
xcw_d2 dac2 vss cparasitic c=6f
xcw_d1 dac1 vss cparasitic c=6f
xcw_d0 dac0 vss cparasitic c=6f
.ends slaqo_analog
