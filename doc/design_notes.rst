.. ---------------------------------------------------------------------------
.. design_notes.rst   design failures met, with cause and fix
.. ---------------------------------------------------------------------------

============
Design notes
============

Each failure met while the circuit was built, closed over corners and
mismatch and drawn is kept here with its cause and its fix. Figures come
from the schematic unless stated.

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

1.6 Photon benches that never left the power-on hold
----------------------------------------------------
At ss with 1.32 V, and at ss with bcs passives, the operating point of the
counting and re-arm benches failed in gmin and source stepping. ngspice's
transient fallback ramps the supplies for 10 us only, so the power-on timer
had not run out, rdy stayed low, the wire carried no bias and the benches
read 0 counts and latched. The photon benches now hold the timer's
capacitor expired with .ic and print ready (rdy high and the wire within
5% of its code current before the first photon), so that a start that is
not idle fails as such and not as a count.

1.7 Operating points of the noise analyses in mismatch samples
--------------------------------------------------------------
.ic does not reach an .op or .noise analysis, and in about a quarter of the
40 mismatch samples at ss gmin and source stepping still missed the
operating point and fell back to a transient one with rdy low. A 1 Tohm
shunt on every node and a lower gmin each rescued some samples and lost
others, and guesses for the bias lines (vbp, vbpc, vbn, vbnc, vbpd, iref)
left 10 of 40. Guesses for every net between the leaves rescued every
sample tried, but depend on the corner. The threshold and jitter benches
now let the fallback run 200 us from power-up in 10 ns steps with tight
tolerances, which carries it through the rdy edge to the idle state, and
print whether each noise analysis started from the idle macro.

A guess of a superconducting wire (h = 0) while the bench held the hotspot
resistive made the transient operating points of the threshold ramps fail
as well. The wire's state is now set by the bench alone: a trig held below
-0.5 V holds the bench nanowire superconducting at an operating point, and
a trig of 1 V holds it resistive.

1.8 Hotspot held resistive in the transient fallback
----------------------------------------------------
With the hotspot held resistive, a transient from power-up counts the wire
again after every hold-off, because each release steps the node by 67 mV.
A 200 us fallback then ran for over 15 minutes of CPU time and never
settled. The threshold bench takes its noise with the wire idle, the state
in which noise could count a photon that did not come, and the jitter bench
keeps the short fallback for its resistive-hotspot noise and prints whether
that operating point is the idle macro with the wire held resistive.

1.9 Hold-off loop at mid-supply in a noise analysis
---------------------------------------------------
At ff the jitter bench's noise analyses start from an operating point with
q at 0.95 V, rst at 0.67 V and the hold-off capacitor at 0.61 V: the
equilibrium of the loop from q through the hold-off delay back to the
latch's reset, which is a DC solution as well as the idle state. The quench
switch is then half on and shorts the node's noise, so the noise reads low
(1.30 mV against 2.51 mV at tt). Four ways out were tried, each at ff:

* Guesses for every node of the latch and the delay did not move gmin
  stepping off it.
* Taking the operating point again without gmin stepping leaves it to the
  transient from power-up, which reaches the idle state in about 3
  minutes, but every later noise analysis repeats that transient, and with
  the resistive-hotspot stand-in in the wire the transient counts the wire
  again after every hold-off. The run did not finish in 30 minutes.
* Guesses for the comparator copy's own bias lines, whose rppd ladder
  warns of out-of-range voltages during the Newton iterations, left the
  result unchanged (ready_op 0, 11.3 ps).
* Guesses for every bias line, vamp and vservo at their ff idle values,
  read from the same bench's transient start, also left the direct Newton
  iteration failing and gmin stepping on the same equilibrium.

The bench therefore prints ready_op, which was 0 at ff, and the row
jitter_idle_op stayed open there. The resistive hotspot of the noise analysis is a 10 kohm
stand-in in the bench wire, bypassed at DC by an ideal inductor, so that
both noise analyses share one operating point.

