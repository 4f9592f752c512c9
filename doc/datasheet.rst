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
has settled.

The amplifier, servo and comparator are drawn, and their extracted
netlists (capacitance only) stand in every characteristic below. The other
leaves are simulated from their schematics, with the kit's junction areas,
and the routing between cells carries estimated wire loads. The datasheet
covers 1.08 V to 1.32 V and -40 C to 85 C, which stands in for the cold
stage until cryogenic model cards exist.

2 Ports
=======

The ports and their nominal codes are listed in the following table. Codes
are static CMOS levels on vdd.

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
holdoff2..0       input      hold-off code, about 60 ns/(code+1)             2 (20 ns)
================  =========  ==============================================  ==========

vdd_bias may sit anywhere in its range whatever vdd is. The 15 uA code
reads 14.98 uA with vdd at 1.08 V and vdd_bias at 1.32 V, and 15.13 uA with
vdd at 1.32 V and vdd_bias at 1.08 V (dac bench, schematic, no mismatch),
against 14.96 uA and 15.15 uA with equal supplies. The bias current of the
wire is the DAC's code current. Only the wire's own current is left out of
the power figure, so the DAC's reference branch on vdd_bias is counted.

3 Operation
===========

After a photon the node rises toward 50 mV, vamp falls through vthr and
the comparator sets the latch. q closes the quench switch and raises
steer, so the wire carries no bias and its hotspot heals within a
nanosecond. steer falls after about 4 ns and the DAC current returns over
more than 2 ns while the switch is still closed. At the end of the
hold-off the latch is reset, the damper bit closes, the selected bits open
on a slow edge, and the damper opens last; blanking ends about 8 ns after
the release. The plot below shows the first photon of the counting bench
at tt with the extracted core.

.. image:: img/counting_tt.png

The intervals at the nominal codes are listed in the following table, from
the counting bench (extracted core) and the timing bench (latch and delay,
schematic).

================================  ========  ========  ========
Interval                          tt        ss        ff
================================  ========  ========  ========
photon to count                   1.98 ns   1.93 ns   2.18 ns
steering window from q            4.0 ns    4.6 ns    3.6 ns
hold-off, code 2                  19.8 ns   21.9 ns   18.2 ns
hold-off, code 3                  13.8 ns   15.6 ns   12.6 ns
blanking after release            8.1 ns    9.1 ns    7.5 ns
photon to the end of blanking     28.3 ns   31.6 ns   25.9 ns
================================  ========  ========  ========

The dead time is well under the 40 ns of the re-arm case and the 50 ns of
the 20 MHz train at every corner. The 33 MHz train with the code-3 hold-off
is counted at every corner.

The power-on hold lasts from 62 us to 103 us after the supply ramp over the
corner crossings (bias_rdy bench, schematic), and rdy stays low while iref
is open.

4 Characteristics
=================

The rows of the specification and the project's own rows are listed in
the following table, from one signoff run of signoff/readout.toml in a
clean clone, with the core extracted. A range covers the codes or mismatch
samples of the row.

====================================  ==============  ==============  ==============  ==============
Row                                   Limit           tt              ss              ff
====================================  ==============  ==============  ==============  ==============
counting, 10 photons at 20 MHz        10              10              10              10
counting_no_latch                     0               0               0               0
rearm_count                           2               2               2               2
rearm_pulse                           >= 0.8          1.002           1.004           1.000
quench_resistance (ohm)               <= 500          152             169             161
offset_sigma (mV), 40 samples         <= 6                            5.27
threshold_noise, 40 samples           >= 10                           27.9-39.9
threshold_pulse, 40 samples           <= 0.7                          0.231-0.301
jitter (ps), estimate from .noise     <= 20           14.0            14.9            see below
bias_accuracy (uA), 3 sigma of 40     14.1 to 15.9    14.34-15.65 over the corners
bias_supply_offset (uA), 3 sigma      14.1 to 15.9    14.46-15.57 over the corners and offsets
stability (deg), Miller 0 to 3        >= 55           101-111         122-134         91-100
power (uW), 10 MHz counts             <= 60           59.3
startup_spurious / startup_detect     0 / 1           0 / 1           0 / 1           0 / 1
stretch_33mhz (stretch)               10              10              10              10
stretch_afterpulse (stretch)          0               0               0               0
review_codes_peak_wire (uA)           <= 22           10.0-17.9 over the corners
review_local_q                        <= 1            0.74-0.82       0.82-0.86       0.73-0.87
review_amp_pole (MHz)                 >= 20           145             105             214
====================================  ==============  ==============  ==============  ==============

