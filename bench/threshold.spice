threshold: threshold margins against noise and pulse, one mismatch sample
* ---------------------------------------------------------------------------
* threshold.spice   threshold, offset, noise and pulse in one sample
* ---------------------------------------------------------------------------
* The pulse and the noise are taken on the macro. The threshold and the
* comparator's trip point are taken on a second nwr_bias and nwr_comp of
* the same sample, because the macro's vamp cannot be driven from outside.
* The trip point is the falling one, the level that a photon's pulse meets.
.include $ROOT/spice/nwr_top.spice
.include $ROOT/bench/snspd.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/idle.spice
.option method=gear reltol=1e-3
.option abstol=1e-11 vntol=1e-5 chgtol=1e-15

vsup  vdd_in      0 {vdd}
vsupb vdd_bias_in 0 {vdd_bias}

* one photon at 100 ns
vtrig trig 0 pulse(0 1 100n 20p 20p 60p 1u 1) ac 1
xb vdd_in vdd_bias_in trig count snspd readout_fixture bias=20 quench=32 miller=1 holdoff=2

* second reference and comparator
rvdd2  vdd_in vdd2 1
cvdd2  vdd2   0    1n
iref2  iref2  0    1u
riref2 iref2  0    1g
xbias2 vdd2 0 iref2 vbp2 vbpc2 vbn2 vbnc2 vset2 vset_amp2 vthr2 rdy2 nwr_bias
xcomp2 vdd2 0 vbp2 vbpc2 vamp2 vthr2 det2 nwr_comp
cdet2  det2 0 5f

* vamp2 falls 150 mV below vset2 in 1 us and returns; the comparator's
* delay of about 1 ns is 0.15 mV of ramp
vdelta delta 0 pwl(0 0 1u -150m 2u 0)
bramp  ramp 0 v = v(vset2) + v(delta)
rramp  ramp vamp2 1k

.control
set num_threads=1
noise v(xb.xdut.vamp) vtrig dec 20 1k 10g
let noise_mv = sqrt(onoise_total^2) * 1e3
echo "noise_mv = $&noise_mv"
set noise_value = "$&noise_mv"
save v(xb.xdut.vamp) v(vset2) v(vthr2) v(vamp2) v(det2) v(vdd2) v(delta)

tran 20p 112n 0 50p
meas tran base find v(xb.xdut.vamp) at=99.5n
meas tran bottom min v(xb.xdut.vamp) from=100n to=110n
let pulse_mv = (base - bottom) * 1e3
echo "pulse_mv = $&pulse_mv"
set pulse_value = "$&pulse_mv"

tran 1n 2u 0 2n
let half = 0.5 * v(vdd2)[0]
meas tran tfall when v(det2)=$&half rise=1
meas tran trise when v(det2)=$&half fall=1
meas tran dfall find v(delta) at=tfall
meas tran drise find v(delta) at=trise
meas tran vset_now find v(vset2) at=tfall
meas tran vthr_now find v(vthr2) at=tfall
let threshold_mv = (vset_now - vthr_now) * 1e3
let offset_mv = (vthr_now - vset_now - dfall) * 1e3
let midpoint_offset_mv = offset_mv - 0.5e3 * (drise - dfall)
let margin_mv = threshold_mv - abs(offset_mv)
let noise_ratio = margin_mv / $noise_value
let pulse_fraction = (threshold_mv + abs(offset_mv)) / $pulse_value
echo "threshold_mv = $&threshold_mv"
echo "offset_mv = $&offset_mv"
echo "midpoint_offset_mv = $&midpoint_offset_mv"
echo "noise_ratio = $&noise_ratio"
echo "pulse_fraction = $&pulse_fraction"
.endc
.end
