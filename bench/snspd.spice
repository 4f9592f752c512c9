* ---------------------------------------------------------------------------
* snspd.spice   electrothermal nanowire for the benches
* ---------------------------------------------------------------------------
* Bench code, not part of the macro. A photon is a pulse of 1 V on trig.
* A trig held below -0.5 V holds the wire superconducting, so that a bench
* can choose the wire's state at an operating point, where both the
* superconducting and the latched state are solutions.

.subckt snspd pin trig vss lk=50n rhot=10k icrit=22u iheal=2u theal=100p
+ tset=3p tsnap=5p hmin=0.01

* pad and bond wire
cpad  pin vss 100f
lbond pin a   1n

* kinetic inductance and hotspot
* rac stands in for the hotspot's 10 kohm in a noise analysis that keeps
* the wire's idle operating point: ldc shorts it at DC and opens above
* about 1 Hz. A bench raises it with alter; at 1 uohm it is invisible.
lkin  a   b   {lk}
rac   b   b2  1u
ldc   b   b2  1k
vwire b2  c   0
* The state and the current are clamped to their physical ranges, because
* an iterate far outside them overflowed the product in gmin stepping.
bhot  c   vss v = {rhot} * min(max(v(h), 0), 1) * min(max(i(vwire), -1m), 1m)

* hotspot state h, from 0 (superconducting) to 1 (resistive)
* A photon or a current above icrit sets the hotspot. A warm hotspot that
* carries more than iheal grows in proportion to its size, so that a state
* near 0 cannot jump to a held hotspot inside one time step; with a growth
* term of (1 - h) alone, Newton found a held root at an event elsewhere in
* the circuit and the wire switched with no photon.
* The switching terms are smooth steps, because hard ones stall the time step.
ch    h   vss 1p
bstate vss h i = 1p * (
+   min(max(v(set), 0), 1) * (1 - v(h)) / {tset}
+ + (1 - min(max(v(set), 0), 1)) * (
+       min(max(v(grow), 0), 1) * max(v(h), 0) * (1 - v(h)) / {tset}
+     - (1 - min(max(v(grow), 0), 1)) * v(h)
+       * ( min(max(v(warm), 0), 1) / {theal} + (1 - min(max(v(warm), 0), 1)) / {tsnap} ) ) )
bwarm warm vss v = 0.5 * (1 + tanh((v(h) - {hmin}) / 1m))
bover over vss v = 0.5 * (1 + tanh((abs(i(vwire)) - {iheal}) / 20n))
bcalm calm vss v = 0.5 * (1 + tanh((-v(trig) - 0.5) / 50m))
bset  set  vss v = (1 - v(calm)) * max(0.5 * (1 + tanh((v(trig) - 0.5) / 50m)),
+                                     0.5 * (1 + tanh((abs(i(vwire)) - {icrit}) / 50n)))
bgrow grow vss v = (1 - v(calm)) * v(warm) * v(over)
rwarm warm vss 1g
rover over vss 1g
rcalm calm vss 1g
rset  set  vss 1g
rgrow grow vss 1g
.ends snspd
