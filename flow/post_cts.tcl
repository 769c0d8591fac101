# CLOCK TREE
# clk reaches six clock gates and nothing else, so its one-level tree balances nothing
# and costs three buffers that switch on every clock. The clock buffer of the analog top
# drives the gates directly. Hold was repaired against the tree's skew, so it is
# repaired again without it.
set tree [get_cells clkbuf_*]
set holds [get_cells hold*]
remove_buffers {*}$tree {*}$holds
estimate_parasitics -placement
repair_timing_helper -hold
detailed_placement
check_placement -verbose
