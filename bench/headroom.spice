headroom: drain margins above saturation in a 20 MHz photon train
* ---------------------------------------------------------------------------
* headroom.spice   drain margins before the last photon of a train
* ---------------------------------------------------------------------------
* Each device's vds and saturation voltage (vdss of the kit's model) are
* read 1 ns before the tenth photon, where the vamp baseline has risen
* most. Device names are the schematic's, so the bench runs on it.
.include $ROOT/spice/nwr_top.spice
.include $ROOT/bench/snspd.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/idle.spice
.include $ROOT/bench/wire_idle.spice
.option method=gear reltol=1e-4

vsup  vdd_in      0 {vdd}
vsupb vdd_bias_in 0 {vdd_bias}

vtrig trig 0 pulse(0 1 100n 20p 20p 60p 50n 10)
xb vdd_in vdd_bias_in trig count snspd readout_fixture bias=20 quench=32 miller=1 holdoff=2

.control
set num_threads=1
save v(xb.xdut.vamp)
save @n.xb.xdut.xamp.xm1.nsg13_lv_nmos[vds] @n.xb.xdut.xamp.xm1.nsg13_lv_nmos[vdss]
save @n.xb.xdut.xamp.xm2.nsg13_lv_nmos[vds] @n.xb.xdut.xamp.xm2.nsg13_lv_nmos[vdss]
save @n.xb.xdut.xamp.xm3.nsg13_lv_pmos[vds] @n.xb.xdut.xamp.xm3.nsg13_lv_pmos[vdss]
save @n.xb.xdut.xamp.xm4.nsg13_lv_pmos[vds] @n.xb.xdut.xamp.xm4.nsg13_lv_pmos[vdss]
save @n.xb.xdut.xservo.xmtail.nsg13_lv_pmos[vds] @n.xb.xdut.xservo.xmtail.nsg13_lv_pmos[vdss]
save @n.xb.xdut.xservo.xmb.nsg13_lv_pmos[vds] @n.xb.xdut.xservo.xmb.nsg13_lv_pmos[vdss]
save @n.xb.xdut.xservo.xmd.nsg13_lv_nmos[vds] @n.xb.xdut.xservo.xmd.nsg13_lv_nmos[vdss]
save @n.xb.xdut.xcomp.xmt.nsg13_lv_pmos[vds] @n.xb.xdut.xcomp.xmt.nsg13_lv_pmos[vdss]
save @n.xb.xdut.xcomp.xm2.nsg13_lv_pmos[vds] @n.xb.xdut.xcomp.xm2.nsg13_lv_pmos[vdss]
save @n.xb.xdut.xcomp.xmh.nsg13_lv_pmos[vds] @n.xb.xdut.xcomp.xmh.nsg13_lv_pmos[vdss]
save @n.xb.xdut.xdac.xmu2_0b.nsg13_lv_pmos[vds] @n.xb.xdut.xdac.xmu2_0b.nsg13_lv_pmos[vdss]
save @n.xb.xdut.xdac.xmc2.nsg13_lv_pmos[vds] @n.xb.xdut.xdac.xmc2.nsg13_lv_pmos[vdss]
save @n.xb.xdut.xdac.xmu4_0b.nsg13_lv_pmos[vds] @n.xb.xdut.xdac.xmu4_0b.nsg13_lv_pmos[vdss]
save @n.xb.xdut.xdac.xmc4.nsg13_lv_pmos[vds] @n.xb.xdut.xdac.xmc4.nsg13_lv_pmos[vdss]
save @n.xb.xdut.xdac.xmrb4.nsg13_lv_pmos[vds] @n.xb.xdut.xdac.xmrb4.nsg13_lv_pmos[vdss]
save @n.xb.xdut.xdac.xmrbc.nsg13_lv_pmos[vds] @n.xb.xdut.xdac.xmrbc.nsg13_lv_pmos[vdss]
save @n.xb.xdut.xbias.xmnm1.nsg13_lv_nmos[vds] @n.xb.xdut.xbias.xmnm1.nsg13_lv_nmos[vdss]
save @n.xb.xdut.xbias.xmnmc.nsg13_lv_nmos[vds] @n.xb.xdut.xbias.xmnmc.nsg13_lv_nmos[vdss]
tran 50p 550n 0 200p
meas tran vamp_base find v(xb.xdut.vamp) at=549n
let vamp_base_mv = vamp_base * 1e3
echo "vamp_base_mv = $&vamp_base_mv"

