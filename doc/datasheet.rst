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

The amplifier, servo and comparator are drawn, and their extracted
netlists (capacitance only) stand in every characteristic of section 5.
The other analog leaves are simulated from their schematics, with the
kit's junction areas, and the routing between cells carries estimated wire
loads. The datasheet covers 1.08 V to 1.32 V and -40 C to 85 C, which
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
holdoff2..0       input      hold-off code, about 60 ns/(code+1)             2 (20 ns)
================  =========  ==============================================  ==========

vdd_bias may sit anywhere in its range whatever vdd is. The 15 uA code
reads 14.98 uA with vdd at 1.08 V and vdd_bias at 1.32 V, and 15.13 uA with
vdd at 1.32 V and vdd_bias at 1.08 V (dac bench, schematic, no mismatch),
against 14.96 uA and 15.15 uA with equal supplies. Codes above 43 exceed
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
unchanged. miso is low during the command bits and after reset. The
registers are listed in the following table.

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
first photon of the counting bench at tt with the extracted core.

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
photon to count                   1.98 ns   1.93 ns   2.18 ns   counting, extracted core
steering window from q            4.0 ns    4.6 ns    3.6 ns    timing, schematic
hold-off, code 2                  19.9 ns   19.3 ns   21.1 ns   timing, schematic
hold-off, code 3                  13.9 ns   13.6 ns   14.7 ns   timing, schematic
blanking after release            8.1 ns    9.2 ns    7.5 ns    timing, schematic
================================  ========  ========  ========  ==========================

The hold-off timer runs on an NMOS gate capacitor, which follows the MOS
corner and not the 10% corner of cap_cmim. At the five corner crossings of
signoff/crossings.toml the hold-off at code 2 lies between 18.1 ns and
21.1 ns (timing bench, schematic). The dead time stays well under the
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
counted, and rdy stays low for good while iref is open.

5 Characteristics
=================

The rows of the specification and the project's own rows are listed in
the following table, from one signoff run of signoff/readout.toml in a
clean clone. The source column names the netlist: E for the extracted core
with the other leaves on the schematic, S for the schematic alone, M for
the real-number model, R for the register block. A range covers the codes
or mismatch samples of the row.

====================================  ==============  ==============  ==============  ==============  ===
Row                                   Limit           tt              ss              ff              Src
====================================  ==============  ==============  ==============  ==============  ===
counting, 10 photons at 20 MHz        10              10              10              10              E
counting_no_latch                     0               0               0               0               E
rearm_count                           2               2               2               2               E
rearm_pulse                           >= 0.8          1.002           1.004           1.000           E
quench_resistance (ohm)               <= 500          152             169             161             S
offset_sigma (mV), 40 samples         <= 6                            5.27                            E
threshold_noise, 40 samples           >= 10                           27.9-39.9                       E
threshold_pulse, 40 samples           <= 0.7                          0.231-0.301                     E
jitter (ps), estimate from .noise     <= 20           14.0            14.9            14.7            E
bias_accuracy (uA), 3 sigma of 40     14.1 to 15.9    14.34-15.65     (all corners)                   S
bias_supply_offset (uA), 3 sigma      14.1 to 15.9    14.46-15.57     (all corners)                   S
stability (deg), Miller 0 to 3        >= 55           101-111         121-134         91-100          E
power (uW), 10 MHz counts             <= 60           59.3                                            E
startup_spurious / startup_detect     0 / 1           0 / 1           0 / 1           0 / 1           E
model_agreement (%)                   <= 10           0.74            1.42            2.82            M
logic_bench, logic_reset              0 / 0           0 / 0                                           R
flow_slack_slow, flow_slack_fast      >= 0 ns         0.314 / 0.101                                   R
flow_routing                          0               0                                               R
stretch_33mhz (stretch)               10              10              10              10              E
stretch_afterpulse (stretch)          0               0               0               0               E
review_codes_peak_wire (uA)           <= 22           10.0-17.9       (all corners)                   E
review_local_q                        <= 1            0.74-0.82       0.82-0.86       0.73-0.87       E
review_amp_pole (MHz)                 >= 20           145             105             214             E
====================================  ==============  ==============  ==============  ==============  ===

