bias_rdy
* ---------------------------------------------------------------------------
* bias_rdy.spice   bias block start-up, ladder and power-on hold
* ---------------------------------------------------------------------------

.option method=gear reltol=1e-4

* supplies, 1 us ramp
vsup1  sup1 0     pwl(0 0 1u {vdd})
rsup1  sup1 vdd1  1
csup1  vdd1 0     1n
vsup2  sup2 0     pwl(0 0 1u {vdd})
rsup2  sup2 vdd2  1
csup2  vdd2 0     1n

* reference, 1 uA with 1 Gohm
vsense iref1 ref1 0
iref1  ref1  0    1u
rref1  ref1  0    1g

* second instance with the reference open
rref2  iref2 0    1g

* blocks and loads
x1 vdd1 0 iref1 vbp1 vbpc1 vbn1 vbnc1 vset1 vseta1 vthr1 rdy1 vbpd1 nwr_bias
x2 vdd2 0 iref2 vbp2 vbpc2 vbn2 vbnc2 vset2 vseta2 vthr2 rdy2 vbpd2 nwr_bias
crdy1  rdy1 0 20f
crdy2  rdy2 0 20f

.control
set num_threads=1
save v(rdy1) v(rdy2) v(vset1) v(vthr1) i(vsup1) i(vsense) v(vdd1)
tran 20n 160u 0 200n

let half = 0.5*v(vdd1)[length(v(vdd1))-1]
meas tran t_rdy when v(rdy1)=$&half rise=1
let rdy_us = (t_rdy - 1u)*1e6
echo "rdy_us = $&rdy_us"

meas tran i_supply avg i(vsup1) from=150u to=160u
meas tran i_ref avg i(vsense) from=150u to=160u
let i_bias_ua = (-i_supply - i_ref)*1e6
echo "i_bias_ua = $&i_bias_ua"

meas tran v_set avg v(vset1) from=150u to=160u
meas tran v_thr avg v(vthr1) from=150u to=160u
let vset_mv = v_set*1e3
let vthr_step_mv = (v_set - v_thr)*1e3
echo "vset_mv = $&vset_mv"
echo "vthr_step_mv = $&vthr_step_mv"

meas tran rdy_open_max max v(rdy2) from=1u to=150u
let rdy_open = 0
if rdy_open_max > half
  let rdy_open = 1
end
echo "rdy_open = $&rdy_open"
.endc
.end
