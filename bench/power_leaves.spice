power by leaf: supply current of each leaf with 10 MHz counts
* ---------------------------------------------------------------------------
* power_leaves.spice   core supply current of each leaf
* ---------------------------------------------------------------------------
* The power bench with each leaf's vdd brought in through its own 0 V
* source. The macro below is nwr_top's own wiring, rendered by
* power_leaves.py, and takes nwr_top's place in the fixture.
.include @HEADER@
.include @NETLIST@

@TOP@
vm_bias  vdd l_bias  0
vm_dac   vdd l_dac   0
vm_input vdd l_input 0
vm_amp   vdd l_amp   0
vm_servo vdd l_servo 0
vm_comp  vdd l_comp  0
vm_latch vdd l_latch 0
vm_delay vdd l_delay 0
@BLOCKS xbias:vdd=l_bias xdac:vdd=l_dac xinput:vdd=l_input xamp:vdd=l_amp xservo:vdd=l_servo xcomp:vdd=l_comp xlatch:vdd=l_latch xdelay:vdd=l_delay@
@LOADS snspd vamp q det steer blank rst vthr vset@
.ends nwr_top

.include @ROOT@/bench/snspd.spice
.include @ROOT@/bench/fixture.spice
.include @ROOT@/bench/idle.spice
.include @ROOT@/bench/wire_idle.spice
.option method=gear reltol=1e-4

vsup  vdd_in      0 {vdd}
vsupb vdd_bias_in 0 {vdd_bias}

* photons every 100 ns, as in the power bench
vtrig trig 0 pulse(0 1 100n 20p 20p 60p 100n 6)
xb vdd_in vdd_bias_in trig count snspd readout_fixture bias=20 quench=32 miller=1 holdoff=2

.control
set num_threads=1
save i(v.xb.xdut.vm_bias) i(v.xb.xdut.vm_dac) i(v.xb.xdut.vm_input) i(v.xb.xdut.vm_amp)
+ i(v.xb.xdut.vm_servo) i(v.xb.xdut.vm_comp) i(v.xb.xdut.vm_latch) i(v.xb.xdut.vm_delay)
+ i(vsupb) i(v.xb.xwire.vwire) v(xb.vdd) v(xb.vdd_bias) v(xb.xdut.rdy)
tran 20p 560n 0 50p
meas tran rdy_before find v(xb.xdut.rdy) at=99.9n
meas tran vcore avg v(xb.vdd) from=150n to=550n
meas tran vbias avg v(xb.vdd_bias) from=150n to=550n
meas tran iddb avg i(vsupb) from=150n to=550n
meas tran iwire avg i(v.xb.xwire.vwire) from=150n to=550n
meas tran ibias avg i(v.xb.xdut.vm_bias) from=150n to=550n
meas tran idac avg i(v.xb.xdut.vm_dac) from=150n to=550n
meas tran iinput avg i(v.xb.xdut.vm_input) from=150n to=550n
meas tran iamp avg i(v.xb.xdut.vm_amp) from=150n to=550n
meas tran iservo avg i(v.xb.xdut.vm_servo) from=150n to=550n
meas tran icomp avg i(v.xb.xdut.vm_comp) from=150n to=550n
meas tran ilatch avg i(v.xb.xdut.vm_latch) from=150n to=550n
meas tran idelay avg i(v.xb.xdut.vm_delay) from=150n to=550n

let bias_uw = ibias * vcore * 1e6
let dac_uw = idac * vcore * 1e6
let input_uw = iinput * vcore * 1e6
let amp_uw = iamp * vcore * 1e6
let servo_uw = iservo * vcore * 1e6
let comp_uw = icomp * vcore * 1e6
let latch_uw = ilatch * vcore * 1e6
let delay_uw = idelay * vcore * 1e6
let dac_supply_uw = (-iddb - iwire) * vbias * 1e6
let uw = bias_uw + dac_uw + input_uw + amp_uw + servo_uw + comp_uw + latch_uw + delay_uw + dac_supply_uw
let ready = rdy_before gt 0.5 * v(xb.vdd)[0]
echo "ready = $&ready"
echo "bias_uw = $&bias_uw"
echo "dac_uw = $&dac_uw"
echo "input_uw = $&input_uw"
echo "amp_uw = $&amp_uw"
echo "servo_uw = $&servo_uw"
echo "comp_uw = $&comp_uw"
echo "latch_uw = $&latch_uw"
echo "delay_uw = $&delay_uw"
echo "dac_supply_uw = $&dac_supply_uw"
echo "uw = $&uw"
.endc
.end
