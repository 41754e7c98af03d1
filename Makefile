PYTHON ?= python3
CORNER ?= tt
CONFIG = signoff/norspin.toml

.PHONY: all setup rtl channel bench drift test signoff check clean

all: rtl

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

rtl: build/norspin_seq.vvp

build/norspin_seq.vvp: rtl/norspin_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

channel: setup rtl
	signoff sim $(CONFIG) channel --corner $(CORNER)

bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the channel held at zero field for 1 ms at three corners, about 25 CPU-minutes each; not in CI
drift: setup rtl
	signoff sim bench/records.toml drift -j 2

test: rtl
	$(PYTHON) -m pytest -q tests

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl
	set -e; for config in $(CONFIGS); do signoff run $$config; done

check: setup test signoff

clean:
	rm -rf build
