amplifier gain and output pole
* ---------------------------------------------------------------------------
* amp_ac.spice   amplifier midband gain and output pole
* ---------------------------------------------------------------------------

* supplies and bias lines
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
csupply vdd 0 1n
ibpc vbpc 0 1u
xdp vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xrpc vbp vbpc 0 rppd w=0.5e-6 l=590e-6 b=0 m=1
ibnc vdd vbnc 1u
xrnc vbnc vbn 0 rppd w=0.5e-6 l=400e-6 b=0 m=1
xdn vbn vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
vset vset 0 0.35
vsetamp vset_amp 0 0.35

* nominal miller code 1
vcode1 code1 0 0
vcode0 code0 0 {vdd}
rcode1 code1 miller1 1k
rcode0 code0 miller0 1k

* front end, driven at the foot of the load
xamp vdd 0 vbp vbpc vbnc snspd vservo vset_amp vamp nwr_amp
xservo vdd 0 vbp vbn vamp vset miller1 miller0 vservo nwr_servo
xload snspd foot 0 rhigh w=0.5e-6 l=6.07e-6 b=0 m=1
vdrive foot 0 0 ac 1
csnspd snspd 0 220f
ccomp vamp 0 10f
iprobe 0 vamp dc 0 ac 0

.option method=gear reltol=1e-4
.control
set num_threads=1
ac dec 40 10k 1g
let gain = abs(v(vamp)/v(snspd))
meas ac gain_max max gain from=100k to=100meg
let gain_db = 20*log10(gain_max)
echo "gain_db = $&gain_db"

* output pole from the admittance at vamp: conductance at 20 MHz, where the
* local loop has run out of gain, over the capacitance at 300 MHz
alter vdrive ac = 0
alter iprobe ac = 1
ac lin 2 20meg 300meg
let conductance_vec = real(1/v(vamp))
let susceptance_vec = imag(1/v(vamp))
meas ac conductance find conductance_vec at=20meg
meas ac susceptance find susceptance_vec at=300meg
let capacitance = susceptance/(2*pi*300e6)
let pole_mhz = conductance/(2*pi*capacitance)/1e6
let cvamp_ff = capacitance*1e15
echo "pole_mhz = $&pole_mhz"
echo "cvamp_ff = $&cvamp_ff"
.endc
.end
