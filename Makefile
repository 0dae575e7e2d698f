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
	$(PYTHON) tests/test_vco_output.py
	$(PYTHON) tests/test_vco_amp.py

rules-test:
	$(PYTHON) tests/test_rules.py

logic-test: $(LOGIC)/lock_detect_tb.vvp
	vvp -n $<

signoff: build layout
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: build measure-test rules-test logic-test readout-test datasheet-test model-test layout-rules signoff datasheet-check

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

.PHONY: datasheet datasheet-check datasheet-test plots

datasheet-test:
	$(PYTHON) tests/test_datasheet.py

# the datasheet from this checkout's own signoff run
DATASHEET_RUN ?= signoff run of every configuration at commit $(shell git describe --always --dirty)
datasheet: signoff
	$(PYTHON) doc/datasheet.py --run "$(DATASHEET_RUN)" build/signoff/pll/spec/values.csv

# the generator on this run's values, written under build/ so that the committed datasheet stays as it is
datasheet-check:
	$(PYTHON) doc/datasheet.py --run "$(DATASHEET_RUN)" --out build/datasheet.md build/signoff/pll/spec/values.csv

# plots for the datasheet from a loop run at tt in band 0 and the model's runs at every corner; not part of CI.
# The loop run alone takes about 14 CPU-minutes. Needs matplotlib (python3 -m pip install matplotlib).
PLOTS := build/plots
plots: build layout
	signoff sim signoff/pll.toml loop --corner tt --at band=0 --out $(PLOTS)/loop
	signoff sim signoff/pll.toml model --corner tt,ss_cold,ss_hot,ff_hot --at band=0,1 -j 2 --out $(PLOTS)/model
	$(PYTHON) doc/plots.py lock $(PLOTS)/loop doc/lock_transient.png
	$(PYTHON) doc/plots.py tuning $(PLOTS)/model doc/vco_tuning.png
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) doc/plots.py core build/gds doc/drawn_core.png
	for cell in $(DRAWN); do $(PYTHON_EXE) doc/plots.py cell build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; done

.PHONY: flow logic readout-test

# readouts of the flow and logic benches
readout-test:
	$(PYTHON) tests/test_flow.py
	$(PYTHON) tests/test_logic.py

# stock OpenROAD flow on the lock detector, slack at the slow and fast corners; about 2 minutes
flow:
	signoff sim signoff/pll.toml flow --corner tt --out build/flow

# testbench around the model and the reset test
logic:
	signoff sim signoff/pll.toml logic --corner tt --out build/logic-bench

.PHONY: model-test

# the real-number model in both simulators, then its tests and those of the model bench's readouts
MODEL_TEST := build/model_test
MODEL_SOURCES := model/pll_model.sv model/model_top.sv
model-test:
	mkdir -p $(MODEL_TEST)
	iverilog -g2012 -Wall -o $(MODEL_TEST)/model.vvp $(MODEL_SOURCES)
	verilator --binary --timing -j 1 -Wno-fatal -Wno-lint -Wno-ZERODLY --top-module model_top \
	  -Mdir $(MODEL_TEST)/verilator -o model_sim $(MODEL_SOURCES)
	$(PYTHON) tests/test_model.py

clean:
	rm -rf build
