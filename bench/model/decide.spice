model bench: comparator, latch, timing, switch and steering
* ---------------------------------------------------------------------------
* decide.spice   decision, hold-off, quench and steering in sequence
* ---------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.option method=gear reltol=1e-4

* supplies and reference
vsupply  vdd_src 0        {vdd}
rsupply  vdd_src vdd      1
csupply  vdd     0        1n
vsupb    vddb_in 0        {vdd_bias}
rsupb    vddb_in vdd_bias 1
csupb    vdd_bias 0       1n
iref     iref    0        1u
riref    iref    0        1g

* codes through 1 kohm: bias 20, quench 32, hold-off 2 (3 in the last run)
vhigh    high    0        {vdd}
rb5      0       bias5    1k
rb4      high    bias4    1k
rb3      0       bias3    1k
rb2      high    bias2    1k
rb1      0       bias1    1k
rb0      0       bias0    1k
rqc6     0       quench6  1k
rqc5     high    quench5  1k
rqc4     0       quench4  1k
rqc3     0       quench3  1k
rqc2     0       quench2  1k
rqc1     0       quench1  1k
rqc0     0       quench0  1k
rh2      0       holdoff2 1k
rh1      high    holdoff1 1k
vselect  select  0        0
bh0      hc0     0        v = v(select) * v(high)
rh0      hc0     holdoff0 1k

* vamp: from vset down at v(rate) V/s from 5 ns, held 250 mV below vset,
* back up over 4 ns from 14 ns
vrate    rate    0        0.1e9
bdrive   drive   0        v = v(vset) - min(v(rate) * max(time - 5n, 0), 0.25)
+                         * min(max((18n - time) / 4n, 0), 1)
rdrive   drive   vamp     1k

* blocks as nwr_top wires them; the DAC feeds the held wire, not the node
@BLOCKS xbias xcomp xlatch xdelay xinput xdac:snspd=wire@
cload  count 0 50f
@LOADS vamp det q steer blank rst vthr vset@

* The node is held at 10 mV and the wire at 0 V, so that the node current
* gives the switch conductance and the wire current the steering.
vnode  snspd   0   10m
vwire  wire    0   0

* idle start, as in the photon benches
.ic v(xlatch.qi)=0 v(xbias.tcap)={vdd}
.option itl1=500
.nodeset v(xbias.tcap)={vdd} v(xbias.tb)=0 v(xbias.treset)=0 v(xlatch.qi)=0
+ v(q)=0 v(steer)=0 v(blank)=0 v(rst)=0 v(det)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vamp) v(det) v(q) v(count) v(steer) v(blank) v(rdy) v(vdd) i(vnode) i(vwire)

* ramps of 0.1 V/ns and 0.2 V/ns at hold-off code 2, 0.4 V/ns at code 3
tran 5p 50n 0 20p
let vamp = v(vamp)
let det = v(det)
let q = v(q)
let count = v(count)
let steer = v(steer)
let blank = v(blank)
let rdy = v(rdy)
let vdd = v(vdd)
let node = -i(vnode)
let wire = i(vwire)
wrdata decide_1.dat vamp det q count steer blank rdy vdd node wire

alter vrate dc = 0.2e9
tran 5p 50n 0 20p
let vamp = v(vamp)
let det = v(det)
let q = v(q)
let count = v(count)
let steer = v(steer)
let blank = v(blank)
let rdy = v(rdy)
let vdd = v(vdd)
let node = -i(vnode)
let wire = i(vwire)
wrdata decide_2.dat vamp det q count steer blank rdy vdd node wire

alter vrate dc = 0.4e9
alter vselect dc = 1
tran 5p 50n 0 20p
let vamp = v(vamp)
let det = v(det)
let q = v(q)
let count = v(count)
let steer = v(steer)
let blank = v(blank)
let rdy = v(rdy)
let vdd = v(vdd)
let node = -i(vnode)
let wire = i(vwire)
wrdata decide_3.dat vamp det q count steer blank rdy vdd node wire
.endc
.end
