.. ---------------------------------------------------------------------------
.. design_review.rst   design-review findings and the runs that cover them
.. ---------------------------------------------------------------------------

=============
Design review
=============

The architecture was reviewed before any circuit was drawn, by reading the
specification, the plan and the locked rows and by working concrete cases
through hand models. A second reading of the plan and the specification
added two cases. Each finding below is kept with its failing case, its
severity, the fix and the test or run that covers it, and with its result
on the schematic at this revision.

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
     - RESULT_R1
   * - R2
     - A 10 Mohm shunt on the bench reference adds 7% to 8% to every
       mirrored current.
     - high
     - The reference source has 1 Gohm of output resistance in every
       bench.
     - dac bench at every corner, printing v_iref beside i15_ua (row
       bias_accuracy)
     - RESULT_R2
   * - R3
     - Servo branches of 100 kohm and 200 kohm at vamp cut the slope at ff
       and push the jitter over 20 ps.
     - medium
     - Every servo branch at vamp is at least 1 Mohm; M1 runs near 25 uA.
     - jitter bench at every corner, printing noise_mv and slope_v_per_ns
     - RESULT_R3
   * - R4
     - With both cascodes the output resistance is 1 Mohm or more and the
       Miller branch closes a local loop around M1 with a Q of 19, so vamp
       rings after blanking.
     - high
     - A 66 kohm rhigh from vamp to vset_amp sets the gain near 30 dB and
       the output pole above 20 MHz.
     - rows review_amp_pole and review_local_q; counting prints vamp's
       minimum after blanking
     - RESULT_R4
   * - R5
     - Nothing holds the latch while the servo settles, so the macro counts
       during power-up; with iref open count stays high.
     - high
     - rdy holds the latch reset and steer and blank high until a starved
       timer outlasts the servo; vservo starts low; rdy stays low with
       iref open.
     - rows startup_spurious, review_startup_spurious (ramps of 1 us and
       100 us, Miller codes 0 and 3, ss and ff) and review_open_iref_count
     - RESULT_R5
   * - R6
     - A wire that latches while detection is not armed is never quenched.
     - high
     - steer is high while rdy is low, so the wire carries no bias until
       detection is armed.
     - startup bench: a photon during the hold, then the armed photon
       (rows review_startup_detect and review_startup_no_latch)
     - RESULT_R6
   * - R7
     - A fast return of the DAC current rings the wire above 22 uA at
       quench code 1 and the 15 uA code.
     - high
     - steer's falling edge lasts at least 2 ns.
     - row review_codes_peak_wire (quench 1 to 127, bias 20 and 30)
     - RESULT_R7
   * - R8
     - Opening a large quench switch pushes its charge through the wire's
       inductance and rings the tank, so an afterpulse is counted.
     - medium
     - Half-size antiphase dummies; large bits open first and a resistive
       bit opens last.
     - rows review_codes_peak_wire and review_codes_counts; afterpulse
       bench at quench 127
     - RESULT_R8
   * - R9
     - rhigh's temperature coefficient was left out of the corner figures.
     - low
     - Corner figures restated; the release kick is kept small.
     - counting and afterpulse at ss print vamp's minimum after blanking
     - RESULT_R9
   * - R10
     - A pulse ratio taken at vamp reads 1 whatever the wire's recovery,
       because vamp clips.
     - medium
     - pulse_ratio is taken at snspd before the quench.
     - rearm bench printing node_peak_mv and node_peak2_mv beside
       pulse_ratio
     - RESULT_R10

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
     - Not built yet: the register block is on the pending list with this
       rule.
     - not built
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
     - RESULT_C2
