bench nanowire under a held shunt
* ---------------------------------------------------------------------------
* snspd_shunt.spice   nanowire, 20 kohm load and a shunt held 20 ns
* ---------------------------------------------------------------------------
* Ideal parts around the bench nanowire. The parameters come from
* params.spice, which the test writes beside this deck.
.include params.spice
.include snspd.spice

* bias, removed during the shunt when ioff is 0
ibias 0 pin pwl(0 {ion} 1.5n {ion} 1.6n {ioff} 21.9n {ioff} 22n {ion})
rload pin 0 20k
vtrig trig 0 pwl(0 0 1n 0 1.01n 1 1.05n 1 1.06n 0)
vshunt gate 0 pwl(0 0 2n 0 2.01n {shunt_on} 21.99n {shunt_on} 22n 0)
sshunt pin 0 gate 0 shunt
.model shunt sw vt=0.5 vh=0 ron={rshunt} roff=1g
x1 pin trig 0 snspd

.control
set num_threads=1
tran 1p 40n
meas tran h_shunt find v(x1.h) at=21.5n
meas tran h_end find v(x1.h) at=39n
meas tran wire_end find i(v.x1.vwire) at=39n
.endc
.end
