.. ---------------------------------------------------------------------------
.. design_review.rst   design-review findings and the runs that cover them
.. ---------------------------------------------------------------------------

=============
Design review
=============

The architecture was reviewed before any circuit was drawn, by reading the
specification, the plan and the locked rows and by working concrete cases
through hand models. A second reading of the plan and the specification
added two cases, a review of the first whole circuit added five more, and
a review of the signed-off macro three more. Each finding below is kept
with its failing case, its severity, the fix and the test or run that
covers it, and with its result at this revision. Rows of
signoff/readout.toml run with every analog leaf from its extracted layout
(capacitance only) and estimated loads on the routing between the leaves.

1 Findings
==========

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - A shunt alone does not heal the 50 nH wire: at about 160 ohm and
       10 uA the hotspot dithers and holds about 2 uA, then latches at
       release. It heals only below about 75 ohm.
     - high
     - The DAC current is steered to vss for about 4 ns from q, then
       returns with the switch still closed.
     - tests/test_snspd.py (shunts of 40, 160 and 500 ohm, with and
       without bias); rows review_codes_counts and review_codes_no_latch
       (quench 1 to 127, bias 20 and 30)
     - met: the bench nanowire tests pass; 3 counts, no latch at every code, bias and corner
   * - R2
     - A 10 Mohm shunt on the bench reference adds 7% to 8% to every
       mirrored current.
     - high
     - The reference source has 1 Gohm of output resistance in every
       bench.
     - dac bench at every corner, printing v_iref beside i15_ua (row
       bias_accuracy)
     - met: i15 within 14.34 uA to 15.65 uA (3 sigma) at every corner
   * - R3
     - Servo branches of 100 kohm and 200 kohm at vamp cut the slope at ff
       and push the jitter over 20 ps.
     - medium
     - Every servo branch at vamp is at least 1 Mohm; M1 runs near 15 uA
       (section 6, R18).
     - jitter bench at every corner, printing noise_mv and slope_v_per_ns
     - met: 13.62 ps, 13.62 ps and 15.88 ps at tt, ss and ff (every leaf extracted); slope 0.088 V/ns to 0.198 V/ns, below the 0.2 V/ns budget at every corner
   * - R4
     - With both cascodes the output resistance is 1 Mohm or more and the
       Miller branch closes a local loop around M1 with a Q of 19, so vamp
       rings after blanking.
     - high
     - A 66 kohm rhigh from vamp to vset_amp sets the gain near 30 dB and
       the output pole above 20 MHz.
     - rows review_amp_pole and review_local_q; counting prints vamp's
       minimum after blanking
     - met: local Q 0.73 to 0.87, pole 105 MHz or more
   * - R5
     - Nothing holds the latch while the servo settles, so the macro counts
       during power-up; with iref open count stays high.
     - high
     - rdy holds the latch reset and steer and blank high until a starved
       timer outlasts the servo; vservo starts low; with iref open count
       stays low through the 40 us after the ramp that the bench covers.
     - rows startup_spurious, review_startup_spurious (ramps of 1 us and
       100 us, Miller codes 0 and 3, ss and ff) and review_open_iref_count
     - met: no spurious count at any ramp, code and corner; count low with iref open for 40 us after the ramp, the length of the bench; the hold is not kept beyond it (datasheet, section 4.3)
   * - R6
     - A wire that latches while detection is not armed is never quenched.
     - high
     - steer is high while rdy is low, so the wire carries no bias until
       detection is armed.
     - startup bench: a photon during the hold, then the armed photon
       (rows review_startup_detect and review_startup_no_latch)
     - met: the armed photon is counted once, no latch
   * - R7
     - A fast return of the DAC current rings the wire above 22 uA at
       quench code 1 and the 15 uA code.
     - high
     - steer's falling edge lasts at least 2 ns.
     - row review_codes_peak_wire (quench 1 to 127, bias 20 and 30)
     - met: peak wire current 17.9 uA at most
   * - R8
     - Opening a large quench switch pushes its charge through the wire's
       inductance and rings the tank, so an afterpulse is counted.
     - medium
     - Half-size antiphase dummies; large bits open first and a resistive
       bit opens last.
     - rows review_codes_peak_wire and review_codes_counts; afterpulse
       bench at quench 127
     - met with a changed fix: the antiphase dummies kicked the wire (section 3), so they were removed; the damper bit closes at release and opens last
   * - R9
     - rhigh's temperature coefficient was left out of the corner figures.
     - low
     - Corner figures restated; the release kick is kept small.
     - counting and afterpulse at ss print vamp's minimum after blanking
     - met: vamp minimum after blanking within 2 mV of its baseline at ss
   * - R10
     - A pulse ratio taken at vamp reads 1 whatever the wire's recovery,
       because vamp clips.
     - medium
     - pulse_ratio is taken at snspd before the quench.
     - rearm bench printing node_peak_mv and node_peak2_mv beside
       pulse_ratio
     - met: pulse ratio 0.999 or more at every corner, taken at snspd

2 Cases of the second reading
=============================

