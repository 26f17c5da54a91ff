# braidphase build and test targets

BUILD := build
VENV := $(BUILD)/venv
PYTHON := python3
export TMPDIR := /tmp

# The benches' scripts run as python3 and find the packages in the project's own environment.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

RTL := rtl/bp_cal.sv
COSIM := $(BUILD)/logic/bp_cal_cosim.vvp

.PHONY: all rtl layout logic-bench unit test signoff demo clean

DEMO_RUN := $(BUILD)/signoff/braidphase.sim.calibrate/spec/calibrate/tt

all: rtl

# PYTHON ENVIRONMENT
$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q numpy scipy matplotlib pytest
	touch $@

# LOGIC
rtl: $(COSIM)

$(COSIM): $(RTL) tb/bp_cal_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

$(BUILD)/logic/bp_cal_tb.vvp: $(RTL) tb/bp_cal_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

logic-bench: $(BUILD)/logic/bp_cal_tb.vvp
	vvp -n $<

# LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(BUILD)/layout/bp_core.gds

$(BUILD)/layout/bp_core.gds: layout/bp_core.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bp_core.tcl > $(BUILD)/layout.log 2>&1 || (tail -20 $(BUILD)/layout.log; false)
	@test -s $@

# CHECKS
unit: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# Every configuration runs even after one fails, so that CI prints all of them.
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

signoff: rtl layout $(VENV)/ready
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

test: unit signoff

# DEMONSTRATION
demo: rtl $(VENV)/ready
	signoff sim signoff/braidphase.toml calibrate --corner tt
	$(PYTHON) scripts/plot_phases.py $(DEMO_RUN)/phases.txt $(BUILD)/phases.png
	@echo "wrote $(BUILD)/phases.png"

clean:
	rm -rf $(BUILD)
