# ---------------------------------------------------------------------------
# Makefile   netlists, main bench, tests and sign-off
# ---------------------------------------------------------------------------

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES   := nwr_bias nwr_dac nwr_input nwr_amp nwr_servo nwr_comp nwr_latch nwr_delay
NETDIR   := build/netlist
NETLISTS := $(LEAVES:%=$(NETDIR)/%.spice)
GDSDIR   := build/layout
LAYOUTS  := $(LEAVES:%=$(GDSDIR)/%.gds)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL  := tt_1v20_27c
CORNERS  := tt_1v20_27c ss_1v08_m40c ff_1v32_85c
REVIEW   := review_train startup startup_open amp_ac loop
PYTHON   ?= python3
SIMDIR   := build/signoff/readout.sim.counting/spec/counting/$(TYPICAL)
JITDIR   := build/plots/jitter
MAPNAMES := bias quench holdoff
MAPSTAMP := build/maps/params.done

.PHONY: all netlists layout counting model rtl-test flow maps map-bias map-quench map-holdoff \
        maps-step-check test pytest signoff review headroom offset-200 power-leaves plots clean

all: counting

netlists: $(NETLISTS)

# leaf netlists, generated from the schematics
$(NETDIR)/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(NETDIR)) -N $*.spice $< > $(NETDIR)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || (echo "netlist of $* is incomplete"; exit 1)

layout: $(LAYOUTS)

# leaf layouts; Magic exits 0 after a script error, so the GDS is checked
$(GDSDIR)/%.gds: layout/%.tcl layout/resistor_layers.py
	@mkdir -p $(GDSDIR)
	GDS_DIR=$(GDSDIR) magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(GDSDIR)/$*.log 2>&1
	@test -s $@ || (echo "layout of $* failed, see $(GDSDIR)/$*.log"; exit 1)
	$(PYTHON) layout/resistor_layers.py $@

# main job: the photon train at the typical corner
counting: netlists layout
	signoff sim signoff/readout.toml counting --corner $(TYPICAL) \
	  | grep -E '^counting |counts|latched|delay_ns'

# real-number model: block figures and delay agreement at typical
model: netlists layout
	signoff sim signoff/readout.toml model --corner $(TYPICAL)

# register block: testbenches in Icarus, then the stock flow
rtl-test:
	bash tests/logic/run_logic.sh build/logic

flow:
	bash flow/run_flow.sh build/flow

# count-rate maps from the model, with transistor spot checks at their edges
$(MAPSTAMP): $(NETLISTS) $(LAYOUTS) python/model_bench.py $(wildcard bench/model/*.spice)
	$(PYTHON) python/rate_maps.py params
	@touch $@

maps: $(MAPSTAMP)
	$(PYTHON) python/rate_maps.py model
	$(PYTHON) python/rate_maps.py spots
	$(PYTHON) python/plot_maps.py

$(MAPNAMES:%=map-%): map-%: $(MAPSTAMP)
	$(PYTHON) python/rate_maps.py model --maps $*
	$(PYTHON) python/plot_maps.py --maps $*

maps-step-check: $(MAPSTAMP)
	$(PYTHON) python/rate_maps.py step-check --corners $(TYPICAL)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# drain margins above saturation at ss in a 20 MHz train, on the schematic
headroom: netlists
	signoff sim signoff/crossings.toml headroom --corner ss_1v08_m40c --schematic

# comparator offset over 200 samples at ss; the record is committed
offset-200: netlists layout
	@mkdir -p results/offset
	signoff sim signoff/readout.toml offset --corner ss_1v08_m40c --samples 200 \
	  --out build/offset200 > build/offset200.log
	@{ echo "# written by make offset-200: signoff sim of the offset bench, 200 samples,"; \
	   echo "# ss_1v08_m40c, extracted comparator"; \
	   grep -E '^offset ' build/offset200.log; } > results/offset/offset_200_ss.txt
	@grep -q 'offset_mv=.*sigma' results/offset/offset_200_ss.txt || \
	  (echo "no offset sigma in the run"; exit 1)
	@grep -o 'offset_mv=[^)]*)' results/offset/offset_200_ss.txt

# power of each leaf at tt with 10 MHz counts; the record is committed
power-leaves: netlists layout
	@mkdir -p results/power
	signoff sim signoff/readout.toml power_leaves --corner $(TYPICAL) \
	  --out build/power_leaves > build/power_leaves.log
	@{ echo "# written by make power-leaves: signoff sim of the power_leaves bench,"; \
	   echo "# $(TYPICAL), 10 MHz counts, every leaf extracted"; \
	   grep -E '^power_leaves ' build/power_leaves.log; } > results/power/power_leaves_tt.txt
	@grep -q ' uw=' results/power/power_leaves_tt.txt || (echo "no power figure in the run"; exit 1)
	@cat results/power/power_leaves_tt.txt

# design-review benches at every corner, with the codes of their rows
review: netlists layout
	@for bench in $(REVIEW); do \
	  for corner in $(CORNERS); do \
	    signoff sim signoff/readout.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done

# plots of the datasheet; needs matplotlib and KLayout
plots: counting layout flow
	$(PYTHON) python/plot_blocks.py doc/img/blocks.png
	$(PYTHON) python/plot_photons.py $(SIMDIR)/photons.dat doc/img/counting_tt.png \
	  --title "counting, $(TYPICAL), every leaf extracted"
	@for corner in $(CORNERS); do \
	  signoff sim signoff/readout.toml jitter --corner $$corner --out $(JITDIR)/$$corner \
	    > /dev/null || exit 1; \
	done
	$(PYTHON) python/plot_jitter.py doc/img/jitter_corners.png \
	  $(foreach corner,$(CORNERS),$(corner)=$(JITDIR)/$(corner)/spec/jitter/$(corner))
	klayout -zz -r layout/plot_core.py -rd out=doc/img/leaves_layout.png \
	  -rd lyp=$(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/sg13g2.lyp -rd gds="$(LAYOUTS)"
	cp build/flow/nwr_regs_layout.png doc/img/nwr_regs_layout.png

clean:
	rm -rf build spec