The two cases of the second reading are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - C1
     - The photon counter's enable, synchronised into the count domain
       whose only clock is count, loses the first two photons and cannot
       be stopped without more photons; a photon during the serial read
       corrupts the value read.
     - medium
     - No enable in the count domain. The counter runs freely in Gray
       code, a snapshot is synchronised into the serial clock domain
       during the command bits and shifted out, and the user subtracts two
       readings.
     - logic bench: tb_nwr_port counts 70,004 pulses through a wrap of the
       counter with 2,420 reads during counting, and tb_nwr_regs reads the
       counter around the model's photon train (row logic_bench)
     - met: 0 failures; every read lies between the counts before and
       after it
   * - C2
     - At code 32 no bit of 250 ohm or more is selected, so none can open
       last; code 64 at 15 uA has twice the switch charge and about half
       the margin, and can retrigger the wire while every binding row is
       met.
     - high
     - At every release, whatever the code, bit 4 closes before the
       selected bits start to open and opens last.
     - rows review_codes_counts, review_codes_no_latch and
       review_codes_peak_wire at codes 32, 64 and 96 with bias 30
     - met: 3 counts, no latch, peak 17.9 uA at most at codes 32, 64 and 96 with bias 30, every corner

3 Change after the review
=========================

The half-size antiphase dummies of R8 were removed from the quench switch.
Each dummy gate was an inverter of the slow main gate, so it switched in
about 0.5 ns halfway through the main switch's 2 ns ramp and pushed its
whole charge into the node at once; at the 15 uA code every quench code
then gave extra counts at tt. Without dummies an opening switch only draws
charge out of the wire. The damper bit (bit 4) now follows quench4 while q
is high, closes at every release through about 120 kohm of rhigh, and opens
last; the selected bits wait for it on a starved ramp. The failing case and
its run are the rows review_codes_counts and review_codes_peak_wire.

4 Review of the first whole circuit
===================================

