SHELL := /bin/bash
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON ?= python3
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice) build/xschem/alkis_core.lvs.spice build/sequencer.spice
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout layout-png test signoff check convert powerup ripple crossings clean \
	model-budget model-records logic flow datasheet

all: netlists

netlists: $(NETLISTS) benches/clocks.spice benches/core_gates.spice build/layout/alkis_core.gds build/layout/alkis_core.merged.spice

layout: build/layout/alkis_core.gds

# committed, and written again only when its generator changes
benches/clocks.spice: benches/edges.py
	$(PYTHON) benches/edges.py $@

benches/core_gates.spice: benches/core_gates.py
	$(PYTHON) benches/core_gates.py $@

XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem'

# xschem writes the top cell's .subckt lines as comments; ngspice wants them plain
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem
	$(XSCHEM) -o $(CURDIR)/build/xschem -N $*.raw $< > build/xschem/$*.log 2>&1
	sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/$(NETLIST_EDIT)' build/xschem/$*.raw > $@
	rm -f build/xschem/$*.raw

# The core netlists its op-amps and Cf pair from their own sheets. It is drawn, so its wiring
# comes from the extraction, and its LVS netlist leaves out the estimated wire loads of those sheets.
build/xschem/alkis_core.lvs.spice: xschem/alkis_core.sch xschem/ota_miller.sch xschem/ota_miller.sym xschem/cf_pair.sch xschem/cf_pair.sym
	@mkdir -p build/xschem
	$(XSCHEM) -o $(CURDIR)/build/xschem -N alkis_core.raw $< > build/xschem/alkis_core.log 2>&1
	sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/; /cparasitic/d' build/xschem/alkis_core.raw > $@
	rm -f build/xschem/alkis_core.raw

# The simulated core takes ota_miller from its own netlist, with its wire loads, as the DSE
# does: ngspice keeps the first of two definitions, so the core's copy would strip the DSE's.
build/xschem/alkis_core.spice: build/xschem/alkis_core.lvs.spice
	awk '/^\.subckt ota_miller /{skip=1} !skip{print} skip&&/^\.ends/{skip=0}' $< > $@

