Range comparator trip point

.param vthresh=0.6
.param period=62.5n
.param frames=300
.param tstart=1u
.param tend={tstart + frames*16*period}

* Supplies and threshold
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 1
vth vth_src 0 {vthresh}
rth vth_src vthresh 10k

* Ramp vin_hg by 0.2 mV a frame, from 30 mV below the threshold
vin vin_src 0 pwl(0 {vthresh-0.03} {tstart} {vthresh-0.03} {tend} {vthresh+0.03})
rin vin_src vin_hg 1k

* Clock high for one cycle in sixteen, as rng_clk in the frame
vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n {period-1n} {16*period})
rclk clk_src clk 50

xdut vin_hg vthresh clk rng rngb vdda 0 range_latch
crng rng 0 10f
crngb rngb 0 10f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(rng) v(vin_src) v(vth_src) v(vdda)
tran 5n 301u

* Take the ramp value at the first decision above the threshold
meas tran supply find v(vdda) at=10n > /dev/null
let half = supply/2
meas tran ttrip when v(rng)=$&half rise=1 td=1u > /dev/null
meas tran vtrip find v(vin_src) at=ttrip > /dev/null
meas tran vthr find v(vth_src) at=10n > /dev/null
let trip = (vtrip - vthr)*1000
echo "trip_mv = $&trip"
.endc
.end