With the hold-off timer on the NMOS gate capacitor (section 6.3) the ff
noise analyses start idle, and the ff estimate is 14.7 ps (noise 1.73 mV
with the hotspot resistive, slope 0.121 V/ns, extracted core, whole run of
the readout configuration).

1.10 Start-up stalled at rdy's edge with every leaf extracted
-------------------------------------------------------------
With the bias leaf, the latch and the timer extracted, the start-up bench
at ff, 1.32 V, 85 C (1 us ramp, Miller code 1) stopped with "timestep too
small" at 78.6 us, as rdy began to rise, on node vdd. The same run with
the default gmin still stopped there; with 10 Gohm instead of 1 Tohm from
every node to vss it finished in 253 s, and with trtol 1 in 266 s, both
with no spurious count and one count of the armed photon. The bench now
uses the 10 Gohm shunt, which the jitter bench already uses, and keeps
the truncation-error control at its default.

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

2.4 Tail cascode without headroom at ss
---------------------------------------
At ss, 1.08 V and -40 C the pair's common source sat 0.24 V below vdd,
because the threshold input at 0.31 V conducts and the pair needs 0.53 V of
VSG. The tail source and its cascode needed about 0.28 V for 50 mV of
margin each, and the cascode had 25 mV across it. The cascode is removed
and the tail is one 12u/2u source, 94 mV above saturation at ss before the
last photon of a 20 MHz train (headroom bench, schematic). The offset sigma
at ss is 4.99 mV on the schematic and 5.15 mV on the extracted cell, against
4.16 mV with the cascode and 6 mV allowed.

2.5 Offset sigma within its own uncertainty
-------------------------------------------
Over 200 samples at ss, 1.08 V and -40 C the offset sigma read 5.13 mV,
and over the 40 samples of the sign-off run 5.27 mV, against 6 mV; the
estimate from 40 samples is itself uncertain by about 11%. The NMOS mirror
(0.5u/1u, 0.5 um2) carried most of it. The mirror is now 1u/2u, with the
same W/L and so the same bias point and headroom: 3.40 mV over 40 samples
(offset bench, schematic) and 3.41 mV over 200 samples (make offset-200,
extracted comparator), for 0.06 ns more decision delay.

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

3.5 Code current following vdd_bias - vdd
-----------------------------------------
The units sat on vdd_bias while their gate line vbp was one VSG below vdd,
so the code current moved by 12% for 10 mV between the two supplies. The
units now take their gates from their own reference diode and cascode
diode on vdd_bias, into which the bias block sinks 0.5 uA. A first cut fed
that reference from a stack of small NMOS units on vbn: the 15 uA code came
out 9% high on the mean with a sigma of 4.3%, because the vbn diode and its
copy sat at 0.4 V and 0.7 V of drain voltage and both were small and weakly
inverted. The reference is now a copy of the bias block's reference diode
into a long 2x2 composite NMOS diode (2u/16u units, strongly inverted), and
the diode and its mirror both sit under cascodes at vbnc, so their drains
see the same voltage. The 15 uA code moves by 0.3% for 0.1 V between the
supplies and reads 14.98 uA and 15.13 uA at the pairings 1.08 V/1.32 V and
1.32 V/1.08 V (dac bench, schematic, no mismatch).

3.6 Power over the limit with the new reference
-----------------------------------------------
The DAC reference at 1 uA with its cascode line and feed put the power at
60.05 uW, the wire's own current excluded. The reference runs at 0.5 uA
(two stacks of four units, which keep the matching) and the vthr ladder at
1 uA through twice the resistance, which gives 58.85 uW at tt (power
bench, schematic).

