model bench: comparator trip points
* ---------------------------------------------------------------------------
* trip.spice   comparator trip points on a slow triangle
* ---------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.option method=gear reltol=1e-4

* supply and reference
vsupply  supply  0     {vdd}
rsupply  supply  vdd   1
csupply  vdd     0     1n
iref     iref    0     1u
riref    iref    0     1g
xbias    vdd 0 iref vbp vbpc vbn vbnc vset vset_amp vthr rdy vbpd nwr_bias
crdy     rdy     0     20f

* triangle from vset to 140 mV below it and back, 35 mV/us
bsweep   sweep   0     v = v(vset) - 0.14 * min(max(time - 0.5u, 0), max(8.5u - time, 0)) / 4u
rsweep   sweep   vamp  1k

* comparator with the latch input as its load
xcomp    vdd 0 vbp vamp vthr det  nwr_comp
xdetn    0   det  0   0   sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdetp    vdd det  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
@LOADS vamp det vthr vset@

* The power-on timer's positive feedback stalls gmin and source stepping
* at some slow corners; these guesses start it expired.
.nodeset v(xbias.tcap)={vdd} v(xbias.tb)=0 v(xbias.treset)=0

.control
set num_threads=1
save v(vamp) v(vthr) v(vset) v(det) v(vdd)
tran 1n 9u 0 2n
let half = 0.5 * v(vdd)[0]
meas tran trip_fall find v(vamp) when v(det)=$&half rise=1
meas tran trip_rise find v(vamp) when v(det)=$&half fall=1
meas tran vthr_ref find v(vthr) at=0.4u
meas tran vset_ref find v(vset) at=0.4u
let trip_fall_mv = trip_fall * 1e3
let trip_rise_mv = trip_rise * 1e3
let trip_vthr_mv = vthr_ref * 1e3
let trip_vset_mv = vset_ref * 1e3
echo "trip_fall_mv = $&trip_fall_mv"
echo "trip_rise_mv = $&trip_rise_mv"
echo "trip_vthr_mv = $&trip_vthr_mv"
echo "trip_vset_mv = $&trip_vset_mv"
.endc
.end
