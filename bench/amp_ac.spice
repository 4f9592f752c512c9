amplifier gain and output pole
* ---------------------------------------------------------------------------
* amp_ac.spice   amplifier midband gain and output pole
* ---------------------------------------------------------------------------

* supplies and reference
vsupply  vdd_src 0       {vdd}
rsupply  vdd_src vdd     1
csupply  vdd     0       1n
iref     iref    0       1u
riref    iref    0       1g

* bias lines, as the macro makes them
xbias vdd 0 iref vbp vbpc vbn vbnc vset vset_amp vthr rdy vbpd nwr_bias

* codes: miller 1, quench 32 with q low
vhigh    high    0       {vdd}
rcode1   0       miller1 1k
rcode0   high    miller0 1k
rq       0       q       1k
rquench6 0       qc6     1k
rquench5 high    qc5     1k
rquench4 0       qc4     1k
rquench3 0       qc3     1k
rquench2 0       qc2     1k
rquench1 0       qc1     1k
rquench0 0       qc0     1k

* front end, with a current drive into the node
xinput vdd 0 vbn q qc6 qc5 qc4 qc3 qc2 qc1 qc0 snspd nwr_input
xamp   vdd 0 vbp vbpc vbnc snspd vservo vset_amp vamp nwr_amp
xservo vdd 0 vbp vbn vamp vset miller1 miller0 vservo nwr_servo
xcomp  vdd 0 vbp vamp vthr det nwr_comp
isignal 0      snspd dc 0 ac 1u
iprobe  0      vamp  dc 0 ac 0
cpad   snspd   0 100f
cw_in  snspd   0 15f
cw_out vamp    0 6f
cdet   det     0 5f

.option method=gear reltol=1e-4
* The power-on timer's positive feedback stalls gmin and source stepping
* at some slow corners; these guesses start it expired.
.nodeset v(xbias.tcap)={vdd} v(xbias.tb)=0 v(xbias.treset)=0

.control
set num_threads=1
save v(snspd) v(vamp)

* output pole: the admittance at vamp turns 45 degrees
* Below a few MHz the servo and the local loop give vamp a negative
* capacitance, so the last crossing of G = B is the RC corner of the output.
* The drive moves to a current probe at vamp with the node left idle.
alter isignal ac = 0
alter iprobe ac = 1u
ac dec 50 10k 2g
let admittance = 1u/v(vamp)
let conductance = real(admittance)
let susceptance = imag(admittance)
let excess = susceptance-conductance
meas ac pole when excess=0 cross=last
let pole_mhz = pole/1e6
let midband = pole/5
set midband_hz = $&midband
echo "pole_mhz = $&pole_mhz"

* midband gain, at a fifth of the pole
* The local loop shapes the gain up to a few MHz (its peak is printed as
* gain_peak_db), so midband is read above it, where one pole droops 0.2 dB.
alter isignal ac = 1u
alter iprobe ac = 0
ac dec 50 10k 2g
let gain = abs(v(vamp)/v(snspd))
meas ac gain_mid find gain at=$midband_hz
meas ac gain_peak max gain from=100k to=100meg
let gain_db = 20*log10(gain_mid)
let gain_peak_db = 20*log10(gain_peak)

echo "gain_db = $&gain_db"
echo "gain_peak_db = $&gain_peak_db"
.endc
.end
