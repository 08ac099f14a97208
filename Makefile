export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
comma := ,
CONFIG := signoff/sentrode.toml
TYPICAL := tt_27C_3v3

# every python step, signoff's post steps too, runs in the project's own environment
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(CURDIR)/$(VENV)/bin/python3

BLOCKS := sentrode_levelshift sentrode_dac_levelshift sentrode_trim_levelshift sentrode_vddsense sentrode_interlock sentrode_bias sentrode_dac sentrode_opamp sentrode_sink sentrode_cascode sentrode_outstage sentrode_core sentrode_hbridge sentrode
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv

.PHONY: cpu-table trim-records datasheet-table datasheet-plots model-pulse layout layout-plots kpex pex lvs-cascode crossings all tools venv netlist cosim saves model test sequencer-bench sequencer-reset flow pulse pulse-plot review check clean

all: tools venv netlist cosim saves model layout pex

# the machine's own tools, which no package registry serves
tools:
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech" || { echo "PDK_ROOT=$(PDK_ROOT) holds no ihp-sg13g2 kit: set PDK_ROOT to the folder that contains ihp-sg13g2"; exit 1; }
	@for tool in ngspice xschem iverilog vvp openvaf signoff python3.13 taskset; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@iverilog -V 2>/dev/null | grep -q 'version 1[3-9]' || { echo "Icarus Verilog 13 or later is needed for ngspice's ivlng bridge"; exit 1; }
	@test -f "$$(dirname $$(command -v ngspice))/../lib/ngspice/ivlng.so" || test -f /usr/lib/ngspice/ivlng.so || { echo "missing ngspice's ivlng co-simulation bridge (ivlng.so)"; exit 1; }

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

netlist: $(NETLISTS)

# xschem exits 0 on a missing symbol, so its netlist is searched for the marks it leaves
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) | tools build/netlist
	@mkdir -p $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@! grep -n 'IS MISSING\|\*\*FLOATING\|\bnet[0-9]' $@ || (rm -f $@; echo "$@: missing symbol or unnamed net"; exit 1)

build/netlist build/cosim:
	mkdir -p $@

# sequencer for d_cosim, one build for each set of phase widths a bench runs
cosim: build/cosim/sequencer_pulse.vvp build/cosim/sequencer_supply.vvp

build/cosim/sequencer_pulse.vvp: $(RTL) Makefile | build/cosim
	iverilog -g2012 -s sequencer_cosim -o $@ $(RTL)

build/cosim/sequencer_supply.vvp: $(RTL) Makefile | build/cosim
	iverilog -g2012 -s sequencer_cosim -P sequencer_cosim.T_CATH=30 -P sequencer_cosim.T_ANOD=30 -o $@ $(RTL)

# drawn leaves of the core, one script each
LAYOUTS := sentrode_opamp sentrode_sink sentrode_cascode

layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/kit.py | venv
	@mkdir -p build/gds
	$(PYTHON) $< $@

# a code-100 pulse into the electrode with the behavioural model alone
model-pulse: model
	cd build/model && ngspice -b $(CURDIR)/model/pulse.sp > pulse.log 2>&1 || { tail -20 build/model/pulse.log; exit 1; }
	@grep -v 'Reference value' build/model/pulse.log | grep -E '^(charge_|current_cathodic|net_charge_pct)' || { echo "model-pulse: no figures in build/model/pulse.log"; exit 1; }

# klayout-pex for the cascode cell, whose isolboxes signoff's own extraction and LVS refuse, and
# for the sink array, whose hundred unit fingers it merges into one device as LVS does, so that the
# whole-circuit transients stay short; it needs Python 3.12 or later, and starts KLayout on every
# core unless pinned to one
KPEX_VENV := build/kpex-venv
KPEX_CELLS := sentrode_sink sentrode_cascode

kpex: $(KPEX_VENV)/.installed

$(KPEX_VENV)/.installed: requirements-kpex.txt
	python3.13 -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install -q --disable-pip-version-check -r requirements-kpex.txt
	touch $@

pex: $(KPEX_CELLS:%=build/pex/%.spice)

build/pex/%.spice: build/gds/%.gds build/netlist/%.spice | kpex venv
	@rm -rf build/kpex/$* && mkdir -p build/kpex/$* build/pex
	taskset -c 0 $(KPEX_VENV)/bin/kpex extract --pdk ihp-sg13g2 --gds $< --cell $* --2.5D --out-dir build/kpex/$* > build/kpex/$*.log 2>&1 || { tail -20 build/kpex/$*.log; exit 1; }
	$(PYTHON) -m sentrode.netlists extracted build/netlist/$*.spice $* build/kpex/$*/$*__$*/$*_k25d_pex_netlist.spice > $@.part
	mv $@.part $@

# signoff's own Magic extraction of the op-amp with its fingers merged, for the whole-circuit runs;
# klayout-pex takes its Miller capacitor for wire capacitance, so it is not used here
pex: build/pex/sentrode_opamp.spice

