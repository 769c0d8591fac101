set liberty $::env(RTL_LIBERTY)
set netlist $::env(RTL_NETLIST)

# READ
yosys read_liberty -lib $liberty
yosys read_slang rtl/wescal_controller.sv --top wescal_controller
yosys hierarchy -check -top wescal_controller

# GENERIC LOGIC
yosys synth -top wescal_controller -flatten -run :fine
yosys techmap

# CLOCK GATES
# Every register is a falling-edge flip-flop with a reset (dfrtn) on a dlclkp gate fed by
# clk itself, so the tree has no inverter. The gate's latch is open while clk is low and
# holds from the rising edge, so an enable that moves on falling edges passes the next
# falling edge whole. The five registers that power up high are reset flip-flops between
# inverters, which take the same area as the kit's falling-edge flip-flop with set and
# reset (dfbbn_1) and leave every register of one kind.
# clockgate finds no register until opt_clean has tidied the nets dfflegalize leaves.
yosys dfflegalize -cell {$_DFF_NN0_} 01 -cell {$_DFFE_NN0P_} 01
yosys opt_merge
yosys opt_clean
yosys clockgate -neg sky130_fd_sc_hd__dlclkp_1 GATE:CLK:GCLK -min_net_size 3

# MAPPING
yosys opt -fast -full
# opt merges the inverters back into set flip-flops, so they are split once more.
yosys dfflegalize -cell {$_DFF_NN0_} 01
yosys dfflibmap -liberty $liberty -dont_use *lpflow*
yosys abc -liberty $liberty -dont_use *lpflow*
yosys opt_clean -purge
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys check -assert

# REPORT AND NETLIST
yosys tee -o [file rootname $netlist].stat stat -liberty $liberty
yosys write_json $netlist
