.PHONY: all demo test clean layout
.DELETE_ON_ERROR:

all: rtl layout

include rtl/rtl.mk

# COMPARATOR LAYOUT
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: build/gds/comparator.gds

build/gds/comparator.gds: layout/comparator.py
	mkdir -p build/gds
	$(LAYOUT_PYTHON) layout/comparator.py $@

demo: all
	signoff sim signoff/wescal.toml converter --corner tt

test: all
	python3 -m pytest -q tests
	signoff run signoff/wescal.toml

clean:
	rm -rf build
