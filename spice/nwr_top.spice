* ---------------------------------------------------------------------------
* nwr_top.spice   nanowire readout macro, top level
* ---------------------------------------------------------------------------

.subckt nwr_top vdd vdd_bias vss iref snspd count
+ bias5 bias4 bias3 bias2 bias1 bias0
+ quench6 quench5 quench4 quench3 quench2 quench1 quench0
+ miller1 miller0 holdoff2 holdoff1 holdoff0

* references and power-on hold
xbias  vdd vss iref vbp vbpc vbn vbnc vset vset_amp vthr rdy vbpd nwr_bias

* nanowire bias, steered to vss during the quench
xdac   vdd vdd_bias vss vbp vbn vbpd bias5 bias4 bias3 bias2 bias1 bias0
+      steer snspd nwr_dac

* load and quench switch
xinput vdd vss vbn q quench6 quench5 quench4 quench3 quench2 quench1 quench0
+      snspd nwr_input

* amplifier and its servo
xamp   vdd vss vbp vbpc vbnc snspd vservo vset_amp vamp nwr_amp
xservo vdd vss vbp vbn vamp vset miller1 miller0 vservo nwr_servo

* detection, latch and timing
xcomp  vdd vss vbp vamp vthr det nwr_comp
xlatch vdd vss det blank rst rdy q count nwr_latch
xdelay vdd vss vbn q rdy holdoff2 holdoff1 holdoff0 rst steer blank nwr_delay

* estimated wire loads
* Routing between the leaves is not drawn yet. These are estimates from
* the floorplan (about 0.2 fF/um of Metal2 and Metal3), not extracted. The
* wiring inside the drawn amplifier, servo and comparator comes from their
* extracted netlists, so snspd and vamp carry only the routing between
* cells here.
cw_snspd snspd vss 10f
cw_vamp  vamp  vss 4f
cw_q     q     vss 10f
cw_det   det   vss 3f
cw_steer steer vss 8f
cw_blank blank vss 4f
cw_rst   rst   vss 4f
cw_vthr  vthr  vss 3f
cw_vset  vset  vss 3f
.ends nwr_top
