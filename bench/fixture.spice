* ---------------------------------------------------------------------------
* fixture.spice   macro with its bench nanowire, codes and reference
* ---------------------------------------------------------------------------
* Bench code. The supplies arrive at vdd_in and vdd_bias_in; a photon is a
* 1 V pulse on trig.

.subckt readout_fixture vdd_in vdd_bias_in trig count snspd
+ bias=20 quench=32 miller=1 holdoff=2 iref_on=1

* supplies through 1 ohm and 1 nF
rvdd   vdd_in      vdd      1
cvdd   vdd         0        1n
rvddb  vdd_bias_in vdd_bias 1
cvddb  vdd_bias    0        1n

* reference current, 1 Gohm source resistance
iref   iref 0 {1u * iref_on}
riref  iref 0 1g

* codes through 1 kohm
vb5 b5 0 {vdd * (floor(bias / 32) - 2 * floor(bias / 64))}
vb4 b4 0 {vdd * (floor(bias / 16) - 2 * floor(bias / 32))}
vb3 b3 0 {vdd * (floor(bias / 8) - 2 * floor(bias / 16))}
vb2 b2 0 {vdd * (floor(bias / 4) - 2 * floor(bias / 8))}
vb1 b1 0 {vdd * (floor(bias / 2) - 2 * floor(bias / 4))}
vb0 b0 0 {vdd * (bias - 2 * floor(bias / 2))}
rb5 b5 bias5 1k
rb4 b4 bias4 1k
rb3 b3 bias3 1k
rb2 b2 bias2 1k
rb1 b1 bias1 1k
rb0 b0 bias0 1k
vq6 q6 0 {vdd * (floor(quench / 64) - 2 * floor(quench / 128))}
vq5 q5 0 {vdd * (floor(quench / 32) - 2 * floor(quench / 64))}
vq4 q4 0 {vdd * (floor(quench / 16) - 2 * floor(quench / 32))}
vq3 q3 0 {vdd * (floor(quench / 8) - 2 * floor(quench / 16))}
vq2 q2 0 {vdd * (floor(quench / 4) - 2 * floor(quench / 8))}
vq1 q1 0 {vdd * (floor(quench / 2) - 2 * floor(quench / 4))}
vq0 q0 0 {vdd * (quench - 2 * floor(quench / 2))}
rq6 q6 quench6 1k
rq5 q5 quench5 1k
rq4 q4 quench4 1k
rq3 q3 quench3 1k
rq2 q2 quench2 1k
rq1 q1 quench1 1k
rq0 q0 quench0 1k
vm1 m1 0 {vdd * (floor(miller / 2) - 2 * floor(miller / 4))}
vm0 m0 0 {vdd * (miller - 2 * floor(miller / 2))}
rm1 m1 miller1 1k
rm0 m0 miller0 1k
vh2 h2 0 {vdd * (floor(holdoff / 4) - 2 * floor(holdoff / 8))}
vh1 h1 0 {vdd * (floor(holdoff / 2) - 2 * floor(holdoff / 4))}
vh0 h0 0 {vdd * (holdoff - 2 * floor(holdoff / 2))}
rh2 h2 holdoff2 1k
rh1 h1 holdoff1 1k
rh0 h0 holdoff0 1k

* macro, count load and nanowire
xdut vdd vdd_bias 0 iref snspd count
+ bias5 bias4 bias3 bias2 bias1 bias0
+ quench6 quench5 quench4 quench3 quench2 quench1 quench0
+ miller1 miller0 holdoff2 holdoff1 holdoff0 nwr_top
cload count 0 50f
xwire snspd trig 0 snspd
.ends readout_fixture

