# Switching-node driver: build, demo and checks
PYTHON ?= python3
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup rtl layout demo check test signoff pending clean

all: setup rtl layout

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# Sequencer for d_cosim
rtl: $(BUILD)/rtl/sequencer_cosim.vvp

$(BUILD)/rtl/sequencer_cosim.vvp: rtl/edge_sequencer.sv tb/cosim/sequencer_cosim.v
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# Drawn high-side core, simulated extracted by signoff/hs_core.toml
layout: $(BUILD)/layout/hs_core.gds

$(BUILD)/layout/hs_core.gds: layout/hs_core.py
	$(PYTHON) layout/hs_core.py hs_core --out $(BUILD)/layout

# Picture of the drawn core for the docs
doc/hs_core_layout.png: $(BUILD)/layout/hs_core.gds
	$(PYTHON) layout/hs_core.py hs_core --out $(BUILD)/layout --png
	cp $(BUILD)/layout/hs_core.png $@

# Stage at typical in both modes, schematic, with the gate current of each segment
DEMO_RUNS := build/signoff/driver.sim.demo_slow+demo_fast/spec

demo: all
	signoff sim signoff/driver.toml demo_slow demo_fast --corner tt --at vin=4.0 --at iload=0.3 --samples 0 --schematic | grep -v "^row"
	$(PYTHON) -m measure.plots $(DEMO_RUNS)/demo_slow/tt_iload_0.3_vin_4.0 build/demo_slow.png --title "demo_slow, schematic, tt, 4.0 V, 300 mA (make demo)"
	$(PYTHON) -m measure.plots $(DEMO_RUNS)/demo_fast/tt_iload_0.3_vin_4.0 build/demo_fast.png --title "demo_fast, schematic, tt, 4.0 V, 300 mA (make demo)"

test: all
	$(PYTHON) -m pytest -q tests

# signoff exits 0 on PASS and OPEN; OPEN means every failure is on the pending list
signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: test signoff pending

clean:
	rm -rf $(BUILD)
