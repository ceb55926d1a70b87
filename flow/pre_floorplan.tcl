# The clock tree's root buffer comes from the RTL, and the floorplan and placement remove
# the buffers of synthesis.
set_dont_touch [get_cells clock_gate.tree_root]
