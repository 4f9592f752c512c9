.. ---------------------------------------------------------------------------
.. datasheet.rst   nanowire readout macro datasheet
.. ---------------------------------------------------------------------------

==============================
nwr_top nanowire readout macro
==============================

1 Description
=============

nwr_top reads out one superconducting nanowire single-photon detector in
IHP SG13G2 with sg13_lv MOS at 1.2 V. A 6-bit PMOS current DAC on its own
supply biases the nanowire through the pin snspd, and a 20 kohm rhigh load
turns the hotspot into a pulse of about 50 mV. A 1 pF cap_cmim couples the
pulse into a cascoded common-source amplifier whose gate is held by a slow
servo through 250 kohm of rhigh, so that vamp idles at vset (350 mV). A
PMOS-pair hysteretic comparator trips 70 mV below vset and sets a
transistor-level SR latch, whose output is the count pulse.

The latch output closes the binary-weighted quench switch, steers the DAC
current to vss for about 4 ns so that the hotspot heals, and starts a
current-starved delay. The current returns to the healed wire over more
than 2 ns while the switch is still closed. At the end of the hold-off the
latch is reset, the selected switch bits open behind a resistive damper
bit that opens last, and detection stays blanked for about 8 ns. Every
bias is mirrored from the 1 uA reference drawn from iref, and a power-on
hold (rdy) keeps the latch reset and the wire unbiased until the front end
has settled. The digital block nwr_regs holds the codes behind a serial
port and counts the count pulses.

.. image:: img/blocks.png

Every analog leaf is drawn, and the extracted netlists (capacitance only)
stand in every characteristic of section 5. The routing between the
leaves is not drawn yet and carries estimated wire loads. The datasheet covers 1.08 V to 1.32 V and -40 C to 85 C, which
stands in for the cold stage until cryogenic model cards exist.

2 Ports
=======

The ports of the analog macro and their nominal codes are listed in the
following table. Codes are static CMOS levels on vdd.

================  =========  ==============================================  ==========
Port              Direction  Function                                        Nominal
================  =========  ==============================================  ==========
vdd               supply     core supply, 1.08 V to 1.32 V                   1.2 V
vdd_bias          supply     DAC units, their reference diode and cascode    1.2 V
                             line, 1.08 V to 1.32 V with any vdd
vss               ground
iref              input      reference current drawn out of the pin          1 uA
snspd             inout      nanowire anode; the nanowire returns to vss
count             output     high from detection to the end of the hold-off
bias5..bias0      input      DAC code, 0.5 uA a step                         20 (10 uA)
quench6..quench0  input      quench switch bits, binary weighted             32
miller1..miller0  input      servo Miller capacitor code                     1
holdoff2..0       input      hold-off code, about 60 ns/(code+1) up to       2 (20 ns)
                             code 3, shorter from code 4
================  =========  ==============================================  ==========

vdd_bias may sit anywhere in its range whatever vdd is, because each code
bit reaches its cascode switch shifted to the vdd_bias level. The 15 uA
code reads 15.13 uA at ff and 15.06 uA at sf with vdd at 1.08 V, vdd_bias
at 1.32 V and 85 C, and 14.96 uA at ss with vdd at 1.32 V, vdd_bias at
1.08 V and -40 C (dac bench, schematic, no mismatch). Over 40 mismatch
samples at those three pairings and at the five other corners of
signoff/core.toml the drawn DAC stays within 14.39 uA to 15.60 uA at
3 sigma (extracted). Codes above 43 exceed
the nanowire's 22 uA critical current. The bias current of the wire is the
DAC's code current. Only the wire's own current is left out of the power
figure, so the DAC's reference branch on vdd_bias is counted.

3 Register map
==============

nwr_regs is a mode-0 serial port (data sampled on the rising edge of sclk,
miso changed on its falling edge) with 24-bit frames, most significant bit
first. Its frame is listed in the following table.

=======  ====================================================================
Bits     Field
=======  ====================================================================
23       1 reads, 0 writes
22..16   address
15..0    data: a write takes the code from the low bits, a read shifts the
         register out on miso
=======  ====================================================================

