model bench: one photon through the transistors
* ---------------------------------------------------------------------------
* photon.spice   one photon at the counting bench's codes
* ---------------------------------------------------------------------------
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

* one photon at 100 ns, as the first of the counting bench
vtrig trig 0 pulse(0 1 100n 20p 20p 60p 1u 1)
xb vdd_in vdd_bias_in trig count snspd readout_fixture bias=20 quench=32 miller=1 holdoff=2

.csparam tstop=205n
.csparam biascode=20
.csparam tmax=50p
.include @ROOT@/bench/record.spice
.end
