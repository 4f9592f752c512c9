front end pulse and noise
* ---------------------------------------------------------------------------
* front.spice   vamp pulse, crossing slope and noise
* ---------------------------------------------------------------------------

* supplies and reference
vsupply  vdd_src 0       {vdd}
rsupply  vdd_src vdd     1
csupply  vdd     0       1n
iref     iref    0       1u
riref    iref    0       1g

* bias lines, as the macro makes them
xbias vdd 0 iref vbp vbpc vbn vbnc vset vset_amp vthr rdy vbpd nwr_bias

* nominal miller code 1
vcode1 code1 0 0
vcode0 code0 0 {vdd}
rcode1 code1 miller1 1k
rcode0 code0 miller0 1k

* pulse copy: node stand-in, 67 mV through 6.7 kohm into 220 fF
vphoton photon 0 pwl(0 0 2u 0 2.0015u 67m 2.0045u 67m 2.0055u 0) ac 1
rphoton photon snspd 6.7k
csnspd snspd 0 220f
xamp vdd 0 vbp vbpc vbnc snspd vservo vset_amp vamp nwr_amp
xservo vdd 0 vbp vbn vamp vset miller1 miller0 vservo nwr_servo
ccomp vamp 0 10f

* noise copy: quench open, node on its 20 kohm load
xload2 snspd2 0 0 rhigh w=0.5e-6 l=6.07e-6 b=0 m=1
csnspd2 snspd2 0 220f
xamp2 vdd 0 vbp vbpc vbnc snspd2 vservo2 vset_amp vamp2 nwr_amp
xservo2 vdd 0 vbp vbn vamp2 vset miller1 miller0 vservo2 nwr_servo
ccomp2 vamp2 0 10f

* rhigh noise check: 20 kohm on 220 fF alone must give kT/C
xcheck check 0 0 rhigh w=0.5e-6 l=6.07e-6 b=0 m=1
ccheck check 0 220f

.option method=gear reltol=1e-4 itl1=500
.control
set num_threads=1
* onoise_total is already an rms voltage
noise v(vamp2) vphoton dec 20 1k 10g
setplot noise2
let noise_mv = onoise_total*1e3
echo "noise_mv = $&noise_mv"

* The ratio is taken against kT/C at 27 C, so away from 27 C it reads
* sqrt(T/300.15) when the rhigh is noisy.
noise v(check) vphoton dec 20 1k 10g
setplot noise4
let kelvin = 273.15+27
let rhigh_noise_ratio = onoise_total/sqrt(1.380649e-23*kelvin/220e-15)
echo "rhigh_noise_ratio = $&rhigh_noise_ratio"

save v(vamp)
tran 5p 2.03u 1.99u
meas tran vamp_base avg v(vamp) from=1.99u to=2u
meas tran vamp_min min v(vamp) from=2u to=2.03u
let level = vamp_base-0.07
meas tran t_cross when v(vamp)=$&level fall=1 from=2u
let t_before = t_cross-10p
let t_after = t_cross+10p
meas tran v_before find v(vamp) at=$&t_before
meas tran v_after find v(vamp) at=$&t_after
let slope = (v_after-v_before)/20p
let vamp_base_mv = vamp_base*1e3
let vamp_min_mv = vamp_min*1e3
let pulse_mv = vamp_base_mv-vamp_min_mv
let slope_v_per_ns = -slope*1e-9
echo "vamp_base_mv = $&vamp_base_mv"
echo "vamp_min_mv = $&vamp_min_mv"
echo "pulse_mv = $&pulse_mv"
echo "slope_v_per_ns = $&slope_v_per_ns"

.endc
.end