3.7 Code bits leaking into the cascode line
-------------------------------------------
With vdd at 1.08 V and vdd_bias at 1.32 V at ff and 85 C the 15 uA code
read 0.025 uA (dac bench, schematic). Each bit's cascode switch is a PMOS
on vdd_bias whose gate took the code bit at the vdd level, so an off
switch still saw 0.24 V of VSG and leaked into vbpcd, a 0.3u/12u diode's
line. vbpcd rose until the NMOS pass devices lost their drive and every
cascode turned off. Each bit now has a cross-coupled level shifter on
vdd_bias (an inverter on vdd for the complement, 1u NMOS pull-downs, 0.3u/0.5u
PMOS loads) that drives both cascode switches at the vdd_bias level. The
15 uA code reads 15.13 uA, 15.06 uA and 14.96 uA at ff and sf (85 C, vdd
1.08 V, vdd_bias 1.32 V) and ss (-40 C, vdd 1.32 V, vdd_bias 1.08 V), and
moves by less than 0.1% as vdd_bias sweeps its range at ff with vdd at
1.08 V (dac bench, schematic, no mismatch). The shifters draw no static
current.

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

5.7 Amplifier input device in triode at ss
------------------------------------------
M1's drain sat one cascode VGS below vbnc, 73 mV at ss with 96 mV needed
for saturation. vbnc is now a diode at the cascode's current density over
0.25 uA into 700 kohm of rppd, so M1's drain sits near 0.17 V at every
corner, and the line is decoupled by 1.35 pF. At ss before the last photon
of a 20 MHz train, M1 is 68 mV and its cascode 119 mV above saturation. At
tt the two share 95 mV of slack (45 mV and 50 mV) and at ff none, because
vamp idles at 0.32 V there. The output resistance of 33 kohm sets the gain,
so the cascode's margin at ff costs nothing measurable.

5.8 Amplifier load near saturation
----------------------------------
With M1 saturated, the PMOS load M3 came out 51 mV above saturation at ss,
because vbpc sat too high. The vbpc diode is 0.3u/20u (was 0.3u/12u), which
puts M3 at 140 mV and its cascode at 240 mV at ss.

5.9 Bias-line noise at vamp
---------------------------
With the hotspot held resistive, the noise at vamp at ss was 2.85 mV, and a
quarter of its power came from the vbnc diode and its feed through the
cascode's gate. vbnc and vthr are now decoupled by 1.35 pF each. Saturating
M1 raised the gain, so the noise rose to 3.20 mV while the slope at the
threshold crossing rose from 0.16 V/ns to 0.25 V/ns, and the jitter
estimate fell from 17.9 ps to 13.0 ps at ss (jitter bench, schematic).

