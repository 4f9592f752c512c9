threshold: threshold margins against noise and pulse, one mismatch sample
* ---------------------------------------------------------------------------
* threshold.spice   threshold, offset, noise and pulse in one sample
* ---------------------------------------------------------------------------
* Every figure comes from the one macro of the sample. For the trip point
* the node is driven from the bench with the hotspot held resistive, so
* the trip amplitude at vamp includes the servo's offset as well as the
* comparator's.
.include $ROOT/spice/nwr_top.spice
.include $ROOT/bench/snspd.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/idle.spice
.option method=gear reltol=1e-4

vsup  vdd_in      0 {vdd}
vsupb vdd_bias_in 0 {vdd_bias}

* trig: the photon at 40 ns, plus vhold, which keeps the hotspot resistive
* (1 V) for the ramps, plus bcalm, which holds the wire superconducting
* (-1 V) until 20 ns while v(calm) is 1
vtrig  trig  held  pulse(0 1 40n 20p 20p 60p 1u 1) ac 1
vhold  held  quiet 0
bcalm  quiet 0     v = (time < 20n) ? -v(calm) : 0
vcalm  calm  0     1
xb vdd_in vdd_bias_in trig count snspd readout_fixture bias=20 quench=32 miller=1 holdoff=2

* node ramp: a current rising at v(rate) A/s from 20 ns into the node's 6.7 kohm
vrate  rate  0     0
bramp  0     snspd i = v(rate) * max(time - 20n, 0)

.control
set num_threads=1

* Where gmin and source stepping miss the operating point, as they do in
* about a quarter of the mismatch samples at ss, ngspice falls back to a
* transient from power-up. It runs 200 us, long enough for the power-on
* timer to run out, in 10 ns steps with tight tolerances, which carry it
* through the rdy edge. The tolerances and the long fallback hold for the
* noise analysis only.
optran 1 1 1 10n 200u 0
option abstol=1e-11 vntol=1e-5 chgtol=1e-15

* ---------------------------------------------------------------------------
* Idle operating point and noise
* ---------------------------------------------------------------------------
op
let vamp_idle = v(xb.xdut.vamp)
let threshold_mv = (v(xb.xdut.vset) - v(xb.xdut.vthr)) * 1e3
let servo_offset_mv = (v(xb.xdut.vamp) - v(xb.xdut.vset)) * 1e3
let ready_op = (v(xb.xdut.rdy) gt 0.5 * v(xb.vdd)) * (v(xb.xwire.h) lt 0.01) * (v(xb.xdut.q) lt 0.5 * v(xb.vdd))
echo "threshold_mv = $&threshold_mv"
echo "servo_offset_mv = $&servo_offset_mv"
echo "ready_op = $&ready_op"
set idle_value = "$&vamp_idle"
set threshold_value = "$&threshold_mv"

* The noise is taken with the wire idle, as it is when no photon has come:
* that is the state in which noise could cross the threshold and count.
noise v(xb.xdut.vamp) vtrig dec 20 1k 10g
let noise_mv = onoise_total * 1e3
echo "noise_mv = $&noise_mv"
set noise_value = "$&noise_mv"

* ---------------------------------------------------------------------------
* Trip amplitude at two ramp rates, extrapolated to a still ramp
* ---------------------------------------------------------------------------
* The two ramps, the second at twice the rate of the first, take vamp down
* at about 0.8 mV/ns and 1.6 mV/ns at tt (1.6 mV/ns and 3.2 mV/ns at ss),
* slow against the comparator, whose kickback stalls vamp near the trip
* point. The trip amplitude is read at vamp when det crosses half the supply
* and extrapolated linearly to a still ramp. The coupling network's droop
* only lengthens a ramp, because the amplitude is read at vamp itself. Each
* ramp stops once det is high.
* Where the operating point of a ramp misses, the transient fallback runs
* 50 us, long enough for the servo to settle; a 10 us fallback left one
* sample at ss with its baseline 226 mV off.
optran 1 1 1 100n 50u 0
option abstol=1e-12 vntol=1e-6 chgtol=1e-14
alter vcalm dc = 0
alter vhold dc = 1
save v(xb.xdut.vamp) v(xb.xdut.det) v(xb.vdd)
alter vrate dc = 20
stop when v(xb.xdut.det) > 0.9
tran 100p 250n 0 500p
delete all
meas tran base2 find v(xb.xdut.vamp) at=19n
let half2 = 0.5 * v(xb.vdd)[0]
meas tran trip2 when v(xb.xdut.det)=$&half2 rise=1 from=20n
meas tran vtrip2 find v(xb.xdut.vamp) at=trip2
let amp2 = base2 - vtrip2
set amp2_value = "$&amp2"
set base_value = "$&base2"

* the slower ramp needs about twice as long
let stop1 = 2 * trip2 + 10n
alter vrate dc = 10
stop when v(xb.xdut.det) > 0.9
tran 100p $&stop1 0 500p
delete all
meas tran base1 find v(xb.xdut.vamp) at=19n
let half1 = 0.5 * v(xb.vdd)[0]
meas tran trip1 when v(xb.xdut.det)=$&half1 rise=1 from=20n
meas tran vtrip1 find v(xb.xdut.vamp) at=trip1
let amp1 = base1 - vtrip1
let amp2 = $amp2_value
let trip_mv = (2 * amp1 - amp2) * 1e3
let overshoot_mv = (amp2 - amp1) * 1e3
let base_shift_mv = ($base_value - $idle_value) * 1e3
echo "trip_mv = $&trip_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "base_shift_mv = $&base_shift_mv"
set trip_value = "$&trip_mv"

* ---------------------------------------------------------------------------
* Pulse of one photon, from the idle wire
* ---------------------------------------------------------------------------
alter vrate dc = 0
alter vhold dc = 0
alter vcalm dc = 1
save v(xb.xdut.vamp) v(xb.xdut.rdy) v(xb.vdd) i(v.xb.xwire.vwire)
tran 20p 52n 0 50p
meas tran base find v(xb.xdut.vamp) at=39.5n
meas tran bottom min v(xb.xdut.vamp) from=40n to=50n
meas tran rdy_before find v(xb.xdut.rdy) at=39.9n
meas tran wire_before find i(v.xb.xwire.vwire) at=39.9n
let ready = (rdy_before gt 0.5 * v(xb.vdd)[0]) * (abs(wire_before - 10u) le 0.5u)
let pulse_mv = (base - bottom) * 1e3
echo "ready = $&ready"
echo "pulse_mv = $&pulse_mv"

* ---------------------------------------------------------------------------
* Margins
* ---------------------------------------------------------------------------
let noise_mv = $noise_value
let threshold_mv = $threshold_value
let offset_mv = $trip_value - threshold_mv
let noise_ratio = (threshold_mv - abs(offset_mv)) / noise_mv
let pulse_fraction = (threshold_mv + abs(offset_mv)) / pulse_mv
echo "offset_mv = $&offset_mv"
echo "noise_ratio = $&noise_ratio"
echo "pulse_fraction = $&pulse_fraction"
.endc
.end
