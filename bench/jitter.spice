jitter: noise at vamp over the slope at the threshold crossing
* ---------------------------------------------------------------------------
* jitter.spice   jitter estimate from .noise and the crossing slope
* ---------------------------------------------------------------------------
* An estimate: ngspice has no periodic noise and its devices are silent in
* transient. The noise is that of the idle front end (quench open), the
* slope that of one photon's pulse at the crossing of vthr.
.include $ROOT/spice/nwr_top.spice
.include $ROOT/bench/snspd.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/idle.spice
.option method=gear reltol=1e-4

vsup  vdd_in      0 {vdd}
vsupb vdd_bias_in 0 {vdd_bias}

* one photon at 100 ns
vtrig trig 0 pulse(0 1 100n 20p 20p 60p 1u 1) ac 1
xb vdd_in vdd_bias_in trig count snspd readout_fixture bias=20 quench=32 miller=1 holdoff=2

.control
set num_threads=1
noise v(xb.xdut.vamp) vtrig dec 20 1k 10g
let noise_mv = sqrt(onoise_total^2) * 1e3
echo "noise_mv = $&noise_mv"
save v(xb.xdut.vamp) v(xb.xdut.vthr)
tran 10p 130n 0 20p
let gap = v(xb.xdut.vamp) - v(xb.xdut.vthr)
let fall = deriv(v(xb.xdut.vamp))
meas tran tcross when gap=0 fall=1 from=100n
meas tran slope find fall at=tcross
let slope_v_per_ns = abs(slope) * 1e-9
echo "slope_v_per_ns = $&slope_v_per_ns"
.endc
.end
