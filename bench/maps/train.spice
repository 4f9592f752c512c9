maps spot check: a photon train at chosen codes through the transistors
* ---------------------------------------------------------------------------
* train.spice   photon train for the map spot checks
* ---------------------------------------------------------------------------
* python/nwr/maps_spot.py fills the codes, the photon period and tstop.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/nwr_top.spice
.include @ROOT@/bench/snspd.spice
.include @ROOT@/bench/fixture.spice
.include @ROOT@/bench/idle.spice
.include @ROOT@/bench/wire_idle.spice
.option method=gear reltol=1e-4

vsup  vdd_in      0 {vdd}
vsupb vdd_bias_in 0 {vdd_bias}

.param bias=@BIAS@ quench=@QUENCH@ holdoff=@HOLDOFF@ miller=@MILLER@

* periodic photons, the first at @FIRST@
vtrig trig 0 pulse(0 1 @FIRST@ 20p 20p 60p @PERIOD@ @PHOTONS@)
xb vdd_in vdd_bias_in trig count snspd readout_fixture bias={bias} quench={quench}
+ miller={miller} holdoff={holdoff}

.csparam tstop=@TSTOP@
.csparam biascode={bias}
.csparam tmax=50p
.include @ROOT@/bench/record.spice
.end
