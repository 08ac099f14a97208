export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
CONFIG := signoff/sentrode.toml
TYPICAL := tt_27C_3v3

BLOCKS := sentrode_levelshift sentrode_vddsense sentrode_interlock sentrode_bias sentrode_dac sentrode_opamp sentrode_outstage sentrode_core sentrode_hbridge sentrode
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv

.PHONY: all netlist cosim saves model test sequencer-bench sequencer-reset flow pulse review check clean

all: netlist cosim saves model

netlist: $(NETLISTS)

# xschem exits 0 on a missing symbol, so its netlist is searched for the marks it leaves
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) | build/netlist
	@mkdir -p $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@! grep -n 'IS MISSING\|\*\*FLOATING\|\bnet[0-9]' $@ || (rm -f $@; echo "$@: missing symbol or unnamed net"; exit 1)

build/netlist build/cosim:
	mkdir -p $@

# sequencer for d_cosim, one build for each set of phase widths a bench runs
cosim: build/cosim/sequencer_pulse.vvp build/cosim/sequencer_supply.vvp build/cosim/sequencer_startup.vvp

build/cosim/sequencer_pulse.vvp: $(RTL) Makefile | build/cosim
	iverilog -g2012 -s sequencer_cosim -o $@ $(RTL)

build/cosim/sequencer_supply.vvp: $(RTL) Makefile | build/cosim
	iverilog -g2012 -s sequencer_cosim -P sequencer_cosim.T_CATH=30 -P sequencer_cosim.T_ANOD=30 -o $@ $(RTL)

build/cosim/sequencer_startup.vvp: $(RTL) Makefile | build/cosim
	iverilog -g2012 -s sequencer_cosim -P sequencer_cosim.T_CATH=20 -P sequencer_cosim.T_ANOD=20 -o $@ $(RTL)

# behavioural model of the sink
model: build/model/sentrode_sink.osdi

build/model/sentrode_sink.osdi: model/sentrode_sink.va
	@mkdir -p build/model
	openvaf $< -o $@

# node lists for the benches that print the largest HV device voltages
saves: build/save/pulse.inc build/save/startup.inc build/save/hbridge.inc

build/save/pulse.inc: benches/pulse.sp $(NETLISTS)
	@mkdir -p build/save
	$(PYTHON) -m sentrode.stress $< --saves 'i(vsense)' 'i(vddh)' 'i(vddl)' 'v(cath)' 'v(anod)' 'v(short)' 'v(dump)' 'v(e_act)' 'v(e_ret)' > $@

build/save/hbridge.inc: benches/blocks/hbridge.sp $(NETLISTS)
	@mkdir -p build/save
	$(PYTHON) -m sentrode.stress $< --instance x1 --saves 'v(vddh)' > $@

build/save/startup.inc: benches/startup.sp $(NETLISTS)
	@mkdir -p build/save
	$(PYTHON) -m sentrode.stress $< --saves 'i(vsense)' 'i(vddh)' 'v(en)' 'v(cath)' 'v(vddl)' 'v(xdut.vdac)' 'v(code7)' 'v(e_act)' 'v(e_ret)' > $@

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

test:
	$(PYTHON) -m pytest -q tests

# code-100 pulse at the typical corner, with its plot
pulse: all
	signoff sim $(CONFIG) pulse --corner $(TYPICAL)
	$(PYTHON) -m sentrode.plot_pulse build/signoff/sentrode.sim.pulse/spec/pulse doc/pulse_typical.png

# the design review's recorded runs at typical, VDDH 3.0 V, outside CI
review: all
	signoff sim benches/review.toml maxwidth --corner $(TYPICAL) --at vdd=3.0
	signoff sim benches/review.toml dump_early --corner $(TYPICAL) --at vdd=3.0
	signoff sim benches/review.toml windup --corner $(TYPICAL) --at vdd=3.0

check: all test
	signoff run $(CONFIG)
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
