.PHONY: all demo test clean layout picture comparator_300 sine power-blocks power-codes crossings \
	recovery-samples noise-samples reset-test logic-bench flow
.DELETE_ON_ERROR:

all: rtl layout model-build

include rtl/rtl.mk
include model/model.mk

# COMPARATOR LAYOUT
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: build/gds/comparator.gds

build/gds/comparator.gds: layout/comparator.py
	mkdir -p build/gds
	$(LAYOUT_PYTHON) layout/comparator.py $@

# The picture in the README is generated, and committed with its generator.
picture: build/gds/comparator.gds layout/plot.py
	PDK_ROOT=$(PDK_ROOT) $(LAYOUT_PYTHON) layout/plot.py build/gds/comparator.gds doc/comparator_layout.png

demo: all
	signoff sim signoff/wescal.toml converter --corner tt

# The comparator's own run is short, so it shares the cores that the converter's long
# runs leave idle, and its report follows the converter's.
test: all
	python3 -m pytest -q tests
	signoff run signoff/comparator.toml -j 2 > build/comparator_signoff.log 2>&1 & comparator=$$!; \
	signoff run signoff/wescal.toml; wescal_status=$$?; \
	wait $$comparator; comparator_status=$$?; \
	cat build/comparator_signoff.log; \
	test $$wescal_status -eq 0 && test $$comparator_status -eq 0

# LONG RUNS OUTSIDE CI
comparator_300: all
	signoff sim signoff/wescal.toml offset --corner ss_hot,ff_cold --samples 300 --schematic -j 2 --out build/signoff/comparator_300
	python3 -m measure.offset_spread build/signoff/comparator_300/spec/offset --samples 300

sine: all
	signoff sim signoff/wescal.toml sine --corner tt --out build/signoff/sine_tt -j 1
	signoff sim signoff/wescal.toml sine --corner ss_cold --out build/signoff/sine_ss_cold -j 1

# The 0 V sense sources exist only in the copy of the deck that power_blocks.py runs.
power-blocks: all
	signoff sim signoff/wescal.toml power --corner tt --out build/signoff/power_blocks -j 1
	SPICE_USERINIT_DIR=$(CURDIR)/build/signoff/power_blocks/spice OMP_NUM_THREADS=1 \
		python3 benches/power_blocks.py build/signoff/power_blocks/spec/power/tt

# The eight codes of a full-scale sine's midpoint rule (measure.power_codes) and code 0,
# the worst by charge arithmetic; the bench's own code 341 is the power row's. Each run
# holds about 2.5 GB, so six run at once.
POWER_CODES = 0,10,86,227,412,611,796,937,1013
power-codes: all
	signoff sim signoff/wescal.toml power --corner tt --at code=$(POWER_CODES) -j 6 --out build/signoff/power_codes
	python3 -m measure.power_codes build/signoff/power_codes/spec/power

# Each block's shortest bench at the corners that the specification's ranges allow beyond
# the four of the sign-off run, and the whole converter with its calibration, all without
# mismatch.
CROSSINGS = ss_cold_high_supply,ff_hot_low_supply,ss_low_passives,ff_high_passives
crossings: all
	signoff sim crossings/crossings.toml converter calibration trim recovery kickback noise sampler dac \
		bootstrap sag --corner $(CROSSINGS) --samples 0 -j 4 --out build/signoff/crossings

# The recovery bench on each ss_hot calibration sample. Both benches search their own code,
# and the table pairs them sample by sample, failing where the codes differ.
recovery-samples: all
	signoff sim signoff/wescal.toml calibration --corner ss_hot --samples 20 -j 2 --out build/signoff/calibration_samples
	signoff sim samples/mismatch.toml recovery --corner ss_hot --samples 20 -j 2 --out build/signoff/recovery_samples
	python3 -m measure.calibration_samples build/signoff/calibration_samples/spec/calibration \
		--recovery build/signoff/recovery_samples/spec/recovery --samples 20

noise-samples: all
	signoff sim samples/mismatch.toml noise --corner ss_hot --samples 5 -j 2 --out build/signoff/noise_samples

# CONTROLLER CHECKS
MODEL_SOURCES ?= model/wescal_analog_model.sv

reset-test: build/verif/reset_test.vvp
	vvp -n $<

build/verif/reset_test.vvp: verif/reset_test.sv $(RTL_SOURCES)
	mkdir -p build/verif
	iverilog -g2012 -s reset_test -o $@ $^

logic-bench: build/verif/logic_bench/Vlogic_bench
	$< tests/cases/logic_bench.params

# One build job, because signoff runs other benches beside this one.
build/verif/logic_bench/Vlogic_bench: verif/logic_bench.sv verif/logic_bench.cpp $(RTL_SOURCES) $(MODEL_SOURCES)
	rm -rf build/verif/logic_bench
	mkdir -p build/verif
	verilator --cc --exe --build --timing --no-sched-zero-delay -j 1 --timescale 1ns/1ps -Wno-fatal \
		--top-module logic_bench --Mdir build/verif/logic_bench -o Vlogic_bench \
		$(RTL_SOURCES) $(MODEL_SOURCES) verif/logic_bench.sv verif/logic_bench.cpp \
		> build/verif/logic_bench.log 2>&1 || { cat build/verif/logic_bench.log; exit 1; }

flow: build/rtl/wescal_controller.json
	flow/run.sh

clean:
	rm -rf build
