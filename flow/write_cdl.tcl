# The routed sequencer as a netlist of kit cells, for LVS of the macro
read_db $::env(ZCD_ODB)

# The clock tree's root buffer, which the RTL places, sits on the rails like every cell but
# is marked do-not-touch for CTS, which global connection skips, so its supply pins are
# still open in the database. They are joined here for the netlist.
unset_dont_touch [get_cells clock_gate.tree_root]
add_global_connection -net VDD -inst_pattern .* -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -inst_pattern .* -pin_pattern {^VPB$}
add_global_connection -net VSS -inst_pattern .* -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -inst_pattern .* -pin_pattern {^VNB$}
global_connect

write_cdl -masters $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl $::env(ZCD_CDL)
