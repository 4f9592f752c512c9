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

RESULTS_TABLE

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
