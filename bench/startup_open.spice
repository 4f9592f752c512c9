startup with iref open: the macro must stay in its hold
* ---------------------------------------------------------------------------
* startup_open.spice   power-up with no reference current
* ---------------------------------------------------------------------------
.include $ROOT/spice/nwr_top.spice
.include $ROOT/bench/snspd.spice
.include $ROOT/bench/fixture.spice
.option method=gear reltol=1e-3

* When rdy snaps high the time step stalled at ss after a slow ramp and at
* ff after a fast one with the default tolerances; these still resolve
* 20 nA to 0.05%.
.option abstol=1e-11 vntol=1e-5 chgtol=1e-15

vsup  vdd_in      0 pwl(0 0 1u {vdd})
vsupb vdd_bias_in 0 pwl(0 0 1u {vdd_bias})

* a photon well after the ramp
vtrig trig 0 pulse(0 1 20u 20p 20p 60p 1m 1)
xb vdd_in vdd_bias_in trig count snspd readout_fixture iref_on=0

.control
set num_threads=1
save v(count) v(xb.vdd) v(xb.xdut.rdy)
tran 1n 40u 0 20n
meas tran count_max max v(count) from=1.5u to=40u
meas tran rdy_max max v(xb.xdut.rdy) from=1.5u to=40u
meas tran vdd_end find v(xb.vdd) at=40u
let count_high = count_max gt (0.5 * vdd_end)
let rdy_high = rdy_max gt (0.5 * vdd_end)
echo "count_high = $&count_high"
echo "rdy_high = $&rdy_high"
.endc
.end
