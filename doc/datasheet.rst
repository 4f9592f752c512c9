.. ---------------------------------------------------------------------------
.. datasheet.rst   nanowire readout macro datasheet
.. ---------------------------------------------------------------------------

==============================
nwr_top nanowire readout macro
==============================

1 Description
=============

nwr_top reads out one superconducting nanowire single-photon detector in
IHP SG13G2 with sg13_lv MOS at 1.2 V. A 6-bit PMOS current DAC biases the
nanowire through the pin snspd, and a 20 kohm rhigh load turns the hotspot
into a pulse of about 60 mV. A 1 pF cap_cmim couples the pulse into a
cascoded common-source amplifier whose gate is held by a slow servo
through 500 kohm of rhigh, so that vamp idles at vset (350 mV). A PMOS-pair
hysteretic comparator trips 70 mV below vset and sets a transistor-level
SR latch, whose output is the count pulse.

The latch output closes the binary-weighted quench switch, steers the DAC
current to vss for about 4 ns so that the hotspot heals, and starts a
current-starved delay. The current returns to the healed wire over more
than 2 ns while the switch is still closed. At the end of the hold-off the
latch is reset, the selected switch bits open behind a resistive damper
bit that opens last, and detection stays blanked for about 8 ns. Every
bias is mirrored from the 1 uA reference drawn from iref, and a power-on
hold (rdy) keeps the latch reset and the wire unbiased until the front end
has settled.

The datasheet covers 1.08 V to 1.32 V and -40 C to 85 C, which stands in
for the cold stage until cryogenic model cards exist. Every figure below
comes from the schematic (xschem netlists with the kit's junction areas and
estimated wire loads); none comes from an extracted layout yet.

2 Ports
=======

The ports and their nominal codes are listed in the following table. Codes
are static CMOS levels.

================  =========  ==============================================  ==========
Port              Direction  Function                                        Nominal
================  =========  ==============================================  ==========
vdd               supply     core supply, 1.08 V to 1.32 V                   1.2 V
vdd_bias          supply     supply of the DAC output branches only          = vdd
vss               ground
iref              input      reference current drawn out of the pin          1 uA
snspd             inout      nanowire anode; the nanowire returns to vss
count             output     high from detection to the end of the hold-off
bias5..bias0      input      DAC code, 0.5 uA a step                         20 (10 uA)
quench6..quench0  input      quench switch bits, binary weighted             32
miller1..miller0  input      servo Miller capacitor code                     1
holdoff2..0       input      hold-off code, about 60 ns/(code+1)             2 (20 ns)
================  =========  ==============================================  ==========

3 Operation
===========

After a photon the node rises toward 60 mV, vamp falls through vthr and
the comparator sets the latch. q closes the quench switch and raises
steer, so the wire carries no bias and its hotspot heals within a
nanosecond. steer falls after about 4 ns and the DAC current returns over
more than 2 ns while the switch is still closed. At the end of the
hold-off the latch is reset, the damper bit closes, the selected bits open
on a slow edge, and the damper opens last; blanking ends about 8 ns after
the release. The plot below shows the first photon of the counting bench
at tt (schematic).

.. image:: img/counting_tt.png

The intervals at the nominal codes are listed in the following table, from
the counting and timing benches on the schematic.

================================  ========  ========  ========
Interval                          tt        ss        ff
================================  ========  ========  ========
photon to count                   2.04 ns   2.19 ns   2.15 ns
steering window from q            4.0 ns    4.6 ns    3.6 ns
hold-off, code 2                  19.8 ns   21.9 ns   18.2 ns
blanking after release            8.1 ns    9.1 ns    7.5 ns
================================  ========  ========  ========

The dead time from photon to the end of blanking is therefore about 30 ns
at tt and 33 ns at ss, against 40 ns for re-arm and 50 ns at 20 MHz. The
33 MHz train with the 15 ns hold-off is counted at every corner.

4 Characteristics
=================

The rows of the specification and the project's own rows are listed in
the following table, from one run of the sign-off configuration
signoff/readout.toml on the schematic. A range covers the codes or
mismatch samples of the row.

====================================  ==============  ==============  ==============  ==============
Row                                   Limit           tt              ss              ff
====================================  ==============  ==============  ==============  ==============
counting, 10 photons at 20 MHz        10              10              10              10
counting_no_latch                     0               0               0               0
rearm_count                           2               2               2               2
rearm_pulse                           >= 0.8          1.001           0.999           0.999
quench_resistance (ohm)               <= 500          152             169             161
offset_sigma (mV), 40 samples         <= 6                            4.16
jitter (ps), estimate from .noise     <= 20           14.7            17.9            15.0
bias_accuracy (uA), 3 sigma of 40     14.1 to 15.9    14.70-15.29     14.67-15.35     14.77-15.30
stability (deg), Miller 0 to 3        >= 55           103-112         123-134         92-101
power (uW), 10 MHz counts             <= 60           57.3
startup_spurious / startup_detect     0 / 1           0 / 1           0 / 1           0 / 1
stretch_33mhz (stretch)               10              10              10              10
stretch_afterpulse (stretch)          0               0               0               0
review_codes_peak_wire (uA)           <= 22           10.1-16.2       10.3-15.7       10.1-17.8
review_local_q                        <= 1            0.71-0.77       0.72-0.76       0.76-0.89
review_amp_pole (MHz)                 >= 20           184             151             261
====================================  ==============  ==============  ==============  ==============

The jitter is an estimate: the rms noise at vamp from .noise (1 kHz to
10 GHz, quench open) over the slope of one photon's pulse at the threshold
crossing. The noise at vamp is 2.2 mV, 2.8 mV and 1.7 mV and the slope
0.15 V/ns, 0.16 V/ns and 0.11 V/ns at tt, ss and ff. The threshold rows
are given in section 6.

5 Blocks
========

The leaves and their static currents at tt are listed in the following
table.

=========  ==============================================================  ========
Leaf       Contents                                                        Current
=========  ==============================================================  ========
nwr_bias   reference diode, bias and cascode lines, vset ladder, vset_amp  4.0 uA
           branch, power-on timer
nwr_dac    six binary-weighted cascoded PMOS bits, steering pairs with a   code
           slow return edge
nwr_input  20 kohm load, seven-bit quench switch, staged release with a    0
           damper bit
nwr_amp    Cc, Rhi, M1 with cascodes, 33 kohm output resistor              24.7 uA
nwr_servo  PMOS-pair OTA, Miller bank with nulling resistor                0.03 uA
nwr_comp   PMOS pair, output node with mirror and hysteresis, inverters    6.0 uA
nwr_latch  NOR SR latch, reset-dominant, q and count buffers               0
nwr_delay  starved timers for hold-off, steering window and blanking       0
=========  ==============================================================  ========

6 Verification status
=====================

Every row above was run at every corner that it names on the schematic.
Two rows of the specification are not yet measured in every sample. In the
threshold bench at ss, 14 of the 40 mismatch samples do not start from the
idle state: 9 stop in ngspice's operating point and 5 start from its
transient fallback with the macro not ready. The 26 samples that start
idle give a noise ratio of 23.6 or more (limit 10) and a pulse fraction of
0.363 at most (limit 0.7).

Not built yet, and listed in signoff/pending: the register block nwr_regs
with its logic bench and flow, the real-number model nwr_model and its
agreement row, the layout of the core (nwr_amp, nwr_servo, nwr_comp) with
its extracted rows, and three of the four planted faults. The planted
circuit fault that is built (the comparator's inputs exchanged) is caught
by the re-arm row.
