jitter: noise at the threshold crossing over the slope there
* ---------------------------------------------------------------------------
* jitter.spice   jitter estimate from .noise and the crossing slope
* ---------------------------------------------------------------------------
* An estimate: ngspice has no periodic noise and its devices are silent in
* transient. The noise at vamp is taken with the quench open, once with the
* wire idle and once with the hotspot's 10 kohm in the wire as it is at
* the crossing, and the larger is kept. The comparator's input noise and the
* noise of vthr add in rss. The slope is that of one photon's pulse where
* vamp crosses vthr.
.include $ROOT/spice/nwr_top.spice
.include $ROOT/bench/snspd.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/idle.spice
.include $ROOT/bench/wire_idle.spice
.option method=gear reltol=1e-4

vsup  vdd_in      0 {vdd}
vsupb vdd_bias_in 0 {vdd_bias}

* trig: the photon at 100 ns, plus vcalm, which holds the wire
* superconducting (-1 V) at the operating point
vtrig trig  quiet pulse(0 1 100n 20p 20p 60p 1u 1) ac 1
vcalm quiet 0     -1
xb vdd_in vdd_bias_in trig count snspd readout_fixture bias=20 quench=32 miller=1 holdoff=2

* comparator copy held at its falling trip point, with its own reference
rsup2  vdd_in  vdd2  1
csup2  vdd2    0     1n
iref2  iref2   0     1u
riref2 iref2   0     1g
xbias2 vdd2 0 iref2 vbp2 vbpc2 vbn2 vbnc2 vset2 vset_amp2 vthr2 rdy2 vbpd2 nwr_bias
xcomp2 vdd2 0 vbp2 vin2 vthr2 det2 nwr_comp
cdet2  det2    0     5f
.nodeset v(xbias2.tcap)={vdd} v(xbias2.tb)=0 v(xbias2.treset)=0
vin2   vin2    0     0.3 ac 1

* With every leaf extracted, gmin and source stepping missed the operating
* points of the noise analyses at tt and ff, and the transient fallback
* then outran the time limit. A 10 Gohm shunt from every node to ground
* lets gmin stepping converge; it moves the reference current and the
* slow timer's current by less than 0.1%, and its noise is far below the
* circuit's.
.option rshunt=1e10

.control
set num_threads=1

* Where gmin and source stepping miss the operating point, ngspice falls
* back to a transient from power-up. It runs 150 us, long enough for the
* power-on timer, in 10 ns steps with tight tolerances. These settings hold
* for the noise analyses only. At ff gmin stepping settles instead on the
* equilibrium of the hold-off loop, with q near the supply and rst at
* mid-supply; ready_op reports it.
optran 1 1 1 10n 150u 0
option abstol=1e-11 vntol=1e-5 chgtol=1e-15
set filetype=ascii

* ---------------------------------------------------------------------------
* Noise at vamp, wire idle and hotspot resistive
* ---------------------------------------------------------------------------
* The resistive hotspot is the bench wire's 10 kohm stand-in, so that both
* analyses share the idle operating point.
op
let ready_op = (v(xb.xdut.rdy) gt 0.5 * v(xb.vdd)) * (v(xb.xwire.h) lt 0.01) * (v(xb.xdut.q) lt 0.5 * v(xb.vdd))
echo "ready_op = $&ready_op"
let top = v(vthr2) + 20m
let bottom = v(vthr2) - 20m
set top_value = "$&top"
set bottom_value = "$&bottom"
noise v(xb.xdut.vamp) vtrig dec 20 1k 10g 1
let noise_idle_mv = onoise_total * 1e3
echo "noise_idle_mv = $&noise_idle_mv"
write noise_idle.raw

alter r.xb.xwire.rac = 10k
noise v(xb.xdut.vamp) vtrig dec 20 1k 10g 1
let noise_hot_mv = onoise_total * 1e3
echo "noise_hot_mv = $&noise_hot_mv"
write noise_hot.raw
alter r.xb.xwire.rac = 1u

* ---------------------------------------------------------------------------
* Noise of vthr, wire idle
* ---------------------------------------------------------------------------
noise v(xb.xdut.vthr) vtrig dec 20 1k 10g
let vthr_noise_mv = onoise_total * 1e3
echo "vthr_noise_mv = $&vthr_noise_mv"

* ---------------------------------------------------------------------------
* Comparator input noise at its falling trip point
* ---------------------------------------------------------------------------
* The copy's input falls until det2 trips; the noise at its first stage
* output o, just above that point, is referred back by the gain there,
* which the noise analysis gives as the ratio of its output and input
* spectra at 1 kHz. It is the fourth noise analysis of the run, so its
* spectra are the plot noise7 and its integrals noise8.
dc vin2 $top_value $bottom_value -0.1m
let half = 0.5 * v(vdd2)[0]
meas dc trip2 when v(det2)=$&half rise=1
let just_above = trip2 + 0.3m
set input_value = "$&just_above"
alter vin2 dc = $input_value
noise v(xcomp2.o) vin2 dec 20 1k 10g
let comp_gain = noise7.onoise_spectrum[0] / noise7.inoise_spectrum[0]
let comp_noise_mv = noise8.onoise_total * 1e3 / comp_gain
echo "comp_gain = $&comp_gain"
echo "comp_noise_mv = $&comp_noise_mv"

* ---------------------------------------------------------------------------
* Slope of one photon's pulse at the crossing of vthr
* ---------------------------------------------------------------------------
alter vcalm dc = 0
alter vin2 dc = 0.3
* The transient starts from .ic, so the default short fallback is kept.
optran 1 1 1 100n 10u 0
option abstol=1e-12 vntol=1e-6 chgtol=1e-14
save v(xb.xdut.vamp) v(xb.xdut.vthr) v(xb.xdut.rdy) v(xb.vdd) i(v.xb.xwire.vwire)
tran 10p 130n 0 20p
meas tran rdy_before find v(xb.xdut.rdy) at=99.9n
meas tran wire_before find i(v.xb.xwire.vwire) at=99.9n
let ready = (rdy_before gt 0.5 * v(xb.vdd)[0]) * (abs(wire_before - 10u) le 0.5u)
echo "ready = $&ready"
let gap = v(xb.xdut.vamp) - v(xb.xdut.vthr)
let fall = deriv(v(xb.xdut.vamp))
meas tran tcross when gap=0 fall=1 from=100n
meas tran slope find fall at=tcross
let slope_v_per_ns = abs(slope) * 1e-9
echo "slope_v_per_ns = $&slope_v_per_ns"
.endc
.end
