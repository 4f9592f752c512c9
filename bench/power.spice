power: supply power with 10 MHz counts, the wire's own current excluded
* ---------------------------------------------------------------------------
* power.spice   core power at 10 MHz counts
* ---------------------------------------------------------------------------
.include $ROOT/spice/nwr_top.spice
.include $ROOT/bench/snspd.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/idle.spice
.include $ROOT/bench/wire_idle.spice
.option method=gear reltol=1e-4

vsup  vdd_in      0 {vdd}
vsupb vdd_bias_in 0 {vdd_bias}

* photons every 100 ns; the average runs over four whole periods
vtrig trig 0 pulse(0 1 100n 20p 20p 60p 100n 6)
xb vdd_in vdd_bias_in trig count snspd readout_fixture bias=20 quench=32 miller=1 holdoff=2

.control
set num_threads=1
save v(count) i(vsup) i(vsupb) i(v.xb.xwire.vwire) v(xb.vdd) v(xb.vdd_bias) v(xb.xdut.rdy)
tran 20p 560n 0 50p
meas tran rdy_before find v(xb.xdut.rdy) at=99.9n
meas tran wire_before find i(v.xb.xwire.vwire) at=99.9n
let ready = (rdy_before gt 0.5 * v(xb.vdd)[0]) * (abs(wire_before - 10u) le 0.5u)
echo "ready = $&ready"
meas tran idd avg i(vsup) from=150n to=550n
meas tran vcore avg v(xb.vdd) from=150n to=550n
meas tran iddb avg i(vsupb) from=150n to=550n
meas tran iwire avg i(v.xb.xwire.vwire) from=150n to=550n
meas tran vbias avg v(xb.vdd_bias) from=150n to=550n

* vdd_bias counts too, less the current that the wire itself carries
let core_uw = -idd * vcore * 1e6
let bias_uw = (-iddb - iwire) * vbias * 1e6
let uw = core_uw + bias_uw
let idd_ua = -idd * 1e6
let iddb_ua = -iddb * 1e6
let wire_ua = iwire * 1e6
echo "uw = $&uw"
echo "core_uw = $&core_uw"
echo "bias_uw = $&bias_uw"
echo "idd_ua = $&idd_ua"
echo "iddb_ua = $&iddb_ua"
echo "wire_ua = $&wire_ua"
.endc
.end