5.1 Noise and jitter
--------------------

The jitter is an estimate: the rms noise from .noise (1 kHz to 10 GHz,
quench open) over the slope of one photon's pulse where vamp crosses vthr.
Its terms are listed in the following table (jitter bench, extracted core).

======================================  ==========  ==========  ==========
Term                                    tt          ss          ff
======================================  ==========  ==========  ==========
noise at vamp, wire idle (mV)           1.59        1.90        1.30
noise at vamp, hotspot resistive (mV)   2.51        3.61        1.73
comparator input noise (mV)             0.34        0.31        0.36
noise of vthr (mV)                      0.20        0.20        0.20
slope at the crossing (V/ns)            0.181       0.243       0.121
estimate (ps)                           14.0        14.9        14.7
======================================  ==========  ==========  ==========

The larger of the two noises at vamp is kept and the other terms add in
rss. The largest contributions at tt and ss are the 10 kohm hotspot and
the 20 kohm load resistor. At ff the slope is 0.121 V/ns, so a noise of
2.4 mV would already give 20 ps, and ff is the corner to watch.

.. image:: img/jitter_corners.png

5.2 Real-number model
---------------------

The model bench simulates the blocks at each corner, writes the model's
parameters and compares the model's photon-to-count delay with one photon
through the transistors. Its main figures are listed in the following
table (model bench, extracted core).

================================  ==========  ==========  ==========
Figure                            tt          ss          ff
================================  ==========  ==========  ==========
delay, transistors (ns)           1.977       1.929       2.180
delay, model (ns)                 1.962       1.956       2.118
quench resistance, code 32 (ohm)  152         169         161
amplifier gain                    12.8        22.3        7.2
amplifier pole (MHz)              145         106         205
threshold (mV)                    70.2        76.6        64.2
comparator delay, 0.2 V/ns (ns)   0.85        0.84        0.85
hold-off, code 2 (ns)             20.2        21.5        19.1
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

At 20 MHz counting is full from bias code 5 at tt and ss and from code 6
at ff, and the wire is held near the 2 uA heal current at code 4 (4 and 5
at ff), in the model and in the spot checks alike. At 33 MHz counting is
full from code 8, 7 and 11. No code up to 43 latches the wire. The quench
code does not limit counting at 20 MHz or 33 MHz at any corner. Hold-off
code 0 (about 60 ns) is longer than the 50 ns period, so photons arrive
during the hold and are lost or, in the model, counted late, and counting
is full from code 1 at 20 MHz, code 2 at 33 MHz and code 4 at 50 MHz. No
map point has an afterpulse.

The drawn core (amplifier, servo, comparator, left to right) and the
routed register block are shown below.

.. image:: img/core_layout.png

.. image:: img/nwr_regs_layout.png

7 Blocks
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
nwr_delay  starved timers, the hold-off on an NMOS gate capacitor, the      0
           steering window and blanking on cap_cmim
nwr_regs   serial registers and Gray photon counter (standard cells)
=========  ==============================================================  ========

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

8 Verification status and open items
====================================

Every row above ran at every corner that it names, with the core
extracted, and every photon bench started from the idle macro. DRC and LVS
pass for the three drawn cells. The shortest bench of every block ran at
five corner crossings on the schematic (signoff/crossings.toml). Counting,
re-arm, the ramped start-up and the hold-off window pass at every crossing. In a 20 MHz train at ss every current
source and cascode of the amplifier, servo, comparator and DAC is at least
68 mV above saturation (headroom bench, schematic). Four planted faults
are caught: the latch's set gated by blank (re-arm row), a hold-off
starving source at half width (the model bench's hold-off row), the
comparator's input labels exchanged in the layout (LVS), and long serial
frames accepted (logic bench).

The open items are listed in signoff/pending and in the following table.

======================================  ====================================================
Item                                    State
======================================  ====================================================
model against the spot checks           2 of 16 disagree, at hold-off code 0
======================================  ====================================================

The power row has 0.72 uW of margin at tt. The slope at the threshold
crossing is below the 0.2 V/ns of the plan at tt and ff, and the noise at
vamp with the hotspot resistive exceeds the plan's 3 mV at ss, while the
jitter row is met at every corner.
