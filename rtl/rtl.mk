PDK_ROOT ?= /opt/pdk
RTL_KIT = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
RTL_LIBERTY = $(RTL_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RTL_CELLS = $(RTL_KIT)/spice/sky130_fd_sc_hd.spice
RTL_SOURCES = rtl/wescal_controller.sv

.PHONY: rtl
rtl: build/rtl/wescal_cosim.so build/rtl/wescal_controller.spice

# D_COSIM LIBRARY
# vlnggen names its library after a .v source, so with SystemVerilog sources it writes
# a bare .so in its working folder. It exits with 0 after a failed build, so the
# library file itself is the check.
build/rtl/wescal_cosim.so: rtl/wescal_cosim.sv $(RTL_SOURCES)
	rm -rf $@ build/rtl/cosim
	mkdir -p build/rtl/cosim
	cd build/rtl/cosim && ngspice vlnggen -- -Wall --top-module wescal_cosim \
		$(abspath rtl/wescal_cosim.sv $(RTL_SOURCES)) > vlnggen.log 2>&1 || true
	test -f build/rtl/cosim/.so || { cat build/rtl/cosim/vlnggen.log; exit 1; }
	mv build/rtl/cosim/.so $@

# SYNTHESISED NETLIST
build/rtl/wescal_controller.json: $(RTL_SOURCES) rtl/synth.tcl
	mkdir -p build/rtl
	RTL_LIBERTY=$(RTL_LIBERTY) RTL_NETLIST=$@ yosys -q -l build/rtl/synth.log -c rtl/synth.tcl

build/rtl/wescal_controller.spice: build/rtl/wescal_controller.json rtl/net_loads.py
	python3 rtl/net_loads.py $< $(RTL_CELLS) $@
