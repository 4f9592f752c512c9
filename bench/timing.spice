latch and delay loop timing
* ---------------------------------------------------------------------------
* timing.spice   hold-off, steering, blanking and set delay
* ---------------------------------------------------------------------------

.option method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------
vsupply  supply  0     {vdd}
rsupply  supply  vdd   1
csupply  vdd     0     1n
vbias    bias    0     {vdd}

* bench reference units: 1 uA into kit diodes, 1 Gohm source resistance
ibn1     bias    vbn1  1u
rbn1     bias    vbn1  1g
xbn1     vbn1    vbn1  0     0     sg13_lv_nmos w=1u l=2u ng=1 m=1
ibn2     bias    vbn2  1u
rbn2     bias    vbn2  1g
xbn2     vbn2    vbn2  0     0     sg13_lv_nmos w=1u l=2u ng=1 m=1
ibn3     bias    vbn3  1u
rbn3     bias    vbn3  1g
xbn3     vbn3    vbn3  0     0     sg13_lv_nmos w=1u l=2u ng=1 m=1

* ---------------------------------------------------------------------------
* Codes and inputs
* ---------------------------------------------------------------------------
vhigh    high    0     {vdd}
rready   high    rdy   1k
vlow     low     0     0
rnready  low     rdyn  1k
rcode2   low     c2    1k
rcode1   high    c1    1k
rcode0   low     c0    1k
rcode3   high    c3    1k
vdet     detsrc  0     pulse(0 {vdd} 10n 100p 100p 3n 1)
rdet     detsrc  det   1k

* ---------------------------------------------------------------------------
* Code 2, code 3 and not-ready loops
* ---------------------------------------------------------------------------
xlatch1  vdd 0 det blank1 rst1 rdy  q1 count1  nwr_latch
xdelay1  vdd 0 vbn1 q1 rdy  c2 c1 c0 rst1 steer1 blank1  nwr_delay
xlatch2  vdd 0 det blank2 rst2 rdy  q2 count2  nwr_latch
xdelay2  vdd 0 vbn2 q2 rdy  c2 c1 c3 rst2 steer2 blank2  nwr_delay
xlatch3  vdd 0 det blank3 rst3 rdyn q3 count3  nwr_latch
xdelay3  vdd 0 vbn3 q3 rdyn c2 c1 c0 rst3 steer3 blank3  nwr_delay

* stand-in loads: quench drivers about 100 fF, count and steer one 74 fF cmim each
xcq1     q1      0     cap_cmim w=8.2u l=8.2u m=1
xcc1     count1  0     cap_cmim w=7u l=7u m=1
xcs1     steer1  0     cap_cmim w=7u l=7u m=1
xcq2     q2      0     cap_cmim w=8.2u l=8.2u m=1
xcc2     count2  0     cap_cmim w=7u l=7u m=1
xcs2     steer2  0     cap_cmim w=7u l=7u m=1
xcq3     q3      0     cap_cmim w=8.2u l=8.2u m=1
xcc3     count3  0     cap_cmim w=7u l=7u m=1
xcs3     steer3  0     cap_cmim w=7u l=7u m=1

* The latch is bistable at the operating point, and the drawn latch can
* settle there on its unstable state; each loop starts idle, as rdy
* leaves it.
.ic v(xlatch1.qi)=0 v(xlatch2.qi)=0 v(xlatch3.qi)=0

.control
set num_threads=1
save v(vdd) v(det) v(q1) v(steer1) v(blank1) v(q2) v(q3) v(steer3) v(blank3) vsupply#branch
tran 10p 60n

let half = 0.5*v(vdd)[0]
meas tran tdet    when v(det)=$&half    rise=1
meas tran tqrise  when v(q1)=$&half     rise=1
meas tran tqfall  when v(q1)=$&half     fall=1
meas tran tsteer  when v(steer1)=$&half fall=1
meas tran tblank  when v(blank1)=$&half fall=1
meas tran tq2rise when v(q2)=$&half     rise=1
meas tran tq2fall when v(q2)=$&half     fall=1
let q_delay_ns   = 1e9*(tqrise - tdet)
let holdoff_ns   = 1e9*(tqfall - tqrise)
let steer_ns     = 1e9*(tsteer - tqrise)
let blank_ns     = 1e9*(tblank - tqfall)
let dead_ns      = 1e9*(tblank - tdet)
let holdoff15_ns = 1e9*(tq2fall - tq2rise)
echo "q_delay_ns = $&q_delay_ns"
echo "holdoff_ns = $&holdoff_ns"
echo "steer_ns = $&steer_ns"
echo "blank_ns = $&blank_ns"
echo "dead_ns = $&dead_ns"
echo "holdoff15_ns = $&holdoff15_ns"

* idle current of the three loops, before the det pulse
meas tran iidle avg i(vsupply) from=7n to=9n
let idd_ua = -1e6*iidle
echo "idd_ua = $&idd_ua"

* not ready: no q, steer and blank held high
meas tran qmax     max v(q3)     from=5n to=60n
meas tran steermin min v(steer3) from=5n to=60n
meas tran blankmin min v(blank3) from=5n to=60n
let q_while_not_ready = qmax
let steer_while_not_ready = steermin/v(vdd)[0]
let blank_while_not_ready = blankmin/v(vdd)[0]
echo "q_while_not_ready = $&q_while_not_ready"
echo "steer_while_not_ready = $&steer_while_not_ready"
echo "blank_while_not_ready = $&blank_while_not_ready"
.endc
.end
