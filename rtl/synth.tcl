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
# The registers act on falling edges and the kit's clock gate passes rising edges, so
# every register moves onto one shared inverted clock before its enable becomes a gate.
# clockgate finds no register until opt_clean has tidied the nets dfflegalize leaves.
yosys dfflegalize -cell {$_DFF_PN0_} 01 -cell {$_DFF_PN1_} 01 -cell {$_DFFE_PN0P_} 01 -cell {$_DFFE_PN1P_} 01
yosys opt_merge
yosys opt_clean
yosys clockgate -pos sky130_fd_sc_hd__dlclkp_1 GATE:CLK:GCLK -min_net_size 3

# MAPPING
yosys opt -fast -full
yosys dfflibmap -liberty $liberty -dont_use *lpflow*
yosys abc -liberty $liberty -dont_use *lpflow*
yosys opt_clean -purge
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys check -assert

# REPORT AND NETLIST
yosys tee -o [file rootname $netlist].stat stat -liberty $liberty
yosys write_json $netlist
