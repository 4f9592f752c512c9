.. ---------------------------------------------------------------------------
.. design_notes.rst   design failures met, with cause and fix
.. ---------------------------------------------------------------------------

============
Design notes
============

Each failure met while the first whole circuit was built is kept here with
its cause and its fix. Figures come from the schematic unless stated.

1 Whole circuit
===============

1.1 Start-up deadlock through vset_amp at ss
--------------------------------------------
The operating point of the macro at ss, 1.08 V and -40 C settled with vamp
at 0.98 V, vset at 0.77 V and rdy low. vset_amp was tapped off vset through
5 kohm, so vamp, held high while M1 was off, dragged vset up through the
66 kohm output resistor. The servo pair then had no headroom left for its
tail and could not raise vservo. vset_amp now has its own 1 uA branch into
ten segments of the vset ladder, so vset stays put and the servo starts.

1.2 Cascode lines out of headroom at ss
---------------------------------------
vbpc came out at 32 mV at ss. It was made by a stack of four unit diodes
under four cascode-size diodes, which costs two full gate voltages. Each
cascode line is now one weak diode at 0.25 uA (PMOS 0.3u/12u for vbpc,
NMOS 0.3u/20u for vbnc), leaving 0.28 V to 0.34 V across a cascoded PMOS
unit and 0.13 V to 0.22 V across an NMOS one.

1.3 Silent transient operating point
------------------------------------
At ss the operating point failed in gmin and source stepping, and ngspice
went on with a transient operating point that left rdy low and the servo
unsettled, so the counting bench saw no bias at all. The cause was 1.1;
the log is now read for "Transient op" whenever a figure looks unbiased.

1.4 Bistable states at the operating point
------------------------------------------
In some mismatch samples the threshold bench saw a pulse of 0.1 mV at
vamp: the operating point had put the latch at q high (quench closed) or
the bench nanowire in its resistive state, both of which are valid DC
solutions. The bench fixture now starts the latch and the hotspot idle with
.ic, as rdy and a superconducting wire leave them. Power-up itself is
covered by the start-up bench, which starts from 0 V.

1.5 Release kick into the wire
------------------------------
At the end of the hold-off the wire current jumps from 10 uA to about
20 uA when the selected switch bits open, and rings again when the damper
bit opens. At the 15 uA code this reaches the 22 uA critical current. See
section 3.

2 Comparator
============

2.1 Slow decision
-----------------
The first comparator took 2.9 ns from the threshold crossing to det. Its
regenerative load nodes (about 40 fF) swung 0.3 V on a 4 uA tail, and the
quarter-current second branch slewed at 0.4 V/ns. The pair now drives a
light output node directly, with the NMOS mirror on the vthr side, a
cap_cmim on the tail that lets M1's current rise above the tail current
during the edge, and a 1 uA current-source load on the first inverter, so
the decision takes 0.75 ns to 0.77 ns at every corner.

2.2 Output node clamped in triode
---------------------------------
At idle the output node sat near 30 mV with the mirror device in triode,
and M1 had to overtake its saturation current (5.8 uA) before the node
moved. A smaller mirror (0.5u/1u) and a shorter pair (4u/0.4u) removed
0.3 ns to 0.6 ns.

2.3 Input capacitance against offset
------------------------------------
A pair of 4 um2 put about 20 fF on vamp, half of vamp's budget. The pair
is 1.6 um2, which sets the offset sigma near 4.2 mV (6 mV allowed).

3 Quench switch and DAC
=======================

3.1 Unit resistance
-------------------
A 0.15u finger at the minimum length gave about 2.9 kohm, not 5 kohm. The
unit is now 0.15u/0.22u.

3.2 DAC current return overshoot
--------------------------------
The first staggered return put 29 uA to 47 uA into the wire. Both steering
legs went weak at the crossing, the cascode drains floated up and their
charge dumped into the wire. The vss leg's gate now falls only after the
wire leg is well on.

3.3 Spikes on vbp
-----------------
The starved stages of the slow steering edge shared charge into vbp and
left 16.6 uA against 15 uA long after the edge. The starving devices now
sit on the output side, on their own decoupled local lines.

3.4 Damper bit fixed on
-----------------------
Bit 4 closed with q at every code, so quench4 had no effect (101 ohm at
code 32 instead of about 160 ohm). See section 1.5.

4 Bias and start-up
===================

4.1 rdy rose after 26 us
------------------------
The ideal reference source pulled iref to -5 V during the supply ramp and
overdrove the timer mirror. iref now has a clamp, and the timer is held
empty while iref is low.

4.2 Reference deadlock
----------------------
The vbn feed was cascoded by vbpc while vbpc was made from vbn, so at ss
neither started. The vbn feed has no cascode.

5 Amplifier and servo
=====================

5.1 Floating Miller plates
--------------------------
A switched-off Miller unit left its plate floating, and the operating point
at ss failed into a transient one with vamp at 0.56 V. Every idle plate is
now tied to vservo.

5.2 Capacitance on vamp
-----------------------
Single long rhigh branches of 1 Mohm and unit-scaled cascodes put 74 fF on
vamp. The branches are now four segments each and the cascodes are narrow,
giving 38 fF with a 13 fF stand-in for the comparator and wire.

5.3 Servo offset
----------------
An NMOS mirror at L = 4u sat at 60 mV of gate voltage at ff, giving 10 mV of
systematic offset. It is now 0.5u/20u, about 1.5 mV.

6 Timing
========

6.1 Hold-off ratio between codes
--------------------------------
Charge sharing with the drains of the starving devices when q rises takes a
fixed 3.7 ns off every hold-off, so code 3 gives 13.8 ns at tt against
15 ns. The capacitor is sized for 20 ns at code 2.

6.2 Smallest cap_cmim
---------------------
The smallest cap_cmim is about 74 fF, so the 4 ns steering window needs
10 bias units and the 8 ns blanking 6. They draw current only while their
timer runs.

7 Benches and flow
==================

7.1 Noise analysis aborted
--------------------------
.noise stopped with "ac input not found" and then with "no data saved":
the photon source had no AC value, and a save list set before the analysis
left out its vectors. The source now has "ac 1" and the save list follows
the noise analysis.

7.2 A comparison read as a redirection
--------------------------------------
In a .control block, "let x = a > b" writes to a file named b. The benches
use the operator gt.

7.3 Netlists from another kit
-----------------------------
The machine sets PDK to another kit, and the Makefile took it from the
environment, so xschem read the wrong rc file. The Makefile now sets PDK
itself.
