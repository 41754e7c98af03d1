PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORNER ?= tt
CONFIG = signoff/norspin.toml

.PHONY: all setup rtl layout extract channel bench drift ff-hot plate-hot crossed hall-limits test signoff check clean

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

# every MIM unit extracted as its own device costs channel run time, so the channel simulates a
# copy with the units of each array merged
extract: layout
	signoff extract signoff/plate_amp.toml plate_amp
	$(PYTHON) layout/merge_units.py build/extracted/plate_amp.spice build/extracted/plate_amp.merged.spice

channel: setup rtl extract
	signoff sim $(CONFIG) channel --corner $(CORNER)

bench: rtl extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the channel held at zero field for 1 ms at three corners, about 25 CPU-minutes each; not in CI
drift: setup rtl
	signoff sim bench/records.toml drift -j 2

# the channel at ff, 1.98 V, 80 C, nominal and two mismatch samples, about 25 CPU-minutes; not in CI
ff-hot: setup rtl extract
	signoff sim $(CONFIG) channel --corner ff_cold --at temp=80 --samples 2 -j 3

# the channel with plates of 1.3 kohm arms at ss_hot, the top of the supported range; not in CI
plate-hot: setup rtl extract
	signoff sim $(CONFIG) channel --corner ss_hot --samples 0 --at plate_arm=1300

# the short benches once at the crossed corners, outside CI
CROSSED_BENCHES = bias phase_driver stimulus stability noise comparator hold_cm spin_edge

crossed: setup rtl extract
	set -e; for bench in $(CROSSED_BENCHES); do signoff sim bench/crossed.toml $$bench -j 2; done

# the self-test with the largest Hall voltage that the datasheet allows during a test, outside CI
hall-limits: setup rtl extract
	signoff sim $(CONFIG) selftest --corner ss_cold --samples 0 --at hall=9e-5,-9e-5

test: rtl
	$(PYTHON) -m pytest -q tests

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl extract
	set -e; for config in $(CONFIGS); do signoff run $$config; done

check: setup test signoff

clean:
	rm -rf build