5.10 Local loop Q above 1 with the drawn servo
----------------------------------------------
With the extracted core every row held but review_local_q, which rose from
0.63 to 1.20 (ss, Miller code 3) and exceeded 1 in 10 of 12 corners and
codes. Swapping in the extracted cells one at a time showed the servo alone
moving it to 1.15. Its vservo net carries 46 fF of wiring (30 fF of it the
Miller units' Metal5 bottom plates and their straps to the substrate) and
the shorted pair dummies, whose Metal1 Magic books as junction area; mn
carries 18 fF. Between Rn and the amplifier's Rhi that capacitance makes a
pole near 3 MHz, next to the local loop's crossover at 1.5 MHz to 2.6 MHz.
Removing every extracted capacitor and the dummies brought the Q back to
0.60, and halving the capacitance on vservo and mn gave 0.92. Rhi is now
250 kohm (ten 7.7 um segments), which halves the node's source resistance
and moves the gate pole from 320 kHz to 640 kHz. With the extracted core
the local Q is 0.74 to 0.87 and the outer phase margin 91 deg to 134 deg
over the three corners and four Miller codes (loop bench).

5.11 Power within its own margin
--------------------------------
The power row read 59.3 uW against 60 uW. The amplifier's 25 uA was the
largest share. Its current was cut in steps, with the jitter estimate
watched at each one (jitter bench, schematic): at 21 uA and 18 uA the
jitter did not rise (13.1 ps to 14.2 ps against 13.5 ps to 14.3 ps),
because the noise at vamp falls with the gain as fast as the slope does.
The load is now 15 bias units (15 uA). With every leaf drawn the drawn
timers' wiring added 2.6 uA of switching current, so the macro reads
51.9 uW at tt with every leaf extracted (power bench, 10 MHz counts), and
the jitter 14.05 ps at ss (jitter bench, extracted).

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

6.3 Hold-off outside its window at two crossings
-------------------------------------------------
With its cap_cmim timer the hold-off at code 2 read 16.2 ns at ff, 1.08 V,
85 C with bcs passives and 23.5 ns at ss, 1.32 V, -40 C with wcs passives
(timing bench, schematic), against 17 ns to 23 ns. The cap_cmim corner
alone moves it by 10% either way, and the supply moves it by another 3% to
6% through the swing to the inverter's threshold. Over the 40 corners of
MOS tt, ss, ff, sf and fs, 1.08 V and 1.32 V, -40 C and 85 C, bcs and wcs
passives it spanned 16.2 ns to 23.5 ns.

In the first attempt the timer capacitor was made the gate of an NMOS
(W 4.2 um, L 2 um), whose oxide follows the MOS corner and not the
passives' corner. The hold-off then read 18.5 ns to 21.7 ns at the three
locked corners and the five crossings, but in the whole run that followed
the ramped start-up bench at ss counted the armed photon twice, one
threshold sample at ss did not start idle, and the ff start-up run at
Miller code 0 with a 100 us ramp stopped on a time step. The cause was not
found then, and the cap_cmim timer was restored.

In the second attempt the double count was traced. About 6 ns after the
release, where the damper bit opens, the bench wire's hotspot jumped from
0 to 0.13 inside one time step with no photon and no overcurrent, and the
wire then held a weak hotspot near iheal until it grew and was counted.
The same run with the default gmin or with reltol 5e-5 counted once, so
the jump is numerical (section 7.9). With the bench wire fixed, the NMOS
gate capacitor passes the start-up bench at ss and ff and the threshold
bench at ss (40 samples, every one ready and idle). The gate is now
W 4.1 um, which centres the spread: 18.1 ns to 21.1 ns at the locked
corners and crossings, and 17.1 ns to 22.6 ns over the 40 corners above
(sf, 1.08 V, 85 C and fs, 1.32 V, -40 C are the ends). What remains is the
supply (about 12% from 1.08 V to 1.32 V) and temperature (about 5%). In the
first whole run at W 4.1 um one threshold sample at ss (sample 26) started
its ramps from a 10 us transient fallback with the baseline 226 mV off
(section 7.6).

6.4 Hold-off at the skewed corners
----------------------------------
With the NMOS gate capacitor the hold-off at code 2 read 17.18 ns at sf,
1.08 V, 85 C and 22.53 ns at fs, 1.32 V, -40 C (timing bench, schematic),
inside 17 ns to 23 ns by less than 1%. The supply accounts for about 2.6 ns
of the spread, through the swing to half supply, and the process skew for
most of the rest: at sf the trip point of the first inverter rises toward
the supply (0.47 of vdd against 0.43 at fs), and the NMOS capacitor, with
its 2% thicker oxide and higher threshold at sf, loses charge as well, so
both shorten the time at the same corner. A PMOS gate capacitor (gate on
vss, source, drain and its own n-well on x) has its oxide and threshold
skewed the other way, so at sf its larger capacitance offsets the higher
trip point. At the same size the spread fell from 5.35 ns to 3.72 ns.

The capacitor was then sized on the extracted latch and timer, which read
shorter than the schematic: when q rises the start switch shares x's charge
with hm, whose wiring across the bias units is 12 fF, and a first drawing
had x's riser beside q's, which kicked x up by 2.7 fF at every start. The
riser order was changed (x now 0.86 fF to q) and the capacitor is
W 4.3 um in two fingers: 18.47 ns to 21.33 ns over tt, ss, ff, sf 1.08 V
85 C, fs 1.32 V -40 C and the three supply pairings, 20.02 ns at tt
(signoff/core.toml, timing bench, extracted latch and timer).

6.5 Timer windows lengthened by their wiring
--------------------------------------------
On the first extraction the steering window read 4.44 ns at tt and
5.14 ns at ss, and the blanking 9.46 ns and 10.24 ns, against 3 ns to 5 ns
and 6 ns to 10 ns. The timer nodes y and z carried 14.8 fF and 13.5 fF of
wiring beside their 74 fF cap_cmim. The capacitors are now 6.5 um and
6.3 um: steering 3.70 ns to 4.69 ns and blanking 7.15 ns to 8.83 ns over
the eight corners above (timing bench, extracted).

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
absolute tolerances and a 10 ns largest step. With the drawn core the step
collapsed again at ff, Miller code 0 and a 100 us ramp, 117 us into the run;
a gmin of 1e-15 S carries every start-up run of the rows at ss and ff
through. At tt with Miller code 0 and a 1 us ramp, which no row runs, the
step still collapses at 84 us. The operating point of the
photon benches runs with up to 500 Newton iterations, and the threshold
bench, whose second reference and comparator add to that operating point,
with a relative tolerance of 1e-3.

7.6 Threshold samples that do not start idle
--------------------------------------------
In the threshold bench at ss, 14 of the 40 mismatch samples failed to reach
the idle operating point: 9 stopped in ngspice and 5 started from its
transient fallback with rdy low and no wire bias. The bench also took its
threshold and trip point from a second nwr_bias and nwr_comp with mismatch
of their own. It now takes every figure from the macro of the sample, and
sections 1.6 to 1.8 give how each sample reaches the idle state. Where the
operating point of a trip-point ramp misses, its transient fallback now
runs 50 us instead of 10 us, so that the servo settles; sample 26 then
gives a noise ratio of 39.0 and a pulse fraction of 0.236 (run of that
sample alone).

7.7 Trip point read at a ramp
-----------------------------
The trip amplitude is read at vamp while the bench ramps the node up with
the hotspot held resistive. Near the trip point the comparator's kickback
stalls vamp for a few nanoseconds, and a rate read from vamp's own slope
there came out smaller at the faster ramp, so the extrapolation to a still
ramp went wrong by tens of millivolts. The bench now extrapolates in the
ramp's source rate, which is set exactly (20 A/s and 10 A/s into the node),
from the two amplitudes: trip = 2 A(r) - A(2r). The two amplitudes differ
by about 9.5 mV at ss.

7.8 Noise contributions read from the wrong vectors
---------------------------------------------------
ngspice lists, beside each noise source, a total under the device's own
name. For the kit's compiled PSP and resistor models these totals are
10^10 times too large, so the contributions are summed in power from the
sources, and the sum is checked against the output noise.

7.9 Bench wire switching with no photon
---------------------------------------
The bench wire's hotspot grew as (1 - h) / tset whenever it was warm and
carried more than iheal, so an implicit time step had two roots from
h = 0: the superconducting state and a held hotspot above hmin. At a
switching event elsewhere in the circuit Newton found the second root,
and the wire switched with no photon (start-up bench at ss, section 6.3).
A warm hotspot above iheal now grows as h (1 - h) / tset, so a state near
0 cannot reach hmin inside one step, while a hotspot set by a photon or
above icrit still sets as (1 - h) / tset. The held state near iheal is
unchanged to within 30 nA of wire current.

7.10 Planted faults that no longer reached the netlist
-----------------------------------------------------
Once the latch and the timer were drawn, the readout rows simulated their
extracted netlists, and a planted slip in their schematics alone changed
nothing that a row saw. The two circuit faults now change the schematic
and the layout script alike, as a designer copying a slip into the drawing
would, and build both.

The latch fault's first layout patch relabelled the set stack's gate only.
blank's Metal3 track then ran on to the set stack and met qb's on the same
lane, the latch script refused to draw it, and the fault's build failed in
CI, which is no catch. The patch now also gives blank a lane of its own
below the others; its copy passes DRC and LVS against the patched
schematic (signoff/core.toml, drc and lvs, in a patched clone).

7.11 Latch set with no photon in the timing bench
-------------------------------------------------
At ff, 1.32 V, 85 C the timing bench on the extracted latch read a set
delay of -7.2 ns: the operating point had landed on the latch's unstable
state and q rose 2.8 ns into the run with det low. The bench now starts
each latch idle with .ic, as the photon benches do.

7.12 Jitter bench past its time limit on the extracted macro
------------------------------------------------------------
With every leaf extracted the noise analyses at tt and ff did not finish
in 30 minutes while other runs shared the machine. Their operating points
missed in gmin and source stepping and fell back to the 150 us transient
operating point in 10 ns steps at tight tolerances. A 10 Gohm shunt from
every node to ground lets gmin stepping converge there; the jitter bench
then took 3 to 11 minutes at tt, ss and ff in the readout run.

The design review's case R17 is sf, 1.32 V, -40 C with vdd_bias at
1.32 V. There the bench without the shunt gives 13.46 ps (noise at vamp
2.29 mV with the hotspot resistive, slope 0.172 V/ns, every leaf
extracted, one run outside CI). With the shunt the first noise analysis
starts idle, but the operating point of the second, with the hotspot's
stand-in switched in, misses gmin and source stepping again and its
transient fallback did not finish in 30 minutes. Three variants were run
at sf: a 1 Gohm shunt finished in 212 s but moved the slope from
0.172 V/ns to 0.251 V/ns, so it loads the circuit and was rejected; the
10 Gohm shunt with gmin at 1e-10 S finished tt and ff in 3 to 4 minutes
and still did not finish sf in 30 minutes; a reset of the circuit between
the analyses, without the shunt, finished sf in 1412 s with the same
slope. A run of the bench with the shunt and a 240-minute limit was
stopped after 153 minutes, still in the transient fallback of the second
operating point. The bench keeps the 10 Gohm shunt, since it carries the
three corners of the rows, and the start at sf stays on the pending list.

8 Layout
========

8.1 Capacitance on the amplifier's gate
---------------------------------------
The gate node carries 15.8 fF of extracted wiring, 11 fF of it the Cc bottom
plate to the substrate, against 2 fF estimated on the schematic. The bottom
plate stays on the gate: on the snspd side the same capacitance would slow
the node's rise by about 5%, against a loss of about 1% of the coupled
pulse on the gate side.

8.2 Comparator delay
--------------------
The extracted comparator decides 0.08 ns later than its schematic (0.84 ns
against 0.77 ns at tt, offset bench), mostly from the wiring on o and n1.


8.3 Set path slowed by the latch's channel
------------------------------------------
The first latch drawing gave each of its 15 nets a Metal3 track of its
own, so its Metal2 risers ran up to 9 um beside each other. qi, qb and qn
carried 16 fF, 13 fF and 11 fF, and det to q took 0.60 ns at tt and 0.99 ns
at ss, against 0.33 ns and 0.51 ns on the schematic. Nets whose spans do
not meet now share six tracks: 0.48 ns and 0.77 ns (timing bench,
extracted latch), and the cell fell from 317 um2 to 221 um2.

8.4 Switching current of the drawn timers
-----------------------------------------
The timer cell's 188 fF of wiring is charged at every count, which raised
its current at 10 MHz from 5.1 uA to 7.7 uA. q's inverse moved next to the
blanking timer, which alone uses it, and the pins sit at the ends of their
tracks rather than at the cell's edges.

8.5 Quench resistance at code 127
---------------------------------
The drawn switch reads 38.3 ohm at code 127 at tt but 54.5 ohm at sf,
1.08 V, 85 C, where the slow NMOS has the least drive (quench bench,
extracted). The wiring of snspd adds about 3.2 ohm (3.9 ohm with the worst
sheet resistance) to the farthest bit, from its widths and lengths, which
the capacitance-only extraction does not carry.

9 Register block and model
==========================

9.1 Chip select used as data
----------------------------
The first nwr_regs sampled csn as data in the sclk domain. The clock tree
builder then treated csn's fanout as a clock load, inserted a chain of
about 100 delay buffers on it, and the setup slack came out at -8.7 ns.
csn is now used only as a clock: its falling edge starts a frame and its
rising edge commits a write.

9.2 Timing repair after the clock tree
--------------------------------------
The flow's timing repair after the clock tree stopped with ODB-0445. The
tree is built with -apply_ndr none, and the sclk root buffer, which drove
16 loads at a 100 um buffer distance, now has 50 um.

9.3 Synchroniser registers renamed
----------------------------------
Synthesis renamed 13 of the 16 stages of the counter's synchroniser, so a
constraint written on their names missed them. The SDC selects the
registers by their clock.

9.4 Counting one-bit differences in Icarus
------------------------------------------
In Icarus 13, $countones of an expression returned 11 for a one-bit
difference of two Gray values. The testbench stores the difference in a
register first.

9.5 Model against the transistors at the map edges
--------------------------------------------------
Six of the 17 spot checks of the first rate maps disagreed. At the
low-bias counting edge, near the 2 uA heal current, the bench wire's 20 nA
wide step holds a weakly resistive hotspot (h about 0.06, 1.94 uA) that
the model's hard threshold could not, and the model's 2 ps step left the
count there unsettled (24, 3 and 0 counts at 5, 2 and 1 ps, tt, bias code
4). The model now uses the bench wire's tanh steps and growth law (section
7.9), taking the rates from the last state. It then gives the same count
at 5, 2 and 1 ps at every low-bias spot and settles in the same held state
as the transistors (1.965 uA, tt, code 4).

