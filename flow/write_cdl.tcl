# The routed sequencer as a netlist of kit cells, for LVS of the macro
read_db $::env(ZCD_ODB)
write_cdl -masters $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl $::env(ZCD_CDL)
