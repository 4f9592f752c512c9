fast counting: 10 photons at 33 MHz with a 15 ns hold-off
* ---------------------------------------------------------------------------
* fast_counting.spice   photon train at 33 MHz
* ---------------------------------------------------------------------------
.include $ROOT/spice/nwr_top.spice
.include $ROOT/bench/snspd.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/idle.spice
.include $ROOT/bench/wire_idle.spice
.option method=gear reltol=1e-4

vsup  vdd_in      0 {vdd}
vsupb vdd_bias_in 0 {vdd_bias}

* ten photons, 30 ns apart
vtrig trig 0 pulse(0 1 100n 20p 20p 60p 30n 10)
xb vdd_in vdd_bias_in trig count snspd readout_fixture bias=20 quench=32 miller=1 holdoff=3

.csparam tstop=480n
.csparam biascode=20
.csparam tmax=50p
.include $ROOT/bench/record.spice
.end
