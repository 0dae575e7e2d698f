PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC := build/logic
DRAWN := pump_buffer charge_pump vco vco_amp

.PHONY: all loop build layout test measure-test logic-test signoff startup clean

all: loop

# the loop at the typical corner in both bands
loop: build layout
	signoff sim signoff/pll.toml loop --corner tt

build: $(LOGIC)/lock_detect.vvp $(LOGIC)/lock_detect_tb.vvp

$(LOGIC)/lock_detect.vvp: rtl/lock_detect.sv
	mkdir -p $(LOGIC)
	iverilog -g2012 -Wall -o $@ $<

$(LOGIC)/lock_detect_tb.vvp: rtl/lock_detect.sv tests/lock_detect_tb.sv
	mkdir -p $(LOGIC)
	iverilog -g2012 -Wall -o $@ $^

# one GDS a drawn cell, from the core's layout script
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/core.py
	$(PYTHON_EXE) layout/core.py $*

measure-test:
	$(PYTHON) tests/test_measure.py

logic-test: $(LOGIC)/lock_detect_tb.vvp
	vvp -n $<

signoff: build layout
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: build measure-test logic-test signoff

# whole loop from enable with the filter discharged, band 0, 3 us; not part of CI
startup: build layout
	signoff sim signoff/pll.toml startup --corner tt --at band=0

clean:
	rm -rf build
