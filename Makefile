# braidphase build and test targets

BUILD := build
VENV := $(BUILD)/venv
PYTHON := python3
export TMPDIR := /tmp

# The benches' scripts run as python3 and find the packages in the project's own environment.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

RTL := rtl/bp_cal.sv
COSIM := $(BUILD)/logic/bp_cal_cosim.vvp

.PHONY: all rtl layout extracted logic-bench unit test signoff demo forced-ratio crossings-long model-sweeps clean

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

# The whole-circuit benches simulate Magic's extraction with each device's fingers merged.
extracted: $(BUILD)/layout/bp_core.merged.spice

$(BUILD)/layout/bp_core.merged.spice: $(BUILD)/layout/bp_core.gds scripts/merge_fingers.py
	signoff extract signoff/core.toml bp_core
	$(PYTHON) scripts/merge_fingers.py $(BUILD)/extracted/bp_core.spice $@

# CHECKS
unit: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# Every configuration runs even after one fails, so that CI prints all of them.
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

signoff: rtl extracted $(VENV)/ready
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

test: unit signoff

# Start-up under mismatch at the crossings, run outside CI.
crossings-long: rtl extracted $(VENV)/ready
	signoff sim signoff/outside_ci/crossings_long.toml startup

# MODEL SWEEPS
# Run outside CI. Every code at the three corners and the DAC under 20 mismatch samples,
# recorded in doc/model_sweeps.txt, with the curves for the logic bench in
# tests/cases/model_curves.txt.
SWEEPS := $(BUILD)/model_sweeps
SWEEP_JOBS ?= 3

model-sweeps: rtl extracted $(VENV)/ready
	rm -rf $(SWEEPS)
	mkdir -p tests/cases
	signoff sim signoff/outside_ci/model_sweeps.toml sweep --corner tt,slow,fast -j $(SWEEP_JOBS) \
	    --out $(SWEEPS)/corners
	signoff sim signoff/outside_ci/model_sweeps.toml sweep_dac --corner tt --samples 20 \
	    -j $(SWEEP_JOBS) --out $(SWEEPS)/dac
	$(PYTHON) scripts/model_sweeps.py collect $(SWEEPS)/corners $(SWEEPS)/dac \
	    --curves tests/cases/model_curves.txt --record doc/model_sweeps.txt

# DEMONSTRATION
demo: rtl extracted $(VENV)/ready
	signoff sim signoff/braidphase.toml calibrate --corner tt
	$(PYTHON) scripts/plot_phases.py $(DEMO_RUN)/phases.txt $(BUILD)/phases.png
	@echo "wrote $(BUILD)/phases.png"

# FORCED TAIL SURPLUS
# Run outside CI, about 110 CPU minutes. The patch goes into a copy of the project, never into
# this tree. Every run is made even after a failure, and the target fails at the end.
FORCED := $(BUILD)/forced_ratio
FORCED_JOBS ?= 2

forced-ratio: $(VENV)/ready
	rm -rf $(FORCED)
	mkdir -p $(FORCED)/project
	rsync -a --exclude /build --exclude /.git ./ $(FORCED)/project/
	cd $(FORCED)/project && patch -p1 < tests/forced/surplus_5pct.patch
	$(MAKE) -C $(FORCED)/project rtl extracted
	cd $(FORCED)/project && \
	  { signoff sim signoff/braidphase.toml stage --corner tt,slow,fast -j $(FORCED_JOBS) \
	      --out build/signoff/stage || echo "FAILED: stage"; \
	    signoff sim signoff/braidphase.toml settle startup calibrate --corner tt,slow,fast \
	      -j $(FORCED_JOBS) --out build/signoff/runs || echo "FAILED: settle, startup or calibrate"; \
	  } 2>&1 | grep -v '^Warning' > ../log.txt
	{ cat $(FORCED)/log.txt; echo; cat $(FORCED)/project/build/signoff/stage/spec/table.md \
	    $(FORCED)/project/build/signoff/runs/spec/table.md; } > $(FORCED)/results.txt
	@echo "wrote $(FORCED)/results.txt"
	@! grep -q '^FAILED' $(FORCED)/log.txt

clean:
	rm -rf $(BUILD)
