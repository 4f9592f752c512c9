counting: 10 photons at 20 MHz, 10 uA bias, 20 ns hold-off
* ---------------------------------------------------------------------------
* counting.spice   photon train at 20 MHz
* ---------------------------------------------------------------------------
.include $ROOT/spice/nwr_top.spice
.include $ROOT/bench/snspd.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/idle.spice
.include $ROOT/bench/wire_idle.spice
.option method=gear reltol=1e-4

vsup  vdd_in      0 {vdd}
vsupb vdd_bias_in 0 {vdd_bias}

* ten photons, 50 ns apart, the first at 100 ns
vtrig trig 0 pulse(0 1 100n 20p 20p 60p 50n 10)
xb vdd_in vdd_bias_in trig count snspd readout_fixture bias=20 quench=32 miller=1 holdoff=2

.csparam tstop=660n
.csparam biascode=20
.csparam tmax=50p
.include $ROOT/bench/record.spice
.end
