export DESIGN_NAME     = wescal_controller
export DESIGN_NICKNAME = wescal_controller
export PLATFORM        = sky130hd

# The project's own synthesis (rtl/synth.tcl) puts the registers behind dlclkp clock
# gates, which the flow's Yosys script does not, so its netlist enters the flow as it is.
export VERILOG_FILES       = $(WESCAL_ROOT)/rtl/wescal_controller.sv
export SYNTH_NETLIST_FILES = $(WESCAL_NETLIST)
export SDC_FILE            = $(WESCAL_ROOT)/flow/constraint.sdc

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# CORNERS
WESCAL_LIBERTY  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WESCAL_LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(WESCAL_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold repair aims 0.05 ns past the 0.25 ns clock uncertainty. The 15 buffers it leaves
# sit on direct register-to-register paths between clock gates (dacp to data, the reset
# synchroniser, trial[5], the counter's lowest bit), where the uncertainty, the margin
# and the skew between gates of different load exceed the flip-flop's clock-to-output
# delay at the fast corner. They switch only with their data.
export HOLD_SLACK_MARGIN = 0.05

# PORTS
# The analog controls drive gates inside the macro, and data, data_valid and cal_done a
# route to the sensor's logic. Each output is timed with its output delay and 20 fF of load
# (flow/constraint.sdc), and no port buffer is added. The flow's port buffers
# were delay cells (clkdlybuf4s15_1), 34 of them.
export DONT_BUFFER_PORTS = 1

# CLOCK TREE
# Every register is a falling-edge flip-flop behind a dlclkp clock gate on clk itself, so
# clk reaches six gates and nothing else, and each gate drives its own 4 to 15 registers
# directly. CTS always builds at least one level, here three clkbuf_2 that switch on every
# clock, so flow/post_cts.tcl takes them out again and repairs hold without them. Trees on
# the gated clocks and dummy loads would also switch every clock and balance nothing.
# With the buffers and delay buffers that CTS chooses by itself (clkbuf_16), the tree once
# drew 57 uW of the controller's 75 uW.
export CTS_ARGS = -clk_nets clk -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_2 \
                  -no_insertion_delay -dont_use_dummy_load
export POST_CTS_TCL = $(WESCAL_ROOT)/flow/post_cts.tcl
