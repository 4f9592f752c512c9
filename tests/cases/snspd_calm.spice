bench nanowire held superconducting by a negative trig
* ---------------------------------------------------------------------------
* snspd_calm.spice   latched wire released by trig below -0.5 V
* ---------------------------------------------------------------------------
* Ideal parts around the bench nanowire: 10 uA into the 20 kohm load
* alone, which latches after the photon at 1 ns. trig then sits at -1 V
* from 10 ns to 20 ns. Operating points are taken at trig -1 V and +1 V.
.include snspd.spice

ibias 0 pin 10u
rload pin 0 20k
vtrig trig 0 pwl(0 0 1n 0 1.01n 1 1.05n 1 1.06n 0 10n 0 10.1n -1 20n -1 20.1n 0)
x1 pin trig 0 snspd

.control
set num_threads=1
tran 1p 40n
meas tran h_latched find v(x1.h) at=9n
meas tran h_end find v(x1.h) at=39n
meas tran wire_end find i(v.x1.vwire) at=39n
alter vtrig dc = -1
op
let h_calm = v(x1.h)
echo "h_calm = $&h_calm"
alter vtrig dc = 1
op
let h_held = v(x1.h)
echo "h_held = $&h_held"
.endc
.end
