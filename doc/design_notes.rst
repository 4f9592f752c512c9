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
At the end of the hold-off the wire current jumped from 10 uA to about
20 uA when the selected switch bits opened, and rang again when the damper
bit opened. At the 15 uA code every quench code gave 6 or 7 extra counts
at tt and codes 32 to 127 latched. The half-size antiphase dummies were the
cause: each dummy gate was an inverter of the slow main gate, so it snapped
in about 0.5 ns halfway through the main switch's 2 ns to 3 ns ramp and
pushed its whole charge into the node at once. Charge injected on a
nanosecond scale passes through the 50 nH wire whatever the shunt, and
cancelling it would need a complementary ramp leading the main one by a
corner-dependent time. The dummies are removed, so an opening switch only
draws charge out of the wire (a dip, never an overshoot). The damper bit
closes at every release through about 120 kohm of rhigh (a fast close
rang the tank to 20.3 uA at code 1), and the selected bits wait for it on
a starved ramp (without that, ss at code 96 reached 19.6 uA). At 15 uA the
peak after release is now 15.0 uA to 17.8 uA over the codes and corners
run, with no extra count.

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
code 32 instead of about 160 ohm). Bit 4 now follows quench4 while q is
high and closes at every release on its own gate (section 1.5); code 32
gives 152 ohm at tt.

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

5.4 Jitter at ss
----------------
With a 66 kohm output resistor the jitter estimate was 23.7 ps at ss
against 20 ps. Most of the 3.8 mV of noise at vamp is the thermal noise of
the snspd node (29 kohm at 220 fF at ss, so about kT/C) carried through the
amplifier's gain, plus the local loop's peak near 3 MHz. The slope at the
threshold crossing is set early in the pulse by gm1/Cvamp, not by the
output resistor, so a 33 kohm resistor lowers the noise and keeps the
slope: 17.9 ps at ss, 14.7 ps at tt and 15.0 ps at ff, with the local Q
below 0.8. At 22 kohm the jitter fell to 16.1 ps but the local Q rose to
0.94, so 33 kohm was kept.

5.5 Noise read twenty times too high
------------------------------------
A block bench took the square root of onoise_total, which ngspice already
gives as an rms voltage, and read 53 mV at vamp. A lone rhigh on a
capacitor now reads kT/C to within 0.2% at tt.

5.6 Output pole read at the local-loop peak
-------------------------------------------
The -3 dB point below the gain maximum picked up the local loop's peak at
3 MHz to 4 MHz and read 10 MHz to 15 MHz. The pole is now read where the
output admittance at vamp turns through 45 degrees, above 100 MHz at every
corner.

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

7.4 Operating point lost at ss with the 15 uA code
--------------------------------------------------
At ss with bias code 30 the operating point failed in gmin and source
stepping at some quench codes, and the transient fallback left the macro
unready (no wire bias, vamp at 680 mV), so three photons gave no count.
Each photon bench now gives ngspice guesses near the idle state (servo,
timer, references and logic levels) with .nodeset, and the operating
point converges directly.

7.5 Time step stalls at the rdy edge
------------------------------------
The start-up bench stopped with "timestep too small" at the rdy edge, at
ss after a slow ramp and at ff after a fast one, and once a threshold
sample stopped at a release. The failure moved with the step sequence (a
run with a different save list passed the same instant), so it is
numerical and not a circuit fault. The start-up benches run with tighter
absolute tolerances and a 10 ns largest step. The operating point of the
photon benches runs with up to 500 Newton iterations, and the threshold
bench, whose second reference and comparator add to that operating point,
with a relative tolerance of 1e-3.

7.6 Threshold samples that do not start idle
--------------------------------------------
In the threshold bench at ss, 14 of the 40 mismatch samples still fail
to reach the idle operating point: 9 stop in ngspice and 5 start from its
transient fallback with rdy low and no wire bias, which reads as a pulse
of a few microvolts. Guesses, iteration limits and tolerances moved the
failures between samples without removing them. The rows stay on the
pending list with the figures of the 26 samples that start idle.
