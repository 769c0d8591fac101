.PHONY: all demo test clean sine power-blocks

all: rtl

include rtl/rtl.mk

demo: all
	signoff sim signoff/wescal.toml converter --corner tt

test: all
	python3 -m pytest -q tests
	signoff run signoff/wescal.toml

# LONG RUNS OUTSIDE CI
sine: all
	signoff sim signoff/wescal.toml sine --corner tt --out build/signoff/sine_tt -j 1
	signoff sim signoff/wescal.toml sine --corner ss_cold --out build/signoff/sine_ss_cold -j 1

# The 0 V sense sources exist only in the copy of the deck that power_blocks.py runs.
power-blocks: all
	signoff sim signoff/wescal.toml power --corner tt --out build/signoff/power_blocks -j 1
	SPICE_USERINIT_DIR=$(CURDIR)/build/signoff/power_blocks/spice OMP_NUM_THREADS=1 \
		python3 benches/power_blocks.py build/signoff/power_blocks/spec/power/tt

clean:
	rm -rf build
