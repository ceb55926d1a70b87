# amity-null build and test targets

BUILD  := build
VENV   := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
COSIM  := $(BUILD)/cosim/zcd_sequencer_cosim.so
RTL    := rtl/zcd_sequencer.sv rtl/zcd_clock_gate.sv rtl/zcd_sequencer_cosim.v
CONFIG := signoff/zcd.toml
CONFIGS := $(CONFIG) $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(filter-out layout/zcd_macro.tcl layout/routing.tcl,$(wildcard layout/*.tcl)))
FLOW_RESULTS := $(BUILD)/flow/results/sky130hd/zcd_sequencer/base
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# The benches' post scripts call python3, which must be the one with numpy and scipy.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all cosim venv layout macro layout-plots crossings sleep-corners sim test pytest signoff clean logic-bench reset-test model-bench plots distribution levers refresh-levers votes

all: cosim

# PYTHON
$(PYTHON):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy scipy matplotlib pytest

venv: $(PYTHON)

# SEQUENCER FOR D_COSIM
# vlnggen names the library after the first .v file and works in the current folder.
$(COSIM): $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && cp $(addprefix ../../,$(RTL)) . && \
	  ngspice vlnggen -- --top-module zcd_sequencer_cosim -Wno-fatal $(notdir $(RTL)) > vlnggen.log 2>&1
	test -f $(COSIM) || { tail -n 30 $(BUILD)/cosim/vlnggen.log; exit 1; }

cosim: $(COSIM)

# DRAWN BLOCKS
# Each script runs in build/layout, where it writes BLOCK.gds with its generated subcells.
$(BUILD)/layout/%.gds: layout/%.tcl
	mkdir -p $(BUILD)/layout
	rm -f $@
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $*.log 2>&1
	test -f $@ || { tail -n 30 $(BUILD)/layout/$*.log; exit 1; }

# The analog part reads the five drawn blocks from build/layout.
BLOCKS := zcd_inswitch zcd_preamp zcd_latch zcd_pump zcd_bias
$(BUILD)/layout/zcd_analog.gds: layout/routing.tcl $(patsubst %,$(BUILD)/layout/%.gds,$(BLOCKS))

layout: $(LAYOUTS)

# MACRO
# The analog part and the routed sequencer side by side, with the macro's LEF. LVS of the
# macro takes the sequencer's netlist from the routed database, with escaped bus names
# renamed, since netgen would merge them.
$(FLOW_RESULTS)/6_final.gds $(FLOW_RESULTS)/6_final.odb &: rtl/zcd_sequencer.sv rtl/zcd_clock_gate.sv spice/zcd_sequencer_timing.spice $(wildcard flow/*)
	bash flow/run_flow.sh

$(BUILD)/macro/zcd_sequencer.spice: $(FLOW_RESULTS)/6_final.odb flow/write_cdl.tcl
	mkdir -p $(BUILD)/macro
	ZCD_ODB=$(FLOW_RESULTS)/6_final.odb ZCD_CDL=$(BUILD)/macro/zcd_sequencer.cdl \
	  openroad -no_init -no_splash -exit flow/write_cdl.tcl > $(BUILD)/macro/write_cdl.log 2>&1
	sed 's/\\\[/_/g; s/\\\]/_/g' $(BUILD)/macro/zcd_sequencer.cdl > $@

$(BUILD)/layout/zcd_macro.gds: layout/zcd_macro.tcl layout/routing.tcl $(BUILD)/layout/zcd_analog.gds $(FLOW_RESULTS)/6_final.gds
	mkdir -p $(BUILD)/layout
	rm -f $@ $(BUILD)/layout/zcd_macro.lef
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > zcd_macro.log 2>&1
	test -f $@ -a -f $(BUILD)/layout/zcd_macro.lef || { tail -n 30 $(BUILD)/layout/zcd_macro.log; exit 1; }

macro: $(BUILD)/layout/zcd_macro.gds $(BUILD)/macro/zcd_sequencer.spice

include flow/flow.mk

# SEQUENCER TESTBENCHES
$(BUILD)/logic/tb.vvp: rtl/zcd_sequencer.sv rtl/zcd_clock_gate.sv rtl/tb/zcd_sequencer_tb.sv
	mkdir -p $(BUILD)/logic
	iverilog -g2012 -o $@ $^

$(BUILD)/logic/reset.vvp: rtl/zcd_sequencer.sv rtl/zcd_clock_gate.sv rtl/tb/zcd_sequencer_reset_tb.sv
	mkdir -p $(BUILD)/logic
	iverilog -g2012 -o $@ $^

logic-bench: $(BUILD)/logic/tb.vvp
	vvp -n $<

reset-test: $(BUILD)/logic/reset.vvp
	vvp -n $<

# CHANNEL MODEL TESTBENCH
$(BUILD)/views/tb.vvp: views/zcd_channel.sv views/tb/zcd_channel_tb.sv
	mkdir -p $(BUILD)/views
	iverilog -g2012 -o $@ $^

model-bench: $(BUILD)/views/tb.vvp
	cd $(BUILD)/views && vvp -n tb.vvp

# The channel simulates the drawn blocks, so the layouts come first.
sim: cosim venv layout
	signoff sim $(CONFIG) calibrate --corner tt --samples 0

pytest: venv
	$(PYTHON) -m pytest -q tests

# The channel's configuration runs the flow as one of its benches, and the macro is built
# from that run, so the flow runs once.
signoff: cosim venv layout
	signoff run $(CONFIG)
	$(MAKE) macro
	for config in $(filter-out $(CONFIG),$(CONFIGS)); do signoff run $$config || exit 1; done

test: cosim layout pytest signoff

clean:
	rm -rf $(BUILD)

# DATASHEET PLOTS
# Drawn from the run folders of the last `make signoff`.
plots: venv
	$(PYTHON) -m doc.plots $(BUILD)/signoff/zcd/spec doc

# LAYOUT PICTURES
# KLayout's Python module lives in the EDA tools' interpreter, not in build/venv.
layout-plots: layout macro
	test -n "$(PYTHON_EXE)" || { echo "layout-plots: PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) -m doc.layout_plots $(LAYOUTS) $(BUILD)/layout/zcd_macro.gds doc

# CROSSINGS
# Calibrate and delay where the specification's ranges cross: slow process hot, fast
# process cold, slow process at the highest supply. Too long for CI, so the figures
# are recorded in doc/crossings.md.
CROSSINGS := "slow temp=85" "fast temp=-40" "slow vdd=1.98"
crossings: cosim venv layout
	mkdir -p $(BUILD)/crossings
	rm -f $(BUILD)/crossings/summary.log
	for crossing in $(CROSSINGS); do \
	  set -- $$crossing; \
	  for bench in calibrate delay; do \
	    signoff sim $(CONFIG) $$bench --corner $$1 --at $$2 --samples 0 > $(BUILD)/crossings/$$bench-$$1-$$2.log 2>&1; \
	    echo "$$bench $$1 $$2 exit $$?" >> $(BUILD)/crossings/summary.log; \
	    grep -E "^($$bench|row) " $(BUILD)/crossings/$$bench-$$1-$$2.log >> $(BUILD)/crossings/summary.log; \
	  done; \
	done
	cat $(BUILD)/crossings/summary.log

# SLEEP CURRENT AT SLOW AND FAST
# The macro's sleep bench with its standard cells takes about 15 minutes a corner, so CI
# runs it at tt only. This records the other two corners in build/sleep-corners.
sleep-corners: venv layout macro
	mkdir -p $(BUILD)/sleep-corners
	for corner in slow fast; do \
	  signoff sim signoff/zcd_macro.toml sleep --corner $$corner > $(BUILD)/sleep-corners/$$corner.log 2>&1; \
	  echo "sleep $$corner exit $$?"; \
	  grep -E "^sleep " $(BUILD)/sleep-corners/$$corner.log; \
	done

# RESIDUAL DISTRIBUTION
# 10,000 model samples with offsets across the trim range, from the tt parameters of the
# last `make signoff`. The model bench prints the same figures at every corner.
distribution: venv
	$(PYTHON) -m model.distribution $(BUILD)/signoff/zcd/spec/model/tt/model_params.json $(BUILD)/distribution.csv

# RESIDUAL LEVERS
# The levers compared on the model at each corner of the last `make signoff`, with the
# corner's own noise and with the calibrate bench's 330 uV. Writes doc/residual_levers.md.
LEVER_PARAMS = $(foreach corner,tt slow fast,$(BUILD)/signoff/zcd/spec/model/$(corner)/model_params.json)
levers: venv
	{ echo "<!-- Generated by make levers (model/levers.py) from the model bench's fitted parameters. -->"; \
	  echo; echo "Each corner's own noise estimate:"; echo; \
	  $(PYTHON) -m model.levers $(LEVER_PARAMS); \
	  echo; echo "The calibrate bench's 330 uV at every corner:"; echo; \
	  $(PYTHON) -m model.levers --noise-uv 330 $(LEVER_PARAMS); } > doc/residual_levers.md

# REFRESH WINDOWS
# D and the decision rule of the refresh window compared on the model, with the refresh
# bench's 330 uV and each corner's own noise. Writes doc/refresh_levers.md.
REFRESH_PARAMS = $(LEVER_PARAMS)
refresh-levers: venv
	$(PYTHON) -m model.refresh_levers $(REFRESH_PARAMS) > $(BUILD)/refresh_levers.md
	mv $(BUILD)/refresh_levers.md doc/refresh_levers.md

# VOTE WINDOWS
# The count of vote windows before DONE compared on the model at each corner of the last
# `make signoff`, with the calibrate bench's 330 uV and with each corner's own noise.
# Writes doc/vote_windows.md.
votes: venv
	{ echo "<!-- Generated by make votes (model/votes.py) from the model bench's fitted parameters. -->"; \
	  echo; echo "The calibrate bench's 330 uV at every corner:"; echo; \
	  $(PYTHON) -m model.votes $(LEVER_PARAMS); \
	  echo; echo "Each corner's own noise estimate:"; echo; \
	  $(PYTHON) -m model.votes --own-noise $(LEVER_PARAMS); } > $(BUILD)/vote_windows.md
	mv $(BUILD)/vote_windows.md doc/vote_windows.md
