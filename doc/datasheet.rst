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

TIMING_SECTION

4 Characteristics
=================

CHARACTERISTICS_SECTION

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

STATUS_SECTION