A write takes effect when csn rises, and only if exactly 24 rising edges of
sclk came while csn was low. A shorter or longer frame leaves every code
unchanged. A bias write fires a biased wire, and near the top codes the
wire fires again at each re-arm until the code current settles. Counts
across a bias write, and until its current settles, are not photons. miso
is low during the command bits and after reset. The registers are listed
in the following table.

=======  ========  =====  =====  ===========================================
Address  Register  Bits   Reset  Access
=======  ========  =====  =====  ===========================================
0x00     bias      5..0   20     read and write
0x01     quench    6..0   32     read and write
0x02     miller    1..0   1      read and write
0x03     holdoff   2..0   2      read and write
0x04     count     15..0  0      read only, binary
other                     0      reads 0, writes ignored
=======  ========  =====  =====  ===========================================

The photon counter is a 16-bit Gray register clocked by the rising edge of
count, with no enable, reset only by rst_n. A read of address 0x04 takes
the counter through a two-stage synchroniser at the sixth command bit and
shifts it out in binary, so counting never stops. A rate is the difference
of two readings over the time between them, modulo 65536. The port is
timed for sclk up to 20 MHz and count up to 40 MHz.

4 Operation
===========

4.1 Photon and quench
---------------------

After a photon the node rises toward 50 mV, vamp falls through vthr and
the comparator sets the latch. q closes the quench switch and raises
steer, so the wire carries no bias and its hotspot heals within a
nanosecond. steer falls after about 4 ns and the DAC current returns over
more than 2 ns while the switch is still closed. The plot below shows the
first photon of the counting bench at tt with every leaf extracted.

.. image:: img/counting_tt.png

4.2 Release, blanking and hold-off
----------------------------------

At the end of the hold-off the latch is reset, the damper bit closes, the
selected bits open on a slow edge, and the damper opens last. Blanking ends
about 8 ns after the release. The intervals at the nominal codes are listed
in the following table.

================================  ========  ========  ========  ==========================
Interval                          tt        ss        ff        Run
================================  ========  ========  ========  ==========================
photon to count                   2.62 ns   2.55 ns   2.96 ns   counting, extracted
steering window from q            4.03 ns   4.69 ns   3.70 ns   timing, extracted
hold-off, code 2                  20.02 ns  20.51 ns  20.51 ns  timing, extracted
blanking after release            8.09 ns   8.83 ns   7.71 ns   timing, extracted
================================  ========  ========  ========  ==========================

The hold-off timer runs on a PMOS gate capacitor in its own n-well, which
follows the MOS corner and not the 10% corner of cap_cmim, and whose oxide
and threshold move against the trip point of the timer's inverter at the
skewed corners. Over tt, ss, ff, sf at 1.08 V and 85 C, fs at 1.32 V and
-40 C and the three supply pairings of signoff/core.toml the hold-off at
code 2 lies between 18.47 ns and 21.33 ns (timing bench, extracted latch
and timer). At code 3 it is 14.42 ns at tt (timing bench, extracted
latch and timer, run at tt only), within a tenth of 60 ns/(code+1). Part
of each hold-off does not scale with the code, so from code 4 up the
hold-off is shorter than 60 ns/(code+1); codes 4 to 7 have no run of
their own through the transistors. The dead time stays well under the
40 ns of the re-arm case and the 50 ns of the 20 MHz train at every corner. A photon that arrives during the
hold-off, after the steering window, is absorbed by a wire that carries its
bias under the closed switch, and the shunt alone cannot heal it. In the
model the hotspot then stays resistive until the release and is counted
after blanking. In the transistors at tt and ss the node falls at the
release and the hotspot heals without a count. The hold-off map of section
6 and its spot checks show this at code 0.

4.3 Power-on hold
-----------------

rdy holds the latch reset, blank high and steer high from the supply ramp
until a starved timer has outlasted the servo's settling, from 62 us to
103 us after the ramp over the corner crossings (bias_rdy bench,
schematic). A photon during the hold finds the wire unbiased and is not
counted. With iref open the hold is not kept: leakage still charges the
power-on timer, so rdy can rise after some milliseconds on an unbiased
front end. The startup_open bench covers only the 40 us after the ramp,
in which count stays low (row review_open_iref_count).

