current_design zcd_sequencer

# CLOCK
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICALS
set inputs  [get_ports {en rst_n dec}]
set outputs [get_ports {short_in up dn done fail}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs

# PORT BUDGETS
# Budgets count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max 2.0 [get_ports {en rst_n}]
set_input_delay {*}$outside -min 0.0 [get_ports {en rst_n}]

# dec is the comparator latch output, valid 5 ns ahead of the edge.
set_input_delay {*}$outside -max [expr {$clk_period - 5.0}] [get_ports dec]
set_input_delay {*}$outside -min 0.0 [get_ports dec]

# Outputs must settle within 1.2 ns of the edge at every corner.
set_output_delay {*}$outside -max [expr {$clk_period - 1.2}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
