PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC := build/logic
DRAWN := pump_buffer charge_pump vco vco_amp

.PHONY: all loop build layout layout-rules test measure-test rules-test logic-test signoff startup crossings loop-mismatch clean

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

# LU.b and the wide-metal spacing rules on every drawn cell
layout-rules: layout
	$(PYTHON_EXE) layout/rules.py $(DRAWN:%=build/gds/%.gds)

measure-test:
	$(PYTHON) tests/test_measure.py

rules-test:
	$(PYTHON) tests/test_rules.py

logic-test: $(LOGIC)/lock_detect_tb.vvp
	vvp -n $<

signoff: build layout
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: build measure-test rules-test logic-test layout-rules signoff

# whole loop from enable with the filter discharged, band 0, 3 us; not part of CI
startup: build layout
	signoff sim signoff/pll.toml startup --corner tt --at band=0

# each block's shortest bench at the crossings of the ranges that the corners leave out; not part of CI
CROSSING_CORNERS := ss_cold_high:1.32 ff_hot_low:1.08 ff_cold_high:1.32 ss_cold_bcs:1.08 ff_hot_wcs:1.32
CROSSING_BENCHES := pfd_check pump buffer vco divider_range pump_charge
# pfd_check and divider_range take no bias current
BIASED_BENCHES := pump buffer vco pump_charge
crossings: build layout
	@mkdir -p build/crossings
	@for pair in $(CROSSING_CORNERS); do corner=$${pair%%:*}; vdd=$${pair##*:}; \
	  for bench in $(CROSSING_BENCHES); do for band in 0 1; do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --at band=$$band --at vdd=$$vdd \
	      > build/crossings/$$bench.$$corner.band$$band.log 2>&1 || echo "$$bench $$corner band $$band: failed"; \
	    grep -h "^$$bench " build/crossings/$$bench.$$corner.band$$band.log; \
	  done; done; done
	@for ibias in 9 11; do for bench in $(BIASED_BENCHES); do for band in 0 1; do \
	    signoff sim benches/crossings.toml $$bench --corner tt --at band=$$band --at ibias_ua=$$ibias \
	      > build/crossings/$$bench.ibias$$ibias.band$$band.log 2>&1 || echo "$$bench ibias $$ibias band $$band: failed"; \
	    grep -h "^$$bench " build/crossings/$$bench.ibias$$ibias.band$$band.log; \
	  done; done; done

# the loop at tt in band 1 with fixed-seed mismatch samples; not part of CI
loop-mismatch: build layout
	signoff sim signoff/pll.toml loop --corner tt --at band=1 --samples 8

clean:
	rm -rf build