The jitter is an estimate: the rms noise from .noise (1 kHz to 10 GHz,
quench open) over the slope of one photon's pulse where vamp crosses vthr.
Its terms are listed in the following table.

======================================  ==========  ==========  ==========
Term                                    tt          ss          ff
======================================  ==========  ==========  ==========
noise at vamp, wire idle (mV)           1.59        1.90        1.30
noise at vamp, hotspot resistive (mV)   2.51        3.61        1.31
comparator input noise (mV)             0.34        0.31        0.36
noise of vthr (mV)                      0.20        0.20        0.20
slope at the crossing (V/ns)            0.181       0.243       0.121
estimate (ps)                           14.0        14.9        11.3
======================================  ==========  ==========  ==========

The larger of the two noises at vamp is kept and the other terms add in
rss. The largest contributions at ss are the amplifier's input device and
load and the 20 kohm load resistor. At ff the noise analyses start from the
DC equilibrium of the hold-off loop, with the quench switch half on, so the
ff estimate is not valid and the row that reports the operating point is
open. The power row has 0.7 uW of margin at tt.

5 Blocks
========

The leaves and their static currents at tt (schematic) are listed in the
following table.

=========  ==============================================================  ========
Leaf       Contents                                                        Current
=========  ==============================================================  ========
nwr_bias   reference diode, bias and cascode lines, vset ladder, vset_amp  4.5 uA
           branch, power-on timer, the DAC's reference feed
nwr_dac    six binary-weighted cascoded PMOS bits and their reference on   code +
           vdd_bias, steering pairs with a slow return edge                0.75 uA
nwr_input  20 kohm load, seven-bit quench switch, staged release with a    0
           damper bit
nwr_amp    Cc, Rhi, M1 with cascodes, 33 kohm output resistor (drawn)      24.7 uA
nwr_servo  PMOS-pair OTA, Miller bank with nulling resistor (drawn)        0.03 uA
nwr_comp   PMOS pair, output node with mirror and hysteresis, inverters    6.2 uA
           (drawn)
nwr_latch  NOR SR latch, reset-dominant, q and count buffers               0
nwr_delay  starved timers for hold-off, steering window and blanking       0
=========  ==============================================================  ========

The drawn core is shown below (amplifier, servo, comparator, left to
right).

.. image:: img/core_layout.png

The drawn cells are listed in the following table, from signoff/core.toml.

=========  ============  ======================================================
Cell       Area (um2)    Matching
=========  ============  ======================================================
nwr_amp    1785          Rhi and the 33 kohm load as equal rhigh segments; the
                         gate, Cc and Rhi inside a vss ring under a Metal3 shield
nwr_servo  6994          pair and mirror common-centroid with dummies; four equal
                         Miller units in a 2x2 array
nwr_comp   494           input pair ABBA with dummies in its own n-well on the
                         tail; mirror side by side with dummies
=========  ============  ======================================================

6 Verification status
=====================

Every row above ran at every corner that it names, with the core extracted,
and every photon bench started from the idle macro. DRC and LVS pass for
the three drawn cells. The shortest bench of every block ran at five
corner crossings on the schematic (signoff/crossings.toml). Counting,
re-arm and the ramped start-up pass at every crossing run, and the hold-off
at code 2 reads 16.2 ns at ff, 1.08 V, 85 C and 23.5 ns at ss, 1.32 V,
-40 C, outside its 17 ns to 23 ns window. In a 20 MHz train at ss every
current source and cascode of the amplifier, servo, comparator and DAC is
at least 68 mV above saturation (headroom bench, schematic).

Open, and listed in signoff/pending: the jitter bench's operating point at
ff, the hold-off window at the two crossings above, the register block
nwr_regs with its logic bench and flow, the real-number model nwr_model
and its agreement row, and the planted faults of the model and the logic.
The planted circuit fault that is built (the latch's set gated by blank) is
caught by the re-arm row, and the planted layout fault (the comparator's
input labels exchanged) by LVS.
