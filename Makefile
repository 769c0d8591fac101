.PHONY: all demo test clean

all: rtl

include rtl/rtl.mk

demo: all
	signoff sim signoff/wescal.toml converter --corner tt

test: all
	python3 -m pytest -q tests
	signoff run signoff/wescal.toml

clean:
	rm -rf build
