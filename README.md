<!-- README.md   nanowire readout macro -->

# aalnanowirereadout

aalnanowirereadout is a single-channel readout macro for a superconducting
nanowire single-photon detector (SNSPD), built in IHP SG13G2 with sg13_lv MOS
at 1.2 V. It biases the nanowire from a 6-bit current DAC, detects each photon
through a high-impedance input and quenches it actively, so that it counts
every photon at 20 MHz without letting the wire latch. A 20 kohm load turns
the hotspot into a pulse of about 60 mV, a cascoded common-source amplifier
with a slow servo on its gate makes it about 250 mV at vamp, and a hysteretic
comparator sets a latch whose output is the count pulse. The latch closes the
quench switch, steers the DAC current away from the wire for about 4 ns so
that the hotspot heals, returns the current over more than 2 ns, and starts a
current-starved delay that resets the latch after the hold-off and blanks
detection while the release settles. A power-on hold (rdy) keeps the macro
quiet until its front end has settled.

## 1 Block diagram

```
 vdd_bias        iref                vdd
    |              |                  |
 +--+------+ steer +--+--------+ rdy  |
 | nwr_dac |<------| nwr_bias  |------+--> vbp, vbpc, vbn, vbnc, vset, vset_amp, vthr, rdy
 +----+----+   |   +-----------+
      |        +------------------------------------------------+
 snspd o----+-------------------+                                |
      |     |                   |                                |
 +----+-----+---+       +-------+------+ vamp +----------+ det +-+---------+
 | nwr_input    |       | nwr_amp      |----->| nwr_comp |---->| nwr_latch |--> count
 | load, quench |       | Cc, Rhi, M1  |<-+   +----------+     +-+----+--+-+
 +------+-------+       +--------------+  | vservo               q|  rst  blank
        ^ staged gate drive         +-----+-----+          +------+-----+--+
        +-------- q ----------------| nwr_servo |          | nwr_delay     |--> steer
                                    +-----------+          +---------------+
```

Each leaf is an xschem schematic in xschem/; spice/nwr_top.spice places them.
The bench nanowire (bench/snspd.spice) is bench code, not part of the macro.

## 2 Results

Every figure below comes from the schematic (xschem netlists with the
kit's junction areas and estimated wire loads), from one `signoff run
signoff/readout.toml` on a clean clone at the first whole circuit. No layout
has been drawn, so no figure comes from an extracted netlist. Rows of the
specification come first, then the project's own rows from the design
review. The table gives the value at each corner (a range where the row
runs at several codes or samples).

| Row | Limit | tt_1v20_27c | ss_1v08_m40c | ff_1v32_85c | Bench |
|---|---|---|---|---|---|
| counting (10 photons at 20 MHz) | 10 counts | 10 | 10 | 10 | counting |
| counting_no_latch | 0 | 0 | 0 | 0 | counting |
| rearm_count | 2 | 2 | 2 | 2 | rearm |
| rearm_pulse | at least 0.8 | 1.001 | 0.999 | 0.999 | rearm |
| quench_resistance, code 32 | at most 500 ohm | 152 | 169 | 161 | quench |
| offset_sigma, 40 samples | at most 6 mV | | 4.16 | | offset |
| threshold_noise, 40 samples | at least 10 | | 23.6 or more in 26 samples, 14 not run (pending) | | threshold |
| threshold_pulse, 40 samples | at most 0.7 | | 0.363 at most in 26 samples, 14 not run (pending) | | threshold |
| jitter (estimate from .noise) | at most 20 ps | 14.7 | 17.9 | 15.0 | jitter |
| bias_accuracy, 15 uA code, 3 sigma of 40 | 14.1 to 15.9 uA | 14.70 to 15.29 | 14.67 to 15.35 | 14.77 to 15.30 | dac |
| stability, Miller 0 to 3 | at least 55 deg | 103 to 112 | 123 to 134 | 92 to 101 | loop |
| power, 10 MHz counts | at most 60 uW | 57.3 | | | power |
| startup_spurious, startup_detect | 0 and 1 | 0, 1 | 0, 1 | 0, 1 | startup |
| stretch_33mhz (stretch) | 10 counts | 10 | 10 | 10 | fast_counting |
| stretch_afterpulse (stretch) | 0 | 0 | 0 | 0 | afterpulse |
| review_codes_counts, quench 1 to 127, bias 20 and 30 | 3 counts | 3 | 3 | 3 | review_train |
| review_codes_peak_wire | at most 22 uA | 10.1 to 16.2 | 10.3 to 15.7 | 10.1 to 17.8 | review_train |
| review_local_q, Miller 0 to 3 | at most 1 | 0.71 to 0.77 | 0.72 to 0.76 | 0.76 to 0.89 | loop |
| review_amp_pole | at least 20 MHz | 184 | 151 | 261 | amp_ac |
| holdoff_window, code 2 | 17 to 23 ns | 19.8 | 21.9 | 18.2 | timing |
| blanking_window | 6 to 10 ns | 8.1 | 9.1 | 7.5 | timing |
| steering_window | 3 to 5 ns | 4.0 | 4.6 | 3.6 | timing |

The photon-to-count delay of the counting bench is 2.04 ns at tt, 2.19 ns
at ss and 2.15 ns at ff, and the peak wire current during the 20 MHz train
is 10.8 uA, 10.6 uA and 11.8 uA at the 10 uA code. The model, logic and
flow rows are not built yet; they and every other open item are listed in
signoff/pending.

![Counting bench at tt, first photon](doc/img/counting_tt.png)

## 3 Building and testing

The project needs the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk),
xschem, ngspice, Python 3 and the sign-off command `signoff`, which the
project uses as its sign-off tool. On a fresh machine:

```
make        # netlists, then the counting bench at the typical corner
make test   # pytest, then signoff run on each configuration in signoff/
```

`make test` is the test command of CI (.ci/run). Only a last line of
SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every
failure is on the pending list, signoff/pending, which CI prints.

Other targets: `make review` runs the design-review benches at their codes
and corners, and `make plots` redraws the plots in doc/img from a fresh
counting run.

## 4 Documents

- doc/datasheet.rst: ports, operation and characteristics.
- doc/design_review.rst: findings of the design review and the runs that
  cover them.
- doc/design_notes.rst: design failures met, with their causes and fixes.
