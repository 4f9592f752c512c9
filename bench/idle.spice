* ---------------------------------------------------------------------------
* idle.spice   operating-point start of the photon benches
* ---------------------------------------------------------------------------
* Included after the fixture by every bench that starts from the operating
* point with the supplies up. The start-up benches ramp from 0 V and leave
* it out, so that no guess charges a node before the supply is there.
* The latch is bistable at the operating point, and a run can settle there
* with q high. Each bench starts it idle, as rdy leaves it.
.ic v(xb.xdut.xlatch.qi)=0

* The power-on timer is held expired. Where gmin and source stepping fail,
* ngspice falls back to a transient operating point that ramps the supplies
* for a short time only, which would leave rdy low and the wire unbiased
* for the whole run. Each bench prints ready, so a start that is not idle
* fails as such; the start-up benches prove the ramp itself.
.ic v(xb.xdut.xbias.tcap)={vdd}

* Guesses for the operating point, near the settled servo and an expired
* power-on timer, and more Newton iterations; without them gmin and source
* stepping fail at ss in some runs, most of all in mismatch samples, where
* the bias lines were the nodes that missed. The .noise and .op analyses
* see only these guesses, not the .ic lines above, so they repeat the idle
* states.
.option itl1=500
.nodeset v(xb.xdut.vservo)=0.35 v(xb.xdut.vamp)=0.36 v(xb.xdut.rdy)={vdd}
+ v(xb.xdut.vbp)={vdd - 0.5} v(xb.iref)={vdd - 0.5} v(xb.xdut.vbpd)={vdd_bias - 0.5}
+ v(xb.xdut.vbpc)={vdd - 0.9} v(xb.xdut.vbn)=0.35 v(xb.xdut.vbnc)=0.57
+ v(xb.xdut.xbias.tcap)={vdd} v(xb.xdut.xbias.tb)=0 v(xb.xdut.xbias.treset)=0
+ v(xb.xdut.xlatch.qi)=0
+ v(snspd)=0 v(xb.xdut.vset)=0.36
+ v(xb.xdut.vset_amp)=0.36 v(xb.xdut.vthr)=0.29 v(xb.xdut.det)=0
+ v(xb.xdut.q)=0 v(xb.xdut.steer)=0 v(xb.xdut.blank)=0 v(xb.xdut.rst)=0
