model bench: front end at idle, small signal and overload
* ---------------------------------------------------------------------------
* front.spice   node, amplifier, servo and code current at idle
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

* codes: bias 20, quench 32 with q low, miller 1, steer low
vhigh    high    0        {vdd}
rb5      0       bias5    1k
rb4      high    bias4    1k
rb3      0       bias3    1k
rb2      high    bias2    1k
rb1      0       bias1    1k
rb0      0       bias0    1k
rq       0       q        1k
rsteer   0       steer    1k
rqc6     0       quench6  1k
rqc5     high    quench5  1k
rqc4     0       quench4  1k
rqc3     0       quench3  1k
rqc2     0       quench2  1k
rqc1     0       quench1  1k
rqc0     0       quench0  1k
rm1      0       miller1  1k
rm0      high    miller0  1k

* blocks as nwr_top wires them; the servo's reference comes through vdrive
@BLOCKS xbias xdac xinput xamp xservo:vset=vset_in xcomp@
vdrive vset_in vset 0 ac 0

* latch input as the load of det
xdetn  0    det 0   0   sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdetp  vdd  det vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
crdy   rdy  0   20f

* routing loads of nwr_top
@LOADS snspd vamp det vthr vset@

* The idle wire holds the node at 0 V and carries the code current. A 1 H
* stand-in does that at DC and is open at the frequencies of the pulse.
lwire  snspd   wire 1
vwire  wire    0    0

* test currents into the node and into vamp
isignal 0      snspd dc 0 ac 1u pwl(0 0 2n 0 2.02n 20u 6n 20u 6.02n 0)
iprobe  0      vamp  dc 0 ac 0

* The power-on timer's positive feedback stalls gmin and source stepping
* at some slow corners; these guesses start it expired.
.nodeset v(xbias.tcap)={vdd} v(xbias.tb)=0 v(xbias.treset)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------
op
let code_current_ua = i(vwire) * 1e6
let vset_mv = v(vset) * 1e3
let vthr_mv = v(vthr) * 1e3
let vamp_idle_mv = v(vamp) * 1e3
let node_idle_mv = v(snspd) * 1e3
let rdy_idle = v(rdy) / v(vdd)
echo "code_current_ua = $&code_current_ua"
echo "vset_mv = $&vset_mv"
echo "vthr_mv = $&vthr_mv"
echo "vamp_idle_mv = $&vamp_idle_mv"
echo "node_idle_mv = $&node_idle_mv"
echo "rdy_idle = $&rdy_idle"

* ---------------------------------------------------------------------------
* Node capacitance and amplifier response
* ---------------------------------------------------------------------------
* The gain table is fitted with two poles by model_bench.py.
save v(snspd) v(vamp)
ac dec 50 10k 2g
let admittance = 1u / v(snspd)
let node_cap = imag(admittance) / (2 * pi * frequency)
meas ac c_node find node_cap at=100meg
let c_node_ff = c_node * 1e15
echo "c_node_ff = $&c_node_ff"
let gain = abs(v(vamp) / v(snspd))

* coupling corner, below the gain at 50 MHz
meas ac gain_50m find gain at=50meg
let gain_corner = gain_50m / sqrt(2)
meas ac f_low when gain=gain_corner rise=1
let highpass_khz = f_low / 1e3
echo "highpass_khz = $&highpass_khz"
let gain_real = real(v(vamp) / v(snspd))
let gain_imag = imag(v(vamp) / v(snspd))
wrdata amp_gain.dat gain_real gain_imag

* ---------------------------------------------------------------------------
* Output pole, where the admittance at vamp turns through 45 degrees
* ---------------------------------------------------------------------------
alter isignal ac = 0
alter iprobe ac = 1u
ac dec 50 10k 2g
let out_admittance = 1u / v(vamp)
let excess = imag(out_admittance) - real(out_admittance)
meas ac pole when excess=0 cross=last
let amp_out_pole_mhz = pole / 1e6
echo "amp_out_pole_mhz = $&amp_out_pole_mhz"

* ---------------------------------------------------------------------------
* Servo loop crossover, from vamp's response to vset
* ---------------------------------------------------------------------------
alter iprobe ac = 0
alter vdrive ac = 1
save v(vamp) v(vset_in) v(vset)
ac dec 50 100 100meg
let closed = v(vamp) / (v(vset_in) - v(vset))
let outer = abs(closed / (1 - closed))
meas ac ugf when outer=1 fall=1
let servo_ugf_khz = ugf / 1e3
echo "servo_ugf_khz = $&servo_ugf_khz"

* ---------------------------------------------------------------------------
* Overload: 20 uA into the node for 4 ns
* ---------------------------------------------------------------------------
alter vdrive ac = 0
save v(vamp) v(snspd)
tran 10p 40n 0 20p
meas tran vamp_floor min v(vamp) from=2n to=8n
meas tran node_top max v(snspd) from=2n to=8n
let vamp_floor_mv = vamp_floor * 1e3
let overload_node_mv = node_top * 1e3
echo "vamp_floor_mv = $&vamp_floor_mv"
echo "overload_node_mv = $&overload_node_mv"
.endc
.end