5 Characteristics
=================

The rows of the specification and the project's own rows are listed in
the following table, from one signoff run of signoff/readout.toml at this
revision. The source column names the netlist: E for every analog leaf
extracted (capacitance only, estimated loads on the routing between
leaves), M for the real-number model, R for the register block. A range
covers the codes or mismatch samples of the row.

====================================  ==============  ==============  ==============  ==============  ===
Row                                   Limit           tt              ss              ff              Src
====================================  ==============  ==============  ==============  ==============  ===
counting, 10 photons at 20 MHz        10              10              10              10              E
counting_no_latch                     0               0               0               0               E
rearm_count                           2               2               2               2               E
rearm_pulse                           >= 0.8          0.996           1.002           1.001           E
quench_resistance (ohm)               <= 500          152             169             161             E
offset_sigma (mV), 40 samples         <= 6                            3.23                            E
threshold_noise, 40 samples           >= 10                           40.4-49.9                       E
threshold_pulse, 40 samples           <= 0.7                          0.222-0.261                     E
jitter (ps), estimate from .noise     <= 20           13.62           13.62           15.88           E
bias_accuracy (uA), 3 sigma of 40     14.1 to 15.9    14.51-15.50     14.39-15.55     14.72-15.60     E
bias_supply_offset (uA), 3 sigma      14.1 to 15.9    14.50-15.51                                     E
stability (deg), Miller 0 to 3        >= 55           100-111         120-133         90-100          E
power (uW), 10 MHz counts             <= 60           51.90                                           E
startup_spurious / startup_detect     0 / 1           0 / 1           0 / 1           0 / 1           E
model_agreement (%)                   <= 10           0.53            2.74            0.90            M
logic_bench, logic_reset              0 / 0           0 / 0                                           R
flow_slack_slow, flow_slack_fast      >= 0 ns         0.314 / 0.101                                   R
flow_routing                          0               0                                               R
stretch_33mhz (stretch)               10              10              10              10              E
stretch_afterpulse (stretch)          0               0               0               0               E
power_margin (uW)                     <= 54           51.90                                           E
jitter_margin (ps)                    <= 17           13.62           13.62           15.88           E
review_codes_peak_wire (uA)           <= 22           10.1-16.0       10.1-15.8       10.2-16.9       E
review_local_q                        <= 1            0.78-0.88       0.82-0.87       0.75-0.94       E
review_amp_pole (MHz)                 >= 20           141             101             207             E
====================================  ==============  ==============  ==============  ==============  ===

5.1 Noise and jitter
--------------------

The jitter is an estimate: the rms noise from .noise (1 kHz to 10 GHz,
quench open) over the slope of one photon's pulse where vamp crosses vthr.
Its terms are listed in the following table (jitter bench, every leaf
extracted).

======================================  ==========  ==========  ==========
Term                                    tt          ss          ff
======================================  ==========  ==========  ==========
noise at vamp, wire idle (mV)           1.33        1.57        1.11
noise at vamp, hotspot resistive (mV)   1.88        2.68        1.34
comparator input noise (mV)             0.33        0.29        0.35
noise of vthr (mV)                      0.20        0.20        0.20
slope at the crossing (V/ns)            0.141       0.198       0.088
estimate (ps)                           13.62       13.62       15.88
======================================  ==========  ==========  ==========

The larger of the two noises at vamp is kept and the other terms add in
rss. With the amplifier at 15 uA both the noise at vamp and the slope
are lower than at 25 uA. At ff the slope is 0.088 V/ns, so a noise of
1.76 mV would already give 20 ps, and ff is the corner to watch. At sf,
1.32 V, -40 C with vdd_bias at 1.32 V the bench gave 13.46 ps without its 10 Gohm node shunt (one run outside
CI, every leaf extracted); with the shunt that corner did not finish
(signoff/pending).

.. image:: img/jitter_corners.png

5.2 Real-number model
---------------------

The model bench simulates the blocks at each corner, writes the model's
parameters and compares the model's photon-to-count delay with one photon
through the transistors. Its main figures are listed in the following
table (model bench, every leaf extracted).

