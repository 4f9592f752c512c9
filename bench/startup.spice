startup: supply ramp, a photon during the hold, then the first armed photon
* ---------------------------------------------------------------------------
* startup.spice   power-on hold, servo settling and first count
* ---------------------------------------------------------------------------
* The first photon arrives while rdy is still low and must neither be
* counted nor latch the wire; the second, after the hold, is counted once.
.include $ROOT/spice/nwr_top.spice
.include $ROOT/bench/snspd.spice
.include $ROOT/bench/fixture.spice
.option method=gear reltol=1e-4

* When rdy snaps high the time step stalled at ss after a slow ramp and at
* ff after a fast one with the default tolerances; these still resolve
* 20 nA to 0.05%. With every leaf extracted the step stalled again at ff
* after a 1 us ramp, at rdy's edge, with 1 Tohm from every node to vss;
* 10 Gohm carries it and draws under 0.14 nA from a node, about 0.2% of
* the power-on timer's charging current, as in the jitter bench.
.option abstol=1e-11 vntol=1e-5 chgtol=1e-15 rshunt=1e10

* A gmin of 1e-15 S, against the default 1e-12 S, carried the ff run with
* Miller code 0 and a 100 us ramp through the rdy edge, where the time step
* otherwise collapsed.
.option gmin=1e-15

* latch and nanowire idle at 0 V, as the supply ramp finds them
.ic v(xb.xdut.xlatch.qi)=0 v(xb.xwire.h)=0

.param tramp=1u miller=1 tarmed=250u

vsup  vdd_in      0 pwl(0 0 {tramp} {vdd})
vsupb vdd_bias_in 0 pwl(0 0 {tramp} {vdd_bias})

vtrig trig 0 pwl(0 0 {0.6 * tramp + 2u} 0 {0.6 * tramp + 2u + 20p} 1 {0.6 * tramp + 2.08u} 1
+ {0.6 * tramp + 2.08u + 20p} 0 {tarmed} 0 {tarmed + 20p} 1 {tarmed + 80p} 1 {tarmed + 100p} 0)
xb vdd_in vdd_bias_in trig count snspd readout_fixture bias=20 quench=32 miller={miller} holdoff=2

.csparam tramp={tramp}
.csparam tstop={tarmed + 150n}
.csparam biascode=20
.csparam tmax=10n
.include $ROOT/bench/record.spice
.control
meas tran vamp_ramp_end find v(xb.xdut.vamp) at=$&tramp
let vamp_ramp_end_mv = vamp_ramp_end * 1e3
echo "vamp_ramp_end_mv = $&vamp_ramp_end_mv"
.endc
.end
