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

![Block diagram](doc/img/blocks.png)

Each analog leaf is an xschem schematic in xschem/; spice/nwr_top.spice
places them. Every analog leaf is also drawn, each by one Magic Tcl script
in layout/. The register block nwr_regs
(rtl/nwr_regs.sv) holds the codes behind a serial port and counts the count
pulses, and the real-number model model/nwr_model.sv describes the macro
for system work. The bench nanowire (bench/snspd.spice) is bench code, not
part of the macro.

## 2 Results

The rows of signoff/readout.toml run with every analog leaf from its
extracted layout (Magic, capacitance only) and estimated wire loads for
the routing between the leaves. The figures below come from one
`signoff run` of each configuration at this revision. The table gives the
value at each corner, or a range where the row runs at several codes or
samples; specification rows come first. The source column names the
netlist: E for the extracted leaves, M for the real-number model and R for
the register block.

| Row | Limit | tt_1v20_27c | ss_1v08_m40c | ff_1v32_85c | Src |
|---|---|---|---|---|---|
| counting (10 photons at 20 MHz) | 10 counts | 10 | 10 | 10 | E |
| counting_no_latch | 0 | 0 | 0 | 0 | E |
| rearm_count | 2 | 2 | 2 | 2 | E |
| rearm_pulse | at least 0.8 | 0.996 | 1.002 | 1.001 | E |
| quench_resistance, code 32 | at most 500 ohm | 152 | 169 | 161 | E |
| offset_sigma, 40 samples | at most 6 mV | | 3.23 | | E |
| threshold_noise, 40 samples | at least 10 | | 40.4 to 49.9 | | E |
| threshold_pulse, 40 samples | at most 0.7 | | 0.222 to 0.261 | | E |
| jitter (estimate from .noise) | at most 20 ps | 13.62 | 13.62 | 15.88 | E |
| bias_accuracy, 15 uA code, 3 sigma of 40 | 14.1 to 15.9 uA | 14.51 to 15.50 | 14.39 to 15.55 | 14.72 to 15.60 | E |
| stability, Miller 0 to 3 | at least 55 deg | 100 to 111 | 120 to 133 | 90 to 100 | E |
| power, 10 MHz counts | at most 60 uW | 51.90 | | | E |
| startup_spurious, startup_detect | 0 and 1 | 0, 1 | 0, 1 | 0, 1 | E |
| model_agreement | at most 10 % | 0.53 | 2.74 | 0.90 | M |
| logic_bench, logic_reset | 0 and 0 | 0, 0 | | | R |
| flow_slack_slow, flow_slack_fast | at least 0 ns | 0.314 / 0.101 | | | R |
| flow_routing | 0 | 0 | | | R |
| stretch_33mhz (stretch) | 10 counts | 10 | 10 | 10 | E |
| stretch_afterpulse (stretch) | 0 | 0 | 0 | 0 | E |
| bias_supply_offset, vdd_bias = vdd -/+ 0.1 V | 14.1 to 15.9 uA | 14.50 to 15.51 | | | E |
| power_margin | at most 54 uW | 51.90 | | | E |
| jitter_margin | at most 17 ps | 13.62 | 13.62 | 15.88 | E |
| review_codes_counts, quench 1 to 127, bias 20 and 30 | 3 counts | 3 | 3 | 3 | E |
| review_codes_peak_wire | at most 22 uA | 10.1 to 16.0 | 10.1 to 15.8 | 10.2 to 16.9 | E |
| review_local_q, Miller 0 to 3 | at most 1 | 0.78 to 0.88 | 0.82 to 0.87 | 0.75 to 0.94 | E |
| review_amp_pole | at least 20 MHz | 141 | 101 | 207 | E |
| holdoff_window, code 2 | 17 to 23 ns | 20.02 | 20.51 | 20.51 | E |
| blanking_window | 6 to 10 ns | 8.09 | 8.83 | 7.71 | E |
| steering_window | 3 to 5 ns | 4.03 | 4.69 | 3.70 | E |
| model_holdoff, code 2 | 17 to 23 ns | 19.1 | 18.8 | 20.0 | M |

Every photon bench also prints ready (rdy high and the wire at its code
current before the first photon), and it is 1 at every corner, code and
sample. The offset bench over 200 samples at ss (make offset-200) gives a
sigma of 3.41 mV, and the power by leaf at tt is in the datasheet
(make power-leaves).

signoff/core.toml passes DRC and LVS for all eight leaves and runs a row
on each extracted leaf alone at eight corners and supply pairings (among
them the DAC's 15 uA code over 40 mismatch samples, the quench resistance
at code 127, the threshold step, the hold-off window and the latch's set
delay); its planted layout fault is caught by LVS. signoff/crossings.toml
runs the shortest benches at eleven corner crossings, skewed corners and
supply pairings on the schematic, with the latch, the timer and the input
from their layouts: the hold-off at code 2 at all eleven, counting at two
crossings and one pairing, and the DAC's 15 uA code at the three pairings
of vdd and vdd_bias 0.24 V apart. Four planted faults are caught, two in
circuits (one moves the model's hold-off), one in the layout and one in
the logic. The count-rate maps (make maps) and their transistor spot
checks are recorded in results/maps; the model and the transistors
disagree at 3 of 17 spot checks, all at hold-off code 0, and these are on
the pending list.

![Counting bench at tt, first photon](doc/img/counting_tt.png)

![Drawn leaves](doc/img/leaves_layout.png)

## 3 Building and testing

The project needs the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk),
xschem, Magic, ngspice, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts (FLOW_HOME, default /opt/orfs/flow), KLayout, Python 3
with the klayout module and the sign-off command `signoff`, which the
project uses as its sign-off tool. On a fresh machine:

```
make        # netlists and leaf layouts, then the counting bench at the typical corner
make test   # pytest, then signoff run on each configuration in signoff/
```

`make test` is the test command of CI (.ci/run). Only a last line of
SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every
failure is on the pending list, signoff/pending, which CI prints.

Other targets are listed in the following table.

| Target | Does |
|---|---|
| make layout | every leaf's GDS in build/layout |
| make model | the model bench at the typical corner |
| make rtl-test | the logic testbenches in Icarus |
| make flow | nwr_regs through the stock OpenROAD flow, in build/flow |
| make maps | the count-rate maps and their spot checks into results/maps (about 75 minutes) |
| make map-bias, map-quench, map-holdoff | one map, from the model only |
| make headroom | every current source and cascode's margin above saturation at ss |
| make offset-200 | the offset bench over 200 samples at ss, into results/offset |
| make power-leaves | the power of each leaf at tt with 10 MHz counts, into results/power |
| make review | the design-review benches at their codes and corners |
| make plots | the plots in doc/img (needs matplotlib and KLayout) |

## 4 Documents

- doc/datasheet.rst: ports, register map, operation, characteristics and
  typical curves.
- doc/design_review.rst: findings of the design review and the runs that
  cover them.
- doc/design_notes.rst: design failures met, with their causes and fixes.