* one line a device: name, vds and saturation voltage
meas tran drain find @n.xb.xdut.xamp.xm1.nsg13_lv_nmos[vds] at=549n
meas tran saturation find @n.xb.xdut.xamp.xm1.nsg13_lv_nmos[vdss] at=549n
echo "headroom xamp.xm1 $&drain $&saturation"
meas tran drain find @n.xb.xdut.xamp.xm2.nsg13_lv_nmos[vds] at=549n
meas tran saturation find @n.xb.xdut.xamp.xm2.nsg13_lv_nmos[vdss] at=549n
echo "headroom xamp.xm2 $&drain $&saturation"
meas tran drain find @n.xb.xdut.xamp.xm3.nsg13_lv_pmos[vds] at=549n
meas tran saturation find @n.xb.xdut.xamp.xm3.nsg13_lv_pmos[vdss] at=549n
echo "headroom xamp.xm3 $&drain $&saturation"
meas tran drain find @n.xb.xdut.xamp.xm4.nsg13_lv_pmos[vds] at=549n
meas tran saturation find @n.xb.xdut.xamp.xm4.nsg13_lv_pmos[vdss] at=549n
echo "headroom xamp.xm4 $&drain $&saturation"
meas tran drain find @n.xb.xdut.xservo.xmtail.nsg13_lv_pmos[vds] at=549n
meas tran saturation find @n.xb.xdut.xservo.xmtail.nsg13_lv_pmos[vdss] at=549n
echo "headroom xservo.xmtail $&drain $&saturation"
meas tran drain find @n.xb.xdut.xservo.xmb.nsg13_lv_pmos[vds] at=549n
meas tran saturation find @n.xb.xdut.xservo.xmb.nsg13_lv_pmos[vdss] at=549n
echo "headroom xservo.xmb $&drain $&saturation"
meas tran drain find @n.xb.xdut.xservo.xmd.nsg13_lv_nmos[vds] at=549n
meas tran saturation find @n.xb.xdut.xservo.xmd.nsg13_lv_nmos[vdss] at=549n
echo "headroom xservo.xmd $&drain $&saturation"
meas tran drain find @n.xb.xdut.xcomp.xmt.nsg13_lv_pmos[vds] at=549n
meas tran saturation find @n.xb.xdut.xcomp.xmt.nsg13_lv_pmos[vdss] at=549n
echo "headroom xcomp.xmt $&drain $&saturation"
meas tran drain find @n.xb.xdut.xcomp.xm2.nsg13_lv_pmos[vds] at=549n
meas tran saturation find @n.xb.xdut.xcomp.xm2.nsg13_lv_pmos[vdss] at=549n
echo "headroom xcomp.xm2 $&drain $&saturation"
meas tran drain find @n.xb.xdut.xcomp.xmh.nsg13_lv_pmos[vds] at=549n
meas tran saturation find @n.xb.xdut.xcomp.xmh.nsg13_lv_pmos[vdss] at=549n
echo "headroom xcomp.xmh $&drain $&saturation"
meas tran drain find @n.xb.xdut.xdac.xmu2_0b.nsg13_lv_pmos[vds] at=549n
meas tran saturation find @n.xb.xdut.xdac.xmu2_0b.nsg13_lv_pmos[vdss] at=549n
echo "headroom xdac.xmu2_0b $&drain $&saturation"
meas tran drain find @n.xb.xdut.xdac.xmc2.nsg13_lv_pmos[vds] at=549n
meas tran saturation find @n.xb.xdut.xdac.xmc2.nsg13_lv_pmos[vdss] at=549n
echo "headroom xdac.xmc2 $&drain $&saturation"
meas tran drain find @n.xb.xdut.xdac.xmu4_0b.nsg13_lv_pmos[vds] at=549n
meas tran saturation find @n.xb.xdut.xdac.xmu4_0b.nsg13_lv_pmos[vdss] at=549n
echo "headroom xdac.xmu4_0b $&drain $&saturation"
meas tran drain find @n.xb.xdut.xdac.xmc4.nsg13_lv_pmos[vds] at=549n
meas tran saturation find @n.xb.xdut.xdac.xmc4.nsg13_lv_pmos[vdss] at=549n
echo "headroom xdac.xmc4 $&drain $&saturation"
meas tran drain find @n.xb.xdut.xdac.xmrb4.nsg13_lv_pmos[vds] at=549n
meas tran saturation find @n.xb.xdut.xdac.xmrb4.nsg13_lv_pmos[vdss] at=549n
echo "headroom xdac.xmrb4 $&drain $&saturation"
meas tran drain find @n.xb.xdut.xdac.xmrbc.nsg13_lv_pmos[vds] at=549n
meas tran saturation find @n.xb.xdut.xdac.xmrbc.nsg13_lv_pmos[vdss] at=549n
echo "headroom xdac.xmrbc $&drain $&saturation"
meas tran drain find @n.xb.xdut.xbias.xmnm1.nsg13_lv_nmos[vds] at=549n
meas tran saturation find @n.xb.xdut.xbias.xmnm1.nsg13_lv_nmos[vdss] at=549n
echo "headroom xbias.xmnm1 $&drain $&saturation"
meas tran drain find @n.xb.xdut.xbias.xmnmc.nsg13_lv_nmos[vds] at=549n
meas tran saturation find @n.xb.xdut.xbias.xmnmc.nsg13_lv_nmos[vdss] at=549n
echo "headroom xbias.xmnmc $&drain $&saturation"
.endc
.end
