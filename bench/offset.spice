comparator offset and hysteresis
* ---------------------------------------------------------------------------
* offset.spice   comparator trip points, offset and delay
* ---------------------------------------------------------------------------

.option method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------
vsupply  supply  0     {vdd}
rsupply  supply  vdd   1
csupply  vdd     0     1n
vcomp    vdd     vddc  0

* bias lines and threshold tap from the macro's own reference block
iref     iref    0     1u
riref    iref    0     1g
xbias    vdd 0 iref vbp vbpc vbn vbnc vset vset_amp vthr rdy vbpd nwr_bias
crdy     rdy     0     20f

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
* slow triangle through vthr for the trip points, then an edge falling at
* 0.2 V/ns from the 350 mV idle level to 150 mV below vthr for the delay
vsweep   sweep   0     pwl(0 0.35 0.5u 0.35 2.5u 0.21 4.5u 0.35 5u 0.35 5.0011u 0.13 5.03u 0.13 5.0315u 0.35)
rsweep   sweep   vamp  1k

* ---------------------------------------------------------------------------
* Comparator and its latch load
* ---------------------------------------------------------------------------
x1       vddc 0 vbp vamp vthr det  nwr_comp
xload1   0   det   0   0   sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xload2   vddc det  vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* The power-on timer's positive feedback stalls gmin and source stepping
* at some slow corners; these guesses start it expired.
.nodeset v(xbias.tcap)={vdd} v(xbias.tb)=0 v(xbias.treset)=0

.control
set num_threads=1
save v(vamp) v(vthr) v(det) v(vdd) v(sweep) vcomp#branch
tran 1n 5.04u

let half = 0.5*v(vdd)[0]
meas tran vfall find v(vamp) when v(det)=$&half rise=1
meas tran vrise find v(vamp) when v(det)=$&half fall=1
meas tran vref  find v(vthr) at=1u
let offset_mv = 1000*((vfall + vrise)/2 - vref)
let hyst_mv   = 1000*(vrise - vfall)
echo "offset_mv = $&offset_mv"
echo "hyst_mv = $&hyst_mv"

* idle current with det low
meas tran iidle avg i(vcomp) from=0.3u to=0.45u
let idd_ua = 1e6*iidle
echo "idd_ua = $&idd_ua"

* delay from the vthr crossing to det
let cross = vref
meas tran tcross when v(sweep)=$&cross fall=1 from=4.9u
meas tran tdet   when v(det)=$&half rise=1 from=4.9u
let delay_ns = 1e9*(tdet - tcross)
echo "delay_ns = $&delay_ns"
.endc
.end
