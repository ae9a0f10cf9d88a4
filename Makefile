SHELL := /bin/bash
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice) build/sequencer.spice
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists test signoff check convert powerup clean

all: netlists

netlists: $(NETLISTS) benches/clocks.spice

# committed, and written again only when its generator changes
benches/clocks.spice: benches/edges.py
	$(PYTHON) benches/edges.py $@

# xschem writes the top cell's .subckt lines as comments; ngspice wants them plain
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem -N $*.raw $< > build/xschem/$*.log 2>&1
	sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' build/xschem/$*.raw > $@
	rm -f build/xschem/$*.raw

build/sequencer.json build/sequencer.v: rtl/sequencer.sv synth/sequencer.tcl
	@mkdir -p build
	yosys -q -l build/sequencer.synth.log -c synth/sequencer.tcl

build/sequencer.spice: build/sequencer.json synth/spice_netlist.py
	$(PYTHON) synth/spice_netlist.py --wire-ff 5 $< $(STDCELL_SPICE) $@

test: netlists
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff: netlists
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	  status=$${PIPESTATUS[0]}; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	  [ $$status -eq 0 ] || exit $$status; \
	done
	@echo "== pending"; cat signoff/pending

check: test signoff

# the main job: one conversion at typical, vout at 0 and 2 pF
convert: netlists
	signoff sim signoff/alkis.toml convert --corner tt

clean:
	rm -rf build

# power-up with vdd before vddl and a late reset, at typical
powerup: netlists
	signoff sim signoff/alkis.toml powerup --corner tt