At hold-off code 0 a photon that arrives during the hold-off is held near
iheal through the closed switch, in the model and the transistors alike.
At the release the switch's charge pulls the transistors' node down by
about 1.3 mV within 0.15 ns, the wire current falls below iheal and the
hotspot heals uncounted. The model then had no charge injection at the
release, so it counted that photon after blanking (section 9.6).

9.6 Release charge in the model
-------------------------------
A first release charge was measured with the node held at 0 V by the
decision bench, as the current out of the node after q falls. With the
node held, the switch's channel charge leaves through the held source
rather than through the wire, and the model with that charge latched the
wire at ss for quench codes of 95 and above, where the transistors count
every photon with no latch (rows review_codes_counts and
review_codes_no_latch at codes 96 and 127, ss). The charge is now read where it acts: as the wire's shortfall below
its code current in the transistors' photon run at the same corner,
from count's fall until halfway to the damper's opening for the selected
bits (about -0.8 fC per mS opened) and from there over 15 ns for the
damper bit (-2.0 fC to -2.7 fC). The model puts each share on the node with
the edge of its own switch (0.2 ns to 0.9 ns for the selected bits,
1.4 ns to 2.4 ns for the damper), and the switch itself opens on those
edges rather than on the closing edge. With every leaf extracted the model's
delay agrees with the transistors' to 0.53%, 2.74% and 0.90% (tt, ss,
ff, readout run), and it counts the 20 MHz train in full with no latch
at the three corners.

The rate maps were made again with it (make maps). At hold-off code 0
the model still counts 8 of 10 photons against 5 (tt) and 7 (ss and ff)
in the transistors, and at tt it gives the same count on a train of 24
photons with the release charge set to zero (18 of 24), so the release
charge is not what heals the held photon in the
transistors there. The three disagreements stay on the pending list; the
14 other spot checks agree.
