# Switching-node driver: build, demo and checks
PYTHON ?= python3
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup rtl demo check test signoff pending clean

all: setup rtl

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# Sequencer for d_cosim
rtl: $(BUILD)/rtl/sequencer_cosim.vvp

$(BUILD)/rtl/sequencer_cosim.vvp: rtl/edge_sequencer.sv tb/cosim/sequencer_cosim.v
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# Stage at typical in both modes, with plots
DEMO_RUNS := build/signoff/driver.sim.stage_slow+stage_fast/spec

demo: all
	signoff sim signoff/driver.toml stage_slow stage_fast --corner tt --at vin=4.0 --at iload=0.3 --samples 0 | grep -v "^row"
	$(PYTHON) -m measure.plots $(DEMO_RUNS)/stage_slow/tt_iload_0.3_vin_4.0 build/demo_slow.png --title "stage_slow, schematic, tt, 4.0 V, 300 mA (make demo)"
	$(PYTHON) -m measure.plots $(DEMO_RUNS)/stage_fast/tt_iload_0.3_vin_4.0 build/demo_fast.png --title "stage_fast, schematic, tt, 4.0 V, 300 mA (make demo)"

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
