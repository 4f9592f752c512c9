# ---------------------------------------------------------------------------
# Makefile   netlists, main bench, tests and sign-off
# ---------------------------------------------------------------------------

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES   := nwr_bias nwr_dac nwr_input nwr_amp nwr_servo nwr_comp nwr_latch nwr_delay
NETDIR   := build/netlist
NETLISTS := $(LEAVES:%=$(NETDIR)/%.spice)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL  := tt_1v20_27c
CORNERS  := tt_1v20_27c ss_1v08_m40c ff_1v32_85c
REVIEW   := review_train startup startup_open amp_ac loop
PYTHON   ?= python3
SIMDIR   := build/signoff/readout.sim.counting/spec/counting/$(TYPICAL)

.PHONY: all netlists counting test pytest signoff review plots clean

all: counting

netlists: $(NETLISTS)

# leaf netlists, generated from the schematics
$(NETDIR)/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(NETDIR)) -N $*.spice $< > $(NETDIR)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || (echo "netlist of $* is incomplete"; exit 1)

# main job: the photon train at the typical corner
counting: netlists
	signoff sim signoff/readout.toml counting --corner $(TYPICAL) \
	  | grep -E '^counting |counts|latched|delay_ns'

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# design-review benches at every corner, with the codes of their rows
review: netlists
	@for bench in $(REVIEW); do \
	  for corner in $(CORNERS); do \
	    signoff sim signoff/readout.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done

# plots of the datasheet; needs matplotlib
plots: counting
	$(PYTHON) python/plot_photons.py $(SIMDIR)/photons.dat doc/img/counting_tt.png \
	  --title "counting, $(TYPICAL), schematic"

clean:
	rm -rf build spec
