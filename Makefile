PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORNER ?= tt
CONFIG = signoff/norspin.toml

.PHONY: all setup rtl layout channel bench test signoff check clean

all: rtl

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest klayout

rtl: build/norspin_seq.vvp

build/norspin_seq.vvp: rtl/norspin_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# the script takes seconds, so the layout is always redrawn
layout:
	$(KLAYOUT_PYTHON) layout/plate_amp.py build/layout/plate_amp.gds

channel: setup rtl layout
	signoff sim $(CONFIG) channel --corner $(CORNER)

bench: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: rtl
	$(PYTHON) -m pytest -q tests

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl layout
	set -e; for config in $(CONFIGS); do signoff run $$config; done

check: setup test signoff

clean:
	rm -rf build