build/pex/sentrode_opamp.spice: build/gds/sentrode_opamp.gds build/netlist/sentrode_opamp.spice | venv
	@mkdir -p build/pex
	signoff extract signoff/core.toml sentrode_opamp > build/pex/sentrode_opamp.log 2>&1 || { tail -20 build/pex/sentrode_opamp.log; exit 1; }
	$(PYTHON) -m sentrode.netlists merged build/netlist/sentrode_opamp.spice sentrode_opamp build/extracted/sentrode_opamp.spice > $@.part
	mv $@.part $@

# the kit's KLayout LVS deck on the cascode cell, standing in for signoff's LVS
LVS_DECK := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py

lvs-cascode: build/gds/sentrode_cascode.gds build/netlist/sentrode_cascode.spice | venv
	@rm -rf build/lvs/sentrode_cascode && mkdir -p build/lvs/sentrode_cascode
	$(PYTHON) -m sentrode.netlists cdl build/netlist/sentrode_cascode.spice sentrode_cascode > build/lvs/sentrode_cascode.cdl
	taskset -c 0 $(PYTHON) $(LVS_DECK) --layout=$< --netlist=build/lvs/sentrode_cascode.cdl --run_dir=build/lvs/sentrode_cascode --topcell=sentrode_cascode > build/lvs/sentrode_cascode.log 2>&1 || true
	@grep -q 'Comparison mode: PASS (netlists match)' build/lvs/sentrode_cascode.log || { grep -i 'error\|outcome' build/lvs/sentrode_cascode.log | tail -5; echo "lvs-cascode: the layout does not match the schematic"; exit 1; }
	@echo "lvs-cascode: netlists match"

# pictures of the drawn leaves for the documents, one a leaf
PLOTS := opamp sink cascode

layout-plots: $(PLOTS:%=doc/layout_%.png)

doc/layout_%.png: build/gds/sentrode_%.gds layout/plot.py | venv
	$(PYTHON) layout/plot.py $< $@ 1000

# behavioural model of the sink
model: build/model/sentrode_sink.osdi

build/model/sentrode_sink.osdi: model/sentrode_sink.va
	@mkdir -p build/model
	openvaf $< -o $@

# terminals of every HV device, saved by the benches that print the largest device voltages
saves: build/save/whole.inc build/save/hbridge.inc

build/save/whole.inc: benches/startup.sp $(NETLISTS) | venv
	@mkdir -p build/save
	$(PYTHON) -m sentrode.stress $< --saves > $@

build/save/hbridge.inc: benches/blocks/hbridge.sp $(NETLISTS) | venv
	@mkdir -p build/save
	$(PYTHON) -m sentrode.stress $< --instance x1 --saves 'v(vddh)' > $@

# self-checking RTL testbenches; vvp's exit code and the printed counts both count
sequencer-bench: | build/tb
	iverilog -g2012 -o build/tb/sequencer_tb.vvp rtl/sequencer.sv tb/sequencer_tb.sv
	vvp -n build/tb/sequencer_tb.vvp

sequencer-reset: | build/tb
	iverilog -g2012 -o build/tb/sequencer_reset_tb.vvp rtl/sequencer.sv tb/sequencer_reset_tb.sv
	vvp -n build/tb/sequencer_reset_tb.vvp

build/tb:
	mkdir -p $@

# the sequencer through the kit's OpenROAD flow, timed at its slow and fast corners
flow:
	flow/run.sh

# each block's shortest bench at the crossings of the ranges; the table is committed
crossings: all
	$(PYTHON) -m sentrode.crossings --jobs 2

test: venv
	$(PYTHON) -m pytest -q tests

# code-100 pulse at the typical corner, with its plot; a row not met still leaves
# its waveform, so the plot is made and make check judges the rows
pulse: all
	signoff sim $(CONFIG) pulse --corner $(TYPICAL) --at vdd=3.0 || echo "some rows above are not met; make check holds them against signoff/pending"
	$(PYTHON) -m sentrode.plot_pulse build/signoff/sentrode.sim.pulse/spec/pulse/$(TYPICAL)_vdd_3.0 build/pulse_typical.png
	@echo "plot: build/pulse_typical.png"

# the datasheet's table from the last make check, whose run folders hold each configuration's values
datasheet-table: | venv
	$(PYTHON) -m sentrode.datasheet \
	  "signoff/sentrode.toml=build/signoff/sentrode/spec/values.csv=extracted core, schematic bias, DAC and bridge" \
	  "signoff/core.toml=build/signoff/core/spec/values.csv=extracted core with the sink's wire resistance" > doc/characteristics.rst.part
	mv doc/characteristics.rst.part doc/characteristics.rst

# the datasheet's copy of the plot is refreshed on purpose, never by a plain run
pulse-plot: pulse
	cp build/pulse_typical.png doc/pulse_typical.png

# the datasheet's plots, each from a run made here; signoff empties each --out folder first,
# and the folders are removed as well, so a run that writes nothing leaves nothing to plot.
# The output bench sweeps 0.3 to 2.6 V, so a copy of each corner's deck sweeps 0 to 3 V, with
# signoff's own start-up file for the kit's models.
CORNERS := tt_27C_3v3,ss_m20C_3v0,ff_85C_3v6
PLOT_RUNS := build/plots
TYPICAL_RUNS := $(PLOT_RUNS)/typical/spec

