review train: three photons at a chosen bias and quench code
* ---------------------------------------------------------------------------
* review_train.spice   photons at design-review codes
* ---------------------------------------------------------------------------
.include $ROOT/spice/nwr_top.spice
.include $ROOT/bench/snspd.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/idle.spice
.include $ROOT/bench/wire_idle.spice
.option method=gear reltol=1e-4

vsup  vdd_in      0 {vdd}
vsupb vdd_bias_in 0 {vdd_bias}

.param bias=20 quench=32

* three photons, 50 ns apart
vtrig trig 0 pulse(0 1 100n 20p 20p 60p 50n 3)
xb vdd_in vdd_bias_in trig count snspd readout_fixture bias={bias} quench={quench} miller=1 holdoff=2

.csparam tstop=360n
.csparam biascode={bias}
.csparam tmax=50p
.include $ROOT/bench/record.spice
.end
