# amity-null build and test targets

PYTHON ?= python3
BUILD  := build
COSIM  := $(BUILD)/cosim/zcd_sequencer_cosim.so
RTL    := rtl/zcd_sequencer.sv rtl/zcd_sequencer_cosim.v
CONFIG := signoff/zcd.toml

.PHONY: all cosim sim test pytest signoff clean logic-bench reset-test plots distribution

all: cosim

# SEQUENCER FOR D_COSIM
# vlnggen names the library after the first .v file and works in the current folder.
$(COSIM): $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && cp ../../rtl/zcd_sequencer.sv ../../rtl/zcd_sequencer_cosim.v . && \
	  ngspice vlnggen -- --top-module zcd_sequencer_cosim -Wno-fatal zcd_sequencer.sv zcd_sequencer_cosim.v > vlnggen.log 2>&1
	test -f $(COSIM) || { tail -n 30 $(BUILD)/cosim/vlnggen.log; exit 1; }

cosim: $(COSIM)

include flow/flow.mk

# SEQUENCER TESTBENCHES
$(BUILD)/logic/tb.vvp: rtl/zcd_sequencer.sv rtl/tb/zcd_sequencer_tb.sv
	mkdir -p $(BUILD)/logic
	iverilog -g2012 -o $@ $^

$(BUILD)/logic/reset.vvp: rtl/zcd_sequencer.sv rtl/tb/zcd_sequencer_reset_tb.sv
	mkdir -p $(BUILD)/logic
	iverilog -g2012 -o $@ $^

logic-bench: $(BUILD)/logic/tb.vvp
	vvp -n $<

reset-test: $(BUILD)/logic/reset.vvp
	vvp -n $<

sim: cosim
	signoff sim $(CONFIG) calibrate --corner tt --samples 0

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	signoff run $(CONFIG)

test: cosim pytest signoff

clean:
	rm -rf $(BUILD)

# DATASHEET PLOTS
# Drawn from the run folders of the last `make signoff`.
plots:
	$(PYTHON) -m doc.plots $(BUILD)/signoff/zcd/spec doc

# RESIDUAL DISTRIBUTION
# 10,000 model samples from the tt parameters of the last `make signoff`, with the
# untrimmed offset sigma of that run.
OFFSET_SIGMA_MV ?= 4.16
distribution:
	$(PYTHON) -m model.distribution $(BUILD)/signoff/zcd/spec/model/tt/model_params.json \
	  $(BUILD)/distribution.csv --sigma-mv $(OFFSET_SIGMA_MV)
