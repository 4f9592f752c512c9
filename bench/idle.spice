* ---------------------------------------------------------------------------
* idle.spice   operating-point start of the photon benches
* ---------------------------------------------------------------------------
* Included after the fixture by every bench that starts from the operating
* point with the supplies up. The start-up benches ramp from 0 V and leave
* it out, so that no guess charges a node before the supply is there.
* The latch and the nanowire are bistable at the operating point, and a
* run can settle there with q high or the hotspot open. Each bench starts
* both idle, as rdy and a superconducting wire leave them.
.ic v(xb.xdut.xlatch.qi)=0 v(xb.xwire.h)=0

* Guesses for the operating point, near the settled servo and an expired
* power-on timer, and more Newton iterations; without them gmin and source
* stepping fail at ss in some runs.
.option itl1=500
.nodeset v(xb.xdut.vservo)=0.42 v(xb.xdut.vamp)=0.36 v(xb.xdut.rdy)={vdd}
+ v(xb.xdut.xbias.tcap)={vdd} v(snspd)=0 v(xb.xdut.vset)=0.36
+ v(xb.xdut.vset_amp)=0.36 v(xb.xdut.vthr)=0.29 v(xb.xdut.det)=0
+ v(xb.xdut.q)=0 v(xb.xdut.steer)=0 v(xb.xdut.blank)=0 v(xb.xdut.rst)=0
