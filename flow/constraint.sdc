current_design zcd_sequencer

# CLOCK
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT GROUPS
set inputs         [all_inputs -no_clocks]
set status_outputs [get_ports {done fail busy}]
set pump_outputs   {}
foreach port [all_outputs] {
  if {[get_property $port name] ni {done fail busy}} { lappend pump_outputs $port }
}

# PORT ELECTRICALS
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
# SHORT and the pump's inputs carry the macro's extracted loads (ZCD_STEERING_LOAD,
# ZCD_CONTROL_LOAD and ZCD_SHORT_LOAD, pF). PRESET and PUMP_EN run the length of the pump's
# logic row. POWER_DOWN and HOLD_MID cross the analog part to the bias, latch and pump
# (ZCD_SLEEP_LOAD). DONE, FAIL and BUSY leave the macro.
foreach name {ZCD_STEERING_LOAD ZCD_CONTROL_LOAD ZCD_SHORT_LOAD ZCD_SLEEP_LOAD} {
  if {![info exists ::env($name)]} { error "constraint.sdc: $name (pF) is not set" }
}
set_load $::env(ZCD_STEERING_LOAD) [get_ports {up dn upf dnf}]
set_load $::env(ZCD_CONTROL_LOAD) [get_ports {preset pump_en}]
set_load $::env(ZCD_SHORT_LOAD) [get_ports short_in]
set_load $::env(ZCD_SLEEP_LOAD) [get_ports {power_down hold_mid}]
set_load 0.01 $status_outputs

# INPUT BUDGETS
# Inputs count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max 2.0 [get_ports {en refresh sleep rst_n}]
set_input_delay {*}$outside -min 0.0 [get_ports {en refresh sleep rst_n}]

# dec is the comparator latch output, valid 5 ns ahead of the edge.
set_input_delay {*}$outside -max [expr {$clk_period - 5.0}] [get_ports dec]
set_input_delay {*}$outside -min 0.0 [get_ports dec]

# OUTPUT BUDGETS
# Outputs are timed from the CLK pin, through the clock gate, with no reference pin, because
# the d_cosim model of the sequencer delays the pump outputs from that same edge. Each corner's
# budget (ns) comes in through ZCD_OUTPUT_BUDGET. done, fail and busy are read by the host
# or the controller long after the edge and get a loose budget.
if {![info exists ::env(ZCD_OUTPUT_BUDGET)]} {
  error "constraint.sdc: ZCD_OUTPUT_BUDGET (ns) is not set"
}
set pump_budget $::env(ZCD_OUTPUT_BUDGET)
set status_budget 5.0

set_output_delay -clock clk -max [expr {$clk_period - $pump_budget}] $pump_outputs
set_output_delay -clock clk -max [expr {$clk_period - $status_budget}] $status_outputs
set_output_delay -clock clk -min 0.0 [all_outputs]
