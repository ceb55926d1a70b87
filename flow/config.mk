export DESIGN_NAME     = zcd_sequencer
export DESIGN_NICKNAME = zcd_sequencer
export PLATFORM        = sky130hd

# slang defines SYNTHESIS, which puts the kit's clock gate cell in place of its model.
export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/zcd_sequencer.sv $(DESIGN_DIR)/../rtl/zcd_clock_gate.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow reads the period from the SDC without units, so give ABC picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# FLOORPLAN
# A fixed outline, so that the macro's routes meet the pins where flow/pins.tcl puts them
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 1.38 2.72 78.66 76.16
export PLACE_DENSITY = 0.60
export FOOTPRINT_TCL = $(DESIGN_DIR)/pins.tcl

# CORNERS
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# CELLS
# Magic's full rules find licon.8a in the poly of the clkdlybuf4s delay cells, where
# the KLayout deck finds nothing, so hold repair must use the dlygate cells instead.
export DONT_USE_CELLS += \
    sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2 \
    sky130_fd_sc_hd__clkdlybuf4s18_1 sky130_fd_sc_hd__clkdlybuf4s18_2 \
    sky130_fd_sc_hd__clkdlybuf4s25_1 sky130_fd_sc_hd__clkdlybuf4s25_2 \
    sky130_fd_sc_hd__clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_2

# CLOCK TREE
# The gate drives the pump-output flops straight, and the tree is built below its root
# buffer alone. A tree on the gate's own output would add two buffers to those outputs.
export PRE_FLOORPLAN_TCL = $(DESIGN_DIR)/pre_floorplan.tcl
export CTS_ARGS          = -sink_clustering_enable -repair_clock_nets -clk_nets clock_gate.tree_clk

# TIMING REPAIR
# The input budgets count from the mean clock arrival, which exists only once
# the tree is built. Repair therefore runs after the SDC is read again in POST_CTS_TCL.
# The setup margin covers the largest RC, which the flow's own parasitics don't
# reach, and the 0.2 ns that the pump outputs keep from their budget at sign-off.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export ZCD_SDC                = $(DESIGN_DIR)/constraint.sdc
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.4
export TNS_END_PERCENT        = 100

# The platform keeps each resize within its footprint, which leaves the output
# buffers as buf_2 and the ports 30 ps short at ss_n40C_1v60. Override it so the
# repair can pick clkbuf_2.
override export MATCH_CELL_FOOTPRINT = 0
