servo loop stability
* ---------------------------------------------------------------------------
* loop.spice   servo outer loop margin and local loop Q
* ---------------------------------------------------------------------------
.param miller=1

* supplies and reference
vsupply  vdd_src 0       {vdd}
rsupply  vdd_src vdd     1
csupply  vdd     0       1n
iref     iref    0       1u
riref    iref    0       1g

* bias lines, as the macro makes them
xbias vdd 0 iref vbp vbpc vbn vbnc vset vset_amp vthr rdy vbpd nwr_bias

* codes: miller code, quench 32 with q low
vcode1   code1   0       {vdd*floor(miller/2)}
vcode0   code0   0       {vdd*(miller-2*floor(miller/2))}
rcode1   code1   miller1 1k
rcode0   code0   miller0 1k
vhigh    high    0       {vdd}
rq       0       q       1k
rquench6 0       qc6     1k
rquench5 high    qc5     1k
rquench4 0       qc4     1k
rquench3 0       qc3     1k
rquench2 0       qc2     1k
rquench1 0       qc1     1k
rquench0 0       qc0     1k

* front end with its real loads
* The node is left on its 20 kohm load, as with a hotspot or no wire. An
* idle wire would short it below 1 GHz and only lower the local loop's gain.
xinput vdd 0 vbn q qc6 qc5 qc4 qc3 qc2 qc1 qc0 snspd nwr_input
xamp   vdd 0 vbp vbpc vbnc snspd vservo vset_amp vamp nwr_amp
xservo vdd 0 vbp vbn vbreak vset_in miller1 miller0 vservo nwr_servo
xcomp  vdd 0 vbp vamp vthr det nwr_comp
cpad   snspd   0 100f
cw_in  snspd   0 15f
cw_out vamp    0 6f
cdet   det     0 5f

* drive in series with vset for the outer loop
vdrive  vset_in vset 0 ac 1

* break at the servo's vamp pin, shorted for the outer loop run
lbreak  vamp   vbreak 1n
cinject inject vbreak 1e-21
vinject inject 0      0 ac 0

.option method=gear reltol=1e-4
* The power-on timer's positive feedback stalls gmin and source stepping
* at some slow corners; these guesses start it expired.
.nodeset v(xbias.tcap)={vdd} v(xbias.tb)=0 v(xbias.treset)=0

.control
set num_threads=1
save v(vamp) v(vbreak) v(vset) v(vset_in)

* outer loop with the local loop closed, from the response to vset
* vamp/vset is T/(1+T) for the slow loop, so T = H/(1-H).
ac dec 50 100 100meg
let closed = v(vamp)/(v(vset_in)-v(vset))
let outer = closed/(1-closed)
let outer_mag = abs(outer)
let outer_ph = 180/pi*cph(outer)
meas ac ugf when outer_mag=1 fall=1
meas ac ph_ugf find outer_ph at=ugf
let pm_deg = 180+ph_ugf
let ugf_khz = ugf/1e3
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"

* local loop from the return ratio at the servo's vamp pin
* Every loop passes this pin, and above 1 MHz only the Miller branch still
* carries gain, so the last unity crossing is the local loop around M1. Its
* Q is read from that margin as for a two-pole loop, Q = sqrt(cos pm)/sin pm.
alter lbreak = 1e6
alter cinject = 1
alter vdrive ac = 0
alter vinject ac = 1
ac dec 50 100k 1g
let ratio = -v(vamp)/v(vbreak)
let ratio_mag = abs(ratio)
let ratio_ph = 180/pi*cph(ratio)
meas ac local_ugf when ratio_mag=1 fall=last
meas ac local_ph_ugf find ratio_ph at=local_ugf
let local_pm = 180+local_ph_ugf
let cosine = cos(local_pm*pi/180)
let local_q = sqrt((cosine+abs(cosine))/2)/sin(local_pm*pi/180)
let local_ugf_mhz = local_ugf/1e6

* gain margin of the local loop, where its phase first reaches -180 deg
meas ac local_f180 when ratio_ph=-180 cross=1
meas ac local_mag180 find ratio_mag at=local_f180
let local_gain_margin_db = -20*log10(local_mag180)
echo "local_gain_margin_db = $&local_gain_margin_db"
echo "local_pm_deg = $&local_pm"
echo "local_ugf_mhz = $&local_ugf_mhz"
echo "local_q = $&local_q"
.endc
.end