# Magic names the GDS top cell after the path unless it saves from the output folder, and
# it writes rppd without the EXTBlock layer that the kit's deck wants, which extblock.py adds.
build/layout/alkis_core.gds: layout/alkis_core.tcl layout/extblock.py
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/alkis_core.tcl < /dev/null > alkis_core.log 2>&1
	@grep -q "^DRAWN alkis_core" build/layout/alkis_core.log || { tail -n 20 build/layout/alkis_core.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# signoff's extraction of the core, with its fingers merged for the full-circuit benches
build/layout/alkis_core.merged.spice: build/layout/alkis_core.gds build/xschem/alkis_core.lvs.spice layout/merge_fingers.py
	signoff extract signoff/alkis_core.toml alkis_core > build/layout/extract.log 2>&1 || { cat build/layout/extract.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/extracted/alkis_core.spice $@

# committed picture of the layout
layout-png: build/layout/alkis_core.gds
	klayout -zz -r layout/render.py -rd gds=build/layout/alkis_core.gds -rd png=doc/alkis_core_layout.png

build/sequencer.json build/sequencer.v: rtl/sequencer.sv synth/sequencer.tcl
	@mkdir -p build
	yosys -q -l build/sequencer.synth.log -c synth/sequencer.tcl

build/sequencer.spice: build/sequencer.json synth/spice_netlist.py
	$(PYTHON) synth/spice_netlist.py --wire-ff 5 $< $(STDCELL_SPICE) $@

test: netlists
	$(PYTHON) -m unittest discover -s tests -t . -v

# The configurations run side by side, each into its own log, and each verdict is checked.
signoff: netlists
	@for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  echo "== signoff run $$config (log $$log)"; \
	  { signoff run $$config > $$log 2>&1; echo "exit status $$?" >> $$log; } & \
	done; wait
	@failed=0; for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  echo "== signoff run $$config"; cat $$log; \
	  tail -n 1 $$log | grep -q '^exit status 0$$' || failed=1; \
	  tail -n 2 $$log | head -n 1 | grep -Eq '^SIGNOFF (PASS|OPEN)' || failed=1; \
	done; \
	echo "== pending"; cat signoff/pending; \
	exit $$failed

check: test signoff

# the main job: one conversion at typical, vout at 0 and 2 pF
convert: netlists
	signoff sim signoff/alkis.toml convert --corner tt

clean:
	rm -rf build

# Each block's shortest bench and convert at the crossings of the ranges, outside CI. The
# locked corners run too, for the baseline at both supplies of each process.
CROSSING_CORNERS := ss_3v0_cold_bcs,ff_3v0_hot,ff_3v6_hot_wcs,sf_3v0_hot,fs_3v0_hot,ss_3v6_cold,sf_3v6_hot,fs_3v6_hot,tt_3v0,tt_3v6,tt,ss_cold,ff_hot
CROSSINGS_RUN := signoff sim crossings/crossings.toml convert loop dse_loop buffer_loop startup --corner $(CROSSING_CORNERS) -j 6 --out build/crossings
crossings: netlists
	$(CROSSINGS_RUN) > build/crossings.log 2>&1; echo "signoff sim exit status $$?" >> build/crossings.log
	tail -n 1 build/crossings.log
	PYTHONPATH=. $(PYTHON) crossings/table.py build/crossings "$(CROSSINGS_RUN)" build/crossings.log > doc/crossings.md

# power-up with vdd before vddl and a late reset, at typical
powerup: netlists
	signoff sim signoff/alkis.toml powerup --corner tt

# Supply rejection, outside CI: Cx = 0 with a 100 mV sine on vdd at four frequencies at typical,
# and its table in doc/datasheet.md. RUN names the run.
ripple: netlists
	@test -n "$$RUN" || { echo "make ripple RUN='...': name the run, as the datasheet will"; exit 1; }
	signoff sim signoff/alkis.toml ripple --corner tt --at fripple=1k,10k,100k,1meg -j 4 --out build/ripple > build/ripple.log 2>&1 || { tail -n 20 build/ripple.log; exit 1; }
	$(PYTHON) -m alkis.datasheet ripple "$$RUN" build/ripple

# Real-number model and error budget, outside CI. The block runs of model/blocks.py give the
# parameters at typical and seven temperatures (model/records.toml), and the plots need matplotlib.
MODEL_CORNERS := tt_m40c,tt_m15c,tt_10c,tt_27c,tt_50c,tt_75c,tt_105c
MODEL_SWEEP := build/model/sweep/spec/parameters
MODEL_PARAMS := $(MODEL_SWEEP)/tt_27c/params.txt
MODEL_RECORDS := model/records/tt

$(MODEL_PARAMS): | netlists
	signoff sim model/records.toml parameters --corner $(MODEL_CORNERS) -j 4 --out build/model/sweep > build/model.sweep.log 2>&1 || { tail -n 20 build/model.sweep.log; exit 1; }

model-budget: $(MODEL_PARAMS)
	$(PYTHON) -m model.budget $(MODEL_PARAMS)

# Each record keeps its command's output and exit status in run.log beside its results,
# failures too, and the target fails with it.
RECORD = mkdir -p $(1); { $(PYTHON) -m model.run $(2) --out $(1); echo "exit status $$?"; } > $(1)/run.log 2>&1; \
	cat $(1)/run.log; tail -n 1 $(1)/run.log | grep -q '^exit status 0$$'

model-records: $(MODEL_PARAMS)
	$(call RECORD,$(MODEL_RECORDS)/temperature,temperature $(wildcard $(MODEL_SWEEP)/*/params.txt))
	$(call RECORD,$(MODEL_RECORDS)/linearity,linearity $(MODEL_PARAMS))
	$(call RECORD,$(MODEL_RECORDS)/noise,noise $(MODEL_PARAMS) --frames 10000 --seed 1)
	$(PYTHON) -m model.budget $(MODEL_PARAMS) > $(MODEL_RECORDS)/budget.txt

# the sequencer's logic bench and reset test in Icarus, RTL and gates
logic:
	$(PYTHON) tb/run.py

# the sequencer through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	$(PYTHON) flow/run.py

# The datasheet's generated tables, the README's results and the datasheet's curves, from the
# whole run left in build/ by make check. RUN names that run; the curves need matplotlib. The
# recipes read RUN from the environment, so that backquotes in it stay text.
datasheet:
	@test -n "$$RUN" || { echo "make datasheet RUN='...': name the run that made the figures"; exit 1; }
	$(PYTHON) -m alkis.datasheet "$$RUN" build
	$(PYTHON) -m alkis.plots build/signoff/alkis doc/plots
