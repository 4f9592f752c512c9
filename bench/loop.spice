servo loop stability
* ---------------------------------------------------------------------------
* loop.spice   servo outer loop margin and local loop Q
* ---------------------------------------------------------------------------
.param miller=1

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
vset vset 0 0.35 ac 1
vsetamp vset_amp 0 0.35

* miller code
vcode1 code1 0 {vdd*floor(miller/2)}
vcode0 code0 0 {vdd*(miller-2*floor(miller/2))}
rcode1 code1 miller1 1k
rcode0 code0 miller0 1k

* front end
xamp vdd 0 vbp vbpc vbnc snspd vservo vset_amp vamp nwr_amp
xservo vdd 0 vbp vbn vbreak vset miller1 miller0 vservo nwr_servo
xload snspd 0 0 rhigh w=0.5e-6 l=6.07e-6 b=0 m=1
csnspd snspd 0 220f
ccomp vamp 0 10f

* break at the servo input, shorted for the outer loop run
lbreak vamp vbreak 1n
cinject inject vbreak 1e-21
vinject inject 0 0 ac 0

.option method=gear reltol=1e-4
.control
set num_threads=1

* outer loop from the closed-loop response to vset, T = H/(1-H)
ac dec 40 100 100meg
let closed = v(vamp)/v(vset)
let outer = closed/(1-closed)
let outer_mag = abs(outer)
let outer_ph = 180/pi*cph(outer)
meas ac ugf when outer_mag=1 fall=1
meas ac ph_ugf find outer_ph at=ugf
let pm_deg = 180+ph_ugf
let ugf_khz = ugf/1e3
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"

* local loop: every path broken at vamp; in the MHz range only the Miller
* branch carries gain, so the crossing there is the local loop. Its Q is
* taken from that margin as for a two-pole loop, Q = sqrt(cos pm)/sin pm.
alter lbreak = 1e6
alter cinject = 1
alter vset ac = 0
alter vinject ac = 1
ac dec 40 100k 1g
let local = -v(vamp)/v(vbreak)
let local_mag = abs(local)
let local_ph = 180/pi*cph(local)
meas ac local_ugf when local_mag=1 fall=last
meas ac local_ph_ugf find local_ph at=local_ugf
let local_pm = 180+local_ph_ugf
let local_q = sqrt(cos(local_pm*pi/180))/sin(local_pm*pi/180)
let local_ugf_mhz = local_ugf/1e6
echo "local_pm_deg = $&local_pm"
echo "local_ugf_mhz = $&local_ugf_mhz"
echo "local_q = $&local_q"
.endc
.end
