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
	$(PYTHON) tests/test_netlist.py
	$(PYTHON) tests/test_merged.py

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

# each block's shortest bench once at the crossings of the ranges that the corners leave out,
# nominal (no mismatch samples); not part of CI. JOBS sets the cores.
JOBS ?= 8
# the blocks with a band input run in both bands; pfd_check and divider_range have none
BANDED_BENCHES := pump buffer vco vco_amp pump_charge
UNBANDED_BENCHES := pfd_check divider_range
crossings: build layout
	-signoff sim benches/crossings.toml $(BANDED_BENCHES) --corner ss_cold_high,ff_cold_high,ff_hot_wcs \
	  --at vdd=1.32 --at band=0,1 --samples 0 -j $(JOBS) --out build/crossings/high
	-signoff sim benches/crossings.toml $(UNBANDED_BENCHES) --corner ss_cold_high,ff_cold_high,ff_hot_wcs \
	  --at vdd=1.32 -j $(JOBS) --out build/crossings/high_unbanded
	-signoff sim benches/crossings.toml $(BANDED_BENCHES) --corner ff_hot_low,ss_cold_bcs \
	  --at vdd=1.08 --at band=0,1 --samples 0 -j $(JOBS) --out build/crossings/low
	-signoff sim benches/crossings.toml $(UNBANDED_BENCHES) --corner ff_hot_low,ss_cold_bcs \
	  --at vdd=1.08 -j $(JOBS) --out build/crossings/low_unbanded
	-signoff sim benches/crossings.toml $(BANDED_BENCHES) --corner tt \
	  --at ibias_ua=9,11 --at band=0,1 --samples 0 -j $(JOBS) --out build/crossings/ibias

# the loop at tt in band 1 with fixed-seed mismatch samples; not part of CI
loop-mismatch: build layout
	signoff sim signoff/pll.toml loop --corner tt --at band=1 --samples 8 -j $(JOBS) --out build/loop-mismatch

clean:
	rm -rf build