The findings of the review of the first whole circuit are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R11
     - The DAC units sit on vdd_bias but their gates on a line one VSG
       below vdd, so 10 mV between the supplies moves the 15 uA code by 12%.
     - high
     - A reference diode and cascode diode on vdd_bias, fed by a 0.5 uA
       NMOS mirror of iref, set the units' gates.
     - row bias_supply_offset (vdd_bias 0.1 V below and above vdd, 40
       samples, every corner); dac bench once at the pairings 1.08 V/1.32 V
       and 1.32 V/1.08 V
     - met: see the datasheet and R16 below, which found the pairing with
       vdd_bias above vdd out of reach at ff and sf, 85 C
   * - R12
     - The jitter bench takes the noise with the wire superconducting and
       leaves out the comparator's and vthr's noise.
     - high
     - The noise at vamp is taken with the wire idle and with the hotspot
       held resistive, the larger is kept, and the comparator's input noise
       at its trip point and vthr's noise add in rss.
     - row jitter (every term printed, with the largest device
       contributions); row jitter_idle_op
     - met at tt, ss and ff: every noise analysis starts from the idle macro (jitter_idle_op 1)
   * - R13
     - The threshold bench draws the threshold and the trip point from a
       second nwr_bias and nwr_comp and leaves out the servo's offset.
     - high
     - Threshold, offset, noise and pulse come from the macro of the sample;
       the trip amplitude is read at vamp with the node ramped from the
       bench, so it includes the servo's offset.
     - rows threshold_noise, threshold_pulse, threshold_ready and
       threshold_idle_op (40 samples at ss)
     - met: a value in every sample; see the datasheet
   * - R14
     - At the slow crossings the photon benches start from ngspice's
       transient fallback with rdy low and the wire unbiased.
     - high
     - The timer is held expired by .ic and every photon bench prints
       ready; the noise analyses fall back to a 200 us transient from
       power-up.
     - ready rows on every photon bench; crossing_counting,
       crossing_no_latch and crossing_ready at ss 1.32 V -40 C and at ss
       1.08 V -40 C with bcs passives (signoff/crossings.toml)
     - met: 10 counts, no latch, ready at both crossings
   * - R15
     - The comparator's tail cascode has 25 mV and M1 73 mV across their
       channels at ss; the offset bench biases the comparator from bench
       diodes.
     - medium
     - The comparator's tail cascode is removed; vbnc is a diode over
       0.17 V of rppd; vbpc comes from a longer diode; the offset bench
       takes its lines from nwr_bias.
     - row headroom (signoff/crossings.toml, every current source and
       cascode of the amplifier, servo, comparator and DAC before the last
       photon of a 20 MHz train at ss); make headroom
     - met: worst margin 68 mV (the amplifier's M1), schematic

5 Changes to the plan after the reviews
=======================================

Six changes to the plan were made while the corners, the layout, the
model and the margins were closed. They have not had a separate reading of their own. Each
is listed in the following table with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Change
     - Reason
     - Test or run and result
   * - Rhi is 250 kohm, not 500 kohm.
     - With the drawn servo the local loop's Q rose above 1 at 10 of 12
       corners and Miller codes (design notes, section 5.10).
     - row review_local_q: met: 0.73 to 0.87 over the corners and Miller codes
   * - The DAC's gate lines come from its own PMOS reference and cascode
       diode on vdd_bias, fed by a strongly inverted NMOS mirror of iref on
       a port of its own (vbpd), not from vbn.
     - R11, and the headroom of the feed at ss (design notes, section 3.5).
     - rows bias_accuracy and bias_supply_offset: met: 14.3 to 15.7 uA and 14.5 to 15.6 uA (3 sigma of 40)
   * - The hold-off timer's capacitor is a MOS gate, not cap_cmim: first an
       NMOS (W 4.1 um, L 2 um), now a PMOS in its own n-well (W 4.3 um in
       two fingers, L 2 um).
     - The cap_cmim corner and the supply put the hold-off outside 17 ns to
       23 ns at two corner crossings (design notes, section 6.3); the NMOS
       gate left 0.06 ns at sf, 1.08 V, 85 C (section 6.4).
     - rows crossing_holdoff (signoff/crossings.toml) and core_holdoff
       (signoff/core.toml): met: 18.47 ns to 21.33 ns over tt, ss, ff, the two skewed corners and the three pairings (timing bench, extracted timer and latch)
   * - The DAC's code bits reach their cascode switches through level
       shifters on vdd_bias.
     - R16 (design notes, section 3.7).
     - row pairing_dac: met: 15.13 uA, 15.06 uA and 14.96 uA (schematic, no mismatch); 14.39 uA to 15.60 uA at 3 sigma on the extracted DAC (core_dac_code15)
   * - The amplifier runs at 15 uA instead of 25 uA, and the comparator's
       mirror is 1 um by 2 um.
     - R18: power and offset within their own uncertainty (design notes,
       sections 2.5 and 5.11).
     - rows power_margin and jitter_margin, make offset-200: met: 51.90 uW; 15.88 ps at ff, the largest; offset sigma 3.41 mV over 200 samples at ss

6 Review of the signed-off macro
================================

The findings of the review of the signed-off macro, before the last five
leaves were drawn, are listed in the following table. Results are from the
runs of this revision named in each row, with every leaf extracted unless
the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R16
     - The DAC's bit switches were driven at the vdd level but sit on
       vdd_bias. With vdd_bias well above vdd each PMOS switch leaked into
       the cascode line, and the 15 uA code fell to 0.025 uA at ff, 85 C,
       vdd 1.08 V, vdd_bias 1.32 V.
     - high
     - Each code bit is shifted to the vdd_bias level by a cross-coupled
       level shifter before its cascode switches (design notes, section
       3.7).
     - row pairing_dac at ff and sf (85 C, vdd 1.08 V, vdd_bias 1.32 V)
       and ss (-40 C, vdd 1.32 V, vdd_bias 1.08 V); pairing_counting,
       pairing_no_latch and pairing_ready at the first of them
       (signoff/crossings.toml); row core_dac_code15 (signoff/core.toml,
       40 samples at eight corners and pairings, extracted DAC)
     - met: pairing_dac 15.13 uA (ff), 15.06 uA (sf) and 14.96 uA (ss) on the schematic with no mismatch; pairing_counting 10, pairing_no_latch 0, pairing_ready 1; core_dac_code15 14.39 uA to 15.60 uA at 3 sigma over the eight corners and pairings
   * - R17
     - The jitter bench could not start at sf, 1.32 V, -40 C, vdd_bias
       1.32 V ("timestep too small" in the transient operating point).
     - medium
     - The operating point of the noise analyses is helped by a 10 Gohm
       shunt from every node (design notes, section 7.12).
     - jitter bench at sf, 1.32 V, -40 C, vdd_bias 1.32 V, run once
       outside CI
     - open: 13.46 ps at that corner from the bench without the shunt
       (every leaf extracted, one run outside CI); the bench with the
       shunt did not finish there in 153 minutes (signoff/pending,
       jitter_sf_start)
   * - R18
     - Three rows were met by less than their own uncertainty: power
       59.3 uW against 60 uW, offset sigma 5.13 mV over 200 samples
       against 6 mV, hold-off 17.06 ns at sf, 1.08 V, 85 C against 17 ns.
     - medium
     - The amplifier runs at 15 uA (M3 w 30 um in 15 fingers); the
       comparator's mirror is 1 um by 2 um; the hold-off timer's capacitor
       is a PMOS gate in its own n-well, whose corner moves with the
       timer's trip point (design notes, sections 2.5, 5.11 and 6.4).
     - rows power_margin (at most 54 uW at tt) and jitter_margin (at most
       17 ps at tt, ss and ff) in signoff/readout.toml; make offset-200
       (results/offset); row core_holdoff (signoff/core.toml, eight corners
       and pairings, extracted timer and latch)
     - met: power 51.90 uW at tt; jitter 13.62 ps, 13.62 ps and 15.88 ps; offset sigma 3.41 mV over 200 samples at ss; hold-off 18.47 ns to 21.33 ns over eight corners and pairings, 18.47 ns at sf, 1.08 V, 85 C and 21.33 ns at fs, 1.32 V, -40 C