datasheet-plots: all pulse-plot
	rm -rf $(PLOT_RUNS) && mkdir -p $(PLOT_RUNS)
	signoff sim $(CONFIG) linearity loop --corner $(TYPICAL) --samples 0 -j 2 --out $(PLOT_RUNS)/typical
	$(PYTHON) -m sentrode.plot_transfer $(TYPICAL_RUNS)/linearity/$(TYPICAL)/linearity.txt $(PLOT_RUNS)/plot_transfer.png
	$(PYTHON) -m sentrode.plot_loop $(TYPICAL_RUNS)/loop/$(TYPICAL)/loop_code1.txt $(TYPICAL_RUNS)/loop/$(TYPICAL)/loop_code255.txt $(PLOT_RUNS)/plot_loop.png
	signoff sim $(CONFIG) output --corner $(CORNERS) --samples 0 -j 2 --out $(PLOT_RUNS)/output
	@test -f $(PLOT_RUNS)/output/spice/.spiceinit || { echo "datasheet-plots: signoff wrote no start-up file for ngspice"; exit 1; }
	for corner in $(subst $(comma), ,$(CORNERS)); do \
	  run=$(PLOT_RUNS)/output/spec/output/$$corner wide=$(PLOT_RUNS)/output_wide/$$corner; \
	  mkdir -p $$wide && cp $$run/cells.spice $$wide/ && \
	  $(PYTHON) -m sentrode.plot_output deck $$run/run.sp $$wide/run.sp && \
	  (cd $$wide && SPICE_USERINIT_DIR=$(CURDIR)/$(PLOT_RUNS)/output/spice ngspice -b run.sp > run.log 2>&1) || { tail -20 $$wide/run.log; exit 1; }; \
	done
	$(PYTHON) -m sentrode.plot_output plot $(PLOT_RUNS)/output_wide $(PLOT_RUNS)/plot_output.png
	cp $(PLOT_RUNS)/plot_transfer.png $(PLOT_RUNS)/plot_output.png $(PLOT_RUNS)/plot_loop.png doc/

# the linearity bench at trim codes -32, 0 and +31 and the supply bench at +31, at typical, outside CI;
# the datasheet's trim section records the figures
TRIM_RUNS := build/trim_records

trim-records: all
	rm -rf $(TRIM_RUNS) && mkdir -p $(TRIM_RUNS)/decks
	$(PYTHON) -m sentrode.trim_tie benches/linearity.sp -32 > $(TRIM_RUNS)/decks/linearity_low.sp
	$(PYTHON) -m sentrode.trim_tie benches/linearity.sp 0 > $(TRIM_RUNS)/decks/linearity_zero.sp
	$(PYTHON) -m sentrode.trim_tie benches/linearity.sp 31 > $(TRIM_RUNS)/decks/linearity_high.sp
	$(PYTHON) -m sentrode.trim_tie benches/supply.sp 31 > $(TRIM_RUNS)/decks/supply_high.sp
	signoff sim benches/trim_records.toml linearity_low linearity_zero linearity_high supply_high \
	  --corner $(TYPICAL) --samples 0 -j 2 --out $(TRIM_RUNS)/runs > $(TRIM_RUNS)/record.txt 2>&1 \
	  || { cat $(TRIM_RUNS)/record.txt; exit 1; }
	cat $(TRIM_RUNS)/record.txt

# user CPU of one run of each bench at ss (supply, held at typical, at tt), two at a time, for the
# README's table; no corner bears on the logic benches, which run once
CPU_RUNS := build/cpu
CPU_BENCHES := output:ss_m20C_3v0 linearity:ss_m20C_3v0 pulse:ss_m20C_3v0 supply:tt_27C_3v3 loop:ss_m20C_3v0 \
  startup:ss_m20C_3v0 model:ss_m20C_3v0 trim:ss_m20C_3v0 sequencer:tt_27C_3v3 reset:tt_27C_3v3 flow:tt_27C_3v3

cpu-table: all
	rm -rf $(CPU_RUNS) && mkdir -p $(CPU_RUNS)
	printf '%s\n' $(CPU_BENCHES) | xargs -P 2 -I RUN sh -c 'bench=$${1%%:*} corner=$${1#*:}; \
	  /usr/bin/time -f "$$bench $$corner user %U s, system %S s, exit %x" -o $(CPU_RUNS)/$$bench.time \
	  signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 --out $(CPU_RUNS)/$$bench > $(CPU_RUNS)/$$bench.log 2>&1 || true' _ RUN
	@cat $(CPU_RUNS)/*.time

# the design review's recorded runs at typical, VDDH 3.0 V, outside CI
review: all
	signoff sim benches/review.toml maxwidth --corner $(TYPICAL) --at vdd=3.0
	signoff sim benches/review.toml dump_early --corner $(TYPICAL) --at vdd=3.0
	signoff sim benches/review.toml windup --corner $(TYPICAL) --at vdd=3.0

check: all test lvs-cascode
	signoff run signoff/core.toml
	signoff run $(CONFIG)
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
