<!-- README.md   nanowire readout macro -->

# aalnanowirereadout

aalnanowirereadout is a single-channel readout macro for a superconducting
nanowire single-photon detector (SNSPD), built in IHP SG13G2 with sg13_lv MOS
at 1.2 V. It biases the nanowire from a 6-bit current DAC, detects each photon
through a high-impedance input and quenches it actively, so that it counts
every photon at 20 MHz without letting the wire latch. A 20 kohm load turns
the hotspot into a pulse of about 50 mV, a cascoded common-source amplifier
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
The amplifier, servo and comparator are also drawn, each by one Magic Tcl
script in layout/. The bench nanowire (bench/snspd.spice) is bench code, not
part of the macro.

## 2 Results

The rows of signoff/readout.toml run with the amplifier, servo and
comparator from their extracted layouts (Magic, capacitance only) and the
other leaves from their schematics, with the kit's junction areas and
estimated wire loads for the routing between cells. The figures below come
from one `signoff run` on each configuration in a clean clone of this
revision. The table gives the value at each corner, or a range where the
row runs at several codes or samples; specification rows come first.

| Row | Limit | tt_1v20_27c | ss_1v08_m40c | ff_1v32_85c | Bench |
|---|---|---|---|---|---|
| counting (10 photons at 20 MHz) | 10 counts | 10 | 10 | 10 | counting |
| counting_no_latch | 0 | 0 | 0 | 0 | counting |
| rearm_count | 2 | 2 | 2 | 2 | rearm |
| rearm_pulse | at least 0.8 | 1.002 | 1.004 | 1.000 | rearm |
| quench_resistance, code 32 | at most 500 ohm | 152 | 169 | 161 | quench |
| offset_sigma, 40 samples | at most 6 mV | | 5.27 | | offset |
| threshold_noise, 40 samples | at least 10 | | 27.9 to 39.9 | | threshold |
| threshold_pulse, 40 samples | at most 0.7 | | 0.231 to 0.301 | | threshold |
| jitter (estimate from .noise) | at most 20 ps | 14.0 | 14.9 | 11.3 (not valid, see below) | jitter |
| bias_accuracy, 15 uA code, 3 sigma of 40 | 14.1 to 15.9 uA | | 14.34 to 15.65 over the corners | | dac |
| stability, Miller 0 to 3 | at least 55 deg | 101 to 111 | 122 to 134 | 91 to 100 | loop |
| power, 10 MHz counts | at most 60 uW | 59.3 | | | power |
| startup_spurious, startup_detect | 0 and 1 | 0, 1 | 0, 1 | 0, 1 | startup |
| stretch_33mhz (stretch) | 10 counts | 10 | 10 | 10 | fast_counting |
| stretch_afterpulse (stretch) | 0 | 0 | 0 | 0 | afterpulse |
| bias_supply_offset, vdd_bias = vdd -/+ 0.1 V | 14.1 to 15.9 uA | | 14.46 to 15.57 over the corners | | dac |
| review_codes_counts, quench 1 to 127, bias 20 and 30 | 3 counts | 3 | 3 | 3 | review_train |
| review_codes_peak_wire | at most 22 uA | | 10.0 to 17.9 over the corners | | review_train |
| review_local_q, Miller 0 to 3 | at most 1 | 0.74 to 0.82 | 0.82 to 0.86 | 0.73 to 0.87 | loop |
| review_amp_pole | at least 20 MHz | 145 | 105 | 214 | amp_ac |
| holdoff_window, code 2 | 17 to 23 ns | 19.8 | 21.9 | 18.2 | timing |
| blanking_window | 6 to 10 ns | 8.1 | 9.1 | 7.5 | timing |
| steering_window | 3 to 5 ns | 4.0 | 4.6 | 3.6 | timing |

Every photon bench also prints ready (rdy high and the wire at its code
current before the first photon), and it is 1 at every corner, code and
sample. The jitter estimate at ff is not a valid figure: there the noise
analyses start from the DC equilibrium of the hold-off loop, with the
quench switch half on, and the row jitter_idle_op that reports it is on
the pending list. The power row has 0.7 uW of margin.

signoff/core.toml passes DRC and LVS for the three drawn cells and its own
rows on them (output pole, servo phase margin, comparator offset sigma of
40 samples at ss), and its planted layout fault is caught by LVS.
signoff/crossings.toml runs the shortest bench of every block at five corner
crossings on the schematic. Counting, re-arm and the ramped start-up pass at
every crossing run, and the hold-off at code 2 misses its 17 ns to 23 ns
window at two of them (16.2 ns and 23.5 ns), which stays on the pending
list. Every other open item is listed in signoff/pending: the real-number
model, the register block, its flow and their faults.

![Counting bench at tt, first photon](doc/img/counting_tt.png)

![Drawn core: amplifier, servo, comparator](doc/img/core_layout.png)

## 3 Building and testing

The project needs the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk),
xschem, Magic, ngspice, Python 3 with the klayout module and the sign-off
command `signoff`, which the project uses as its sign-off tool. On a fresh
machine:

```
make        # netlists and core layouts, then the counting bench at the typical corner
make test   # pytest, then signoff run on each configuration in signoff/
```

`make test` is the test command of CI (.ci/run). Only a last line of
SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every
failure is on the pending list, signoff/pending, which CI prints.

Other targets: `make layout` builds the core's GDS in build/layout, `make
headroom` prints every current source and cascode's margin above
saturation at ss, `make review` runs the design-review benches at their
codes and corners, and `make plots` redraws the plots in doc/img (it needs
matplotlib and KLayout).

## 4 Documents

- doc/datasheet.rst: ports, operation and characteristics.
- doc/design_review.rst: findings of the design review and the runs that
  cover them.
- doc/design_notes.rst: design failures met, with their causes and fixes.
