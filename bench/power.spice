power: supply power with 10 MHz counts, SNSPD bias excluded
* ---------------------------------------------------------------------------
* power.spice   core power at 10 MHz counts
* ---------------------------------------------------------------------------
.include $ROOT/spice/nwr_top.spice
.include $ROOT/bench/snspd.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/idle.spice
.option method=gear reltol=1e-4

vsup  vdd_in      0 {vdd}
vsupb vdd_bias_in 0 {vdd_bias}

* photons every 100 ns; the average runs over four whole periods
vtrig trig 0 pulse(0 1 100n 20p 20p 60p 100n 6)
xb vdd_in vdd_bias_in trig count snspd readout_fixture bias=20 quench=32 miller=1 holdoff=2

.control
set num_threads=1
save v(count) i(vsup) v(xb.vdd)
tran 20p 560n 0 50p
meas tran idd avg i(vsup) from=150n to=550n
meas tran vcore avg v(xb.vdd) from=150n to=550n
let uw = -idd * vcore * 1e6
let ua = -idd * 1e6
echo "uw = $&uw"
echo "idd_ua = $&ua"
.endc
.end
