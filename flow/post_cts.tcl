# CLOCK TREE
# clk reaches six clock gates and nothing else, so its one-level tree balances nothing
# and costs three buffers that switch on every clock. The clock buffer of the analog top
# drives the gates directly. Hold was repaired against the tree's skew, so it is
# repaired again without it.
# remove_buffers with no instance removes every buffer in the design, so it is called
# only with some.
set buffers [concat [get_cells clkbuf_*] [get_cells hold*]]
if { [llength $buffers] > 0 } {
  remove_buffers {*}$buffers
}
estimate_parasitics -placement
repair_timing_helper -hold
detailed_placement
check_placement -verbose