================================  ==========  ==========  ==========
Figure                            tt          ss          ff
================================  ==========  ==========  ==========
delay, transistors (ns)           2.624       2.554       2.963
delay, model (ns)                 2.638       2.624       2.936
quench resistance, code 32 (ohm)  152         169         161
amplifier gain                    8.9         15.9        5.0
amplifier pole (MHz)              150         107         208
threshold (mV)                    70.2        76.6        64.2
comparator delay, 0.2 V/ns (ns)   0.93        0.91        0.92
hold-off, code 2 (ns)             19.1        18.8        20.0
release charge, bits (fC/mS)      -0.82       -0.68       -0.92
release charge, damper (fC)       -2.72       -2.00       -2.37
model counts, 20 MHz train        10          10          10
================================  ==========  ==========  ==========

5.3 Register block
------------------

nwr_regs goes through the kit's stock OpenROAD flow at its slow and fast
corners with a 5% derate (flow bench). It has 543 cells and 114 flip-flops
on a 190 um by 190 um block. The worst slack at each corner is a hold
slack, and the routed block has no routing or DRC violation.

6 Typical curves
================

The count-rate maps come from the real-number model with each corner's
parameters (make maps). Each point is a periodic photon train, and a cross
marks a point where the wire ends latched or held. A few points at the
edges of each map are run through the transistors as spot checks, listed
in results/maps/spot_checks.csv, and every disagreement is listed there.

.. image:: img/map_bias.png

.. image:: img/map_quench.png

.. image:: img/map_holdoff.png

