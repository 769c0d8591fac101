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

# ROUTED NETLIST
# The power bench runs the controller as the stock flow routes it, from a flow run of the
# build's own, so that no bench reads another bench's run.
RTL_ROUTED = build/rtl/routed/orfs/results/sky130hd/wescal_controller/base

$(RTL_ROUTED)/6_final.v: build/rtl/wescal_controller.json flow/route.sh flow/config.mk flow/post_cts.tcl \
		flow/constraint.sdc
	flow/route.sh build/rtl/routed

build/rtl/wescal_controller.spice: $(RTL_ROUTED)/6_final.v rtl/routed_loads.py
	python3 rtl/routed_loads.py $(RTL_ROUTED) $(RTL_CELLS) $@
