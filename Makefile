.PHONY: all demo test clean comparator_300

all: rtl

include rtl/rtl.mk

demo: all
	signoff sim signoff/wescal.toml converter --corner tt

test: all
	python3 -m pytest -q tests
	signoff run signoff/wescal.toml

comparator_300: all
	signoff sim signoff/wescal.toml offset --corner ss_hot,ff_cold --samples 300 -j 3 --out build/signoff/comparator_300
	python3 -m measure.offset_spread build/signoff/comparator_300/spec/offset --samples 300

clean:
	rm -rf build