At 20 MHz counting is full from bias code 6 at tt, 5 at ss and 8 at ff,
and the wire is held near the 2 uA heal current just below (codes 4 and 5
at tt, 4 at ss, 4 to 6 at ff), in the model and in the spot checks alike.
No code up to 43 latches the wire. At 20 MHz the quench code never limits
counting. With hold-off code 2 (about 20 ns) the dead time after a photon,
about 2.6 ns to the count, the hold-off and about 8 ns of blanking, is
close to the 30 ns period of 33 MHz, so at 33 MHz counting is full only
from bias code 26 at tt, 24 at ss and 43 at ff, and from quench code 3
upward it loses up to one photon in five (at tt 26.7 MHz of 33.3 MHz at
code 127, 9 of 10 in the transistors' spot check). At 33 MHz hold-off
code 3 (section 4.2) is the setting: the hold-off map counts in full from
code 3 at 33 MHz, and from code 1 at 20 MHz. At 50 MHz counting is short
of full at every hold-off code but code 7 at tt. Hold-off code 0 (about
60 ns) is longer than the 50 ns period, so photons arrive during the hold
and are lost or, in the model, counted late. No map point has an
afterpulse.

The shortfall at 33 MHz comes from the dead time, not from the model's
release charge: trains of 24 photons at tt with the maps' parameters
count 21 at quench code 127 with the release charge set to zero and 20
with it, and 18, 23 and 24 against 17, 23 and 24 at bias codes 10, 20
and 30 (model runs outside make maps). The spot
checks of these maps (model against transistors on one train of ten
photons) agree at 14 of 17 points; the three that disagree are all at
hold-off code 0, where the model counts 8 photons against 5 (tt) and 7
(ss and ff) in the transistors.

The routed register block is shown below.

.. image:: img/nwr_regs_layout.png

7 Blocks
========

The leaves and their share of the power at tt with 10 MHz counts are
listed in the following table (power_leaves bench, every leaf extracted,
make power-leaves). The DAC's row on vdd_bias counts its reference branch
and the steered code current, less the wire's own current.

=============  ==============================================================  ========
Leaf           Contents                                                        Power
=============  ==============================================================  ========
nwr_bias       reference diode, bias and cascode lines, vset ladder, vset_amp  5.45 uW
               branch, power-on timer, the DAC's reference feed
nwr_dac (vdd)  code level shifters, steering drivers and local lines           4.48 uW
nwr_dac        six binary-weighted cascoded PMOS bits and their reference on   2.27 uW
(vdd_bias)     vdd_bias, steering pairs with a slow return edge
nwr_input      20 kohm load, seven-bit quench switch, staged release with a    2.52 uW
               damper bit
nwr_amp        Cc, Rhi, M1 with cascodes at 15 uA, 33 kohm output resistor     18.02 uW
nwr_servo      PMOS-pair OTA, Miller bank with nulling resistor                0.03 uW
nwr_comp       PMOS pair, output node with mirror and hysteresis, inverters    8.19 uW
nwr_latch      NOR SR latch, reset-dominant, q and count buffers               2.84 uW
nwr_delay      starved timers: the hold-off on a PMOS gate capacitor, the      8.08 uW
               steering window and blanking on cap_cmim
total                                                                          51.87 uW
nwr_regs       serial registers and Gray photon counter (standard cells)
=============  ==============================================================  ========

The drawn leaves are listed in the following table, from signoff/core.toml.

=========  ============  ======================================================
Cell       Area (um2)    Matching
=========  ============  ======================================================
nwr_bias   10208         vset and vset_amp ladders of equal rppd strips side by
                         side with end dummies; the reference and its unit
                         copies in one row; the cap_cmim over the devices
nwr_dac    4604          11 x 11 array of unit pairs, every bit and the reference
                         point-symmetric about the centre, a ring of dummies
nwr_input  2028          every quench bit built from one 0.15/0.22 um finger;
                         snspd a 1.6 um Metal1 strap, 3.2 ohm to the farthest bit
nwr_amp    1785          Rhi and the 33 kohm load as equal rhigh segments; the
                         gate, Cc and Rhi inside a vss ring under a Metal3 shield
nwr_servo  6994          pair and mirror common-centroid with dummies; four equal
                         Miller units in a 2x2 array
nwr_comp   494           input pair ABBA with dummies in its own n-well on the
                         tail; mirror side by side with dummies
nwr_latch  221           one NMOS and one PMOS row over a shared track channel
nwr_delay  1516          the hold-off units as fingers of one unit side by side;
                         timer nodes below the middle of the channel, away from
                         q, steer, blank and rst; timer capacitors over the NMOS
                         row under their vss plates
=========  ============  ======================================================

.. image:: img/leaves_layout.png

8 Verification status and open items
====================================

Every row above ran at every corner that it names, with every analog leaf
extracted, and every photon bench started from the idle macro. DRC and
LVS pass for the eight drawn leaves, each of which has a row of its own
in signoff/core.toml at eight corners and supply pairings (the extracted
leaf alone). signoff/crossings.toml runs the shortest benches at eleven
corner crossings, skewed corners and supply pairings: the hold-off window
at all eleven, counting at two crossings and at ff, 85 C with vdd 1.08 V
and vdd_bias 1.32 V, and the DAC's 15 uA code at the three pairings of
section 2, and all pass. In a 20 MHz train at ss every current source and
cascode of the amplifier, servo, comparator and DAC is above saturation
(headroom bench, schematic). Four planted faults are
caught: the latch's set gated by blank (re-arm row), a hold-off starving
source at half width (the model bench's hold-off row), the comparator's
input labels exchanged in the layout (LVS), and long serial frames
accepted (logic bench).

The margins of the project's own rows are listed in the following table.

======================================  ==============  ==============================
Figure                                  Target          Value (run)
======================================  ==============  ==============================
power at tt, 10 MHz counts              <= 54 uW        51.90 uW (power bench)
jitter at tt, ss, ff                    <= 17 ps        15.88 ps at ff (jitter bench)
offset sigma, 200 samples at ss         <= 4.8 mV       3.41 mV (make offset-200)
hold-off, code 2, skewed corners        17.5 to 22.5    18.47 to 21.33 ns (timing)
                                        ns
======================================  ==============  ==============================

The open items are listed in signoff/pending and in the following table.

======================================  ====================================================
Item                                    State
======================================  ====================================================
model against the spot checks           3 of 17 disagree, all at hold-off code 0 (20 MHz)
======================================  ====================================================

The slope at the threshold crossing is below the 0.2 V/ns of the plan at
every corner (0.088 V/ns at ff), while the jitter row is met at every
corner with 1.1 ps of margin on the 17 ps target at ff.
