# braidphase build and test targets

BUILD := build
VENV := $(BUILD)/venv
PYTHON := python3
export TMPDIR := /tmp

# The benches' scripts run as python3 and find the packages in the project's own environment.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

RTL := rtl/bp_cal.sv
COSIM := $(BUILD)/logic/bp_cal_cosim.vvp

# The engine instantiates one kit cell. Its model is taken out of the kit's Verilog at build
# time, because Icarus prints a warning for every specify block of the other cells.
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
CELL_MODELS := $(BUILD)/logic/kit_cells.v

# The logic bench reads the model's curves. A file of the same format from the bench's linear
# ring is made by `make build/logic/linear_curves.txt`.
LOGIC_CURVES ?= tests/cases/model_curves.txt

.PHONY: all rtl layout extracted core-rc straps logic-bench unit test signoff demo plots forced-ratio logic-flow crossings-long model-sweeps frequency-plot drift clean

DEMO_RUN := $(BUILD)/signoff/braidphase.sim.calibrate/spec/calibrate/tt

all: rtl

# PYTHON ENVIRONMENT
$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q numpy scipy matplotlib pytest
	touch $@

# LOGIC
rtl: $(COSIM)

$(COSIM): $(CELL_MODELS) $(RTL) tb/bp_cal_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s bp_cal_cosim -o $@ $^

$(BUILD)/logic/bp_cal_tb.vvp: $(CELL_MODELS) $(RTL) tb/bp_cal_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s bp_cal_tb -o $@ $^

$(CELL_MODELS): $(KIT_VERILOG)
	@mkdir -p $(dir $@)
	{ echo '`timescale 1ns/10ps'; sed -n '/^module sg13g2_nand2_1 /,/^endmodule/p' $<; } > $@
	grep -q '^endmodule' $@

logic-bench: $(BUILD)/logic/bp_cal_tb.vvp
	vvp -n $< +curves=$(LOGIC_CURVES)

$(BUILD)/logic/linear_curves.txt: tests/linear_curves.py
	@mkdir -p $(dir $@)
	$(PYTHON) tests/linear_curves.py $@

# Stock OpenROAD flow at the slow and fast corners, into build/flow (about 4 CPU minutes).
logic-flow:
	$(PYTHON) flow/run_flow.py --cores 2

# LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(BUILD)/layout/bp_core.gds

# Magic leaves the rppd's EXTBlock out of its GDS, so it is added afterwards.
$(BUILD)/layout/bp_core.gds: layout/bp_core.tcl scripts/gds_extblock.py
	@mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bp_core.tcl > $(BUILD)/layout.log 2>&1 || (tail -20 $(BUILD)/layout.log; false)
	@test -s $@
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set: no Python with klayout" >&2; rm -f $@; false; }
	$(PYTHON_EXE) scripts/gds_extblock.py $@ --expect 1 || { rm -f $@; false; }

# Every bench simulates Magic's extraction with each device's fingers merged: capacitance only
# for the ring, with wire resistance for the supply check. Each configuration names its merged
# netlist through [vars] merged, which is emptied here so that signoff writes Magic's own.
extracted: $(BUILD)/layout/bp_core.merged.spice $(BUILD)/layout/bp_core.rc.merged.spice

$(BUILD)/layout/bp_core.merged.spice: $(BUILD)/layout/bp_core.gds scripts/merge_fingers.py
	signoff extract signoff/core.toml bp_core -D merged= --to $(BUILD)/extracted
	$(PYTHON) scripts/merge_fingers.py $(BUILD)/extracted/bp_core.spice $@

$(BUILD)/layout/bp_core.rc.merged.spice: $(BUILD)/layout/bp_core.gds scripts/merge_fingers.py
	signoff extract signoff/core_supply.toml bp_core -D merged= --to $(BUILD)/extracted_rc
	$(PYTHON) scripts/merge_fingers.py $(BUILD)/extracted_rc/bp_core.spice $@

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

# CORE WITH WIRE RESISTANCE
# Run outside CI. The core bench on the rc extraction at tt, slow and fast, codes 0, 128 and 255;
# the record is doc/core_rc.txt.
CORE_RC := $(BUILD)/core_rc
CORE_RC_JOBS ?= 2

core-rc: extracted
	rm -rf $(CORE_RC)
	signoff sim signoff/outside_ci/core_rc.toml core --corner tt,slow,fast --at code_high=128,255 \
	    -j $(CORE_RC_JOBS) --out $(CORE_RC) > $(CORE_RC).log 2>&1; status=$$?; cat $(CORE_RC).log; exit $$status

# Each stage capacitor's straps on the rc extraction, top and bottom together, at most 0.5 ohm
straps: extracted $(VENV)/ready
	$(PYTHON) scripts/strap_resistance.py $(BUILD)/layout/bp_core.rc.merged.spice --max 0.5

# RECORDS
# A generated record names the commit that its runs were made from, marked dirty where the tree
# differs from it in anything but the generated records themselves, which a run rewrites.
GENERATED := tests/cases/model_curves.txt doc/model_sweeps.txt doc/frequency.png doc/drift.txt
COMMIT = commit=$$(git rev-parse --short=7 HEAD) && \
    { git diff --quiet HEAD -- . $(foreach path,$(GENERATED),':!$(path)') || commit=$$commit-dirty; } && \
    echo $$commit

# MODEL SWEEPS
# Run outside CI. Every code at the three corners and the DAC under 20 mismatch samples,
# recorded in doc/model_sweeps.txt, with the curves for the logic bench in
# tests/cases/model_curves.txt, and then doc/frequency.png. The commit is taken before the runs
# start.
SWEEPS := $(BUILD)/model_sweeps
SWEEP_JOBS ?= 3

model-sweeps: rtl extracted $(VENV)/ready
	rm -rf $(SWEEPS)
	mkdir -p $(SWEEPS) tests/cases
	$(COMMIT) > $(SWEEPS)/commit.txt
	signoff sim signoff/outside_ci/model_sweeps.toml sweep --corner tt,slow,fast -j $(SWEEP_JOBS) \
	    --out $(SWEEPS)/corners
	signoff sim signoff/outside_ci/model_sweeps.toml sweep_dac --corner tt --samples 20 \
	    -j $(SWEEP_JOBS) --out $(SWEEPS)/dac
	$(PYTHON) model/sweeps.py collect $(SWEEPS)/corners $(SWEEPS)/dac \
	    --commit "$$(cat $(SWEEPS)/commit.txt)" \
	    --curves tests/cases/model_curves.txt --record doc/model_sweeps.txt
	$(MAKE) frequency-plot

# FREQUENCY AGAINST CODE
# The curves of tests/cases/model_curves.txt with the model bench's five codes of bp_top at
# each corner, run here again.
FREQUENCY := $(BUILD)/frequency
FREQUENCY_SOURCE = Drawn by scripts/plot_frequency.py, make frequency-plot at commit \
    $$(cat $(FREQUENCY)/commit.txt). Curves of make model-sweeps at commit \
    $$(cat $(FREQUENCY)/curves_commit.txt), transistor points of the model bench.

frequency-plot: extracted $(VENV)/ready
	rm -rf $(FREQUENCY)
	mkdir -p $(FREQUENCY)
	$(COMMIT) > $(FREQUENCY)/commit.txt
	sed -n '1s/^# Generated by make model-sweeps .* at commit \([^:]*\):.*/\1/p' \
	    tests/cases/model_curves.txt > $(FREQUENCY)/curves_commit.txt
	@test -s $(FREQUENCY)/curves_commit.txt || { echo "tests/cases/model_curves.txt names no commit" >&2; false; }
	signoff sim signoff/braidphase.toml model --corner tt,slow,fast -j $(SWEEP_JOBS) \
	    --out $(FREQUENCY)/runs
	$(PYTHON) scripts/plot_frequency.py doc/frequency.png tests/cases/model_curves.txt \
	    tt=$(FREQUENCY)/runs/spec/model/tt/command.log \
	    slow=$(FREQUENCY)/runs/spec/model/slow/command.log \
	    fast=$(FREQUENCY)/runs/spec/model/fast/command.log \
	    --title "Frequency against code, model and extracted core" \
	    --source "$(FREQUENCY_SOURCE)"

# HELD-CODE DRIFT
# Run outside CI. bp_top and the model at tt's calibrated code, held from power-up, at four
# temperatures at 3.3 V and at 3.0 and 3.6 V at 27 C; the record is doc/drift.txt. The commit
# is taken before the runs, so a change committed meanwhile is not credited to them. Two --at
# options give every combination of their values, so the supply sweep is a run of its own.
DRIFT := $(BUILD)/drift
DRIFT_CODE ?= 82
DRIFT_JOBS ?= 2

drift: extracted $(VENV)/ready
	rm -rf $(DRIFT)
	mkdir -p $(DRIFT)
	$(COMMIT) > $(DRIFT)/commit.txt
	signoff sim signoff/outside_ci/drift.toml drift drift_model --corner tt --at code=$(DRIFT_CODE) \
	    --at temp=-40,27,85,125 -j $(DRIFT_JOBS) --out $(DRIFT)/temp
	signoff sim signoff/outside_ci/drift.toml drift drift_model --corner tt --at code=$(DRIFT_CODE) \
	    --at vdd=3.0,3.6 -j $(DRIFT_JOBS) --out $(DRIFT)/supply
	$(PYTHON) model/drift.py $(DRIFT)/temp $(DRIFT)/supply --code $(DRIFT_CODE) \
	    --commit "$$(cat $(DRIFT)/commit.txt)" --record doc/drift.txt

# DEMONSTRATION
demo: rtl extracted $(VENV)/ready
	signoff sim signoff/braidphase.toml calibrate --corner tt
	$(PYTHON) scripts/plot_phases.py $(DEMO_RUN)/phases.txt $(BUILD)/phases.png
	@echo "wrote $(BUILD)/phases.png"

# DATASHEET PLOTS
# Drawn from the run folders of a whole `signoff run` of signoff/braidphase.toml and the GDS it
# checked. Another run is named with PLOT_RUN and PLOT_GDS, for example a CI clone's build folder.
PLOT_RUN := $(BUILD)/signoff/braidphase/spec
PLOT_GDS := $(BUILD)/layout/bp_core.gds

plots: $(VENV)/ready
	$(PYTHON) scripts/plot_startup.py doc/startup.png --enable 325e-9 \
	    tt=$(PLOT_RUN)/startup/tt_sample_1/startup.txt \
	    slow=$(PLOT_RUN)/startup/slow_sample_1/startup.txt \
	    fast=$(PLOT_RUN)/startup/fast_sample_1/startup.txt \
	    --title "Start-up at code 0, mismatch sample 1, extracted core"
	$(PYTHON) scripts/plot_phases.py $(PLOT_RUN)/calibrate/tt/phases.txt doc/phases.png \
	    --title "Buffered phases after calibration, tt, extracted core"
	$(PYTHON) scripts/plot_spectrum.py $(PLOT_RUN)/hd3/tt/hd3.txt doc/spectrum.png \
	    --title "oa - ob trimmed to 250 MHz, tt, extracted core"
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set: no Python with klayout" >&2; false; }
	$(PYTHON_EXE) scripts/plot_layout.py $(PLOT_GDS) doc/bp_core_layout.png

# FORCED TAIL SURPLUS
# Run outside CI, about 110 CPU minutes. The patch goes into a copy of the project, never into
# this tree. Every run is made even after a failure, and the target fails at the end. The patch
# edits bp_ref, which lies inside the drawn core, so these runs take the schematics.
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
	      --schematic --out build/signoff/stage || echo "FAILED: stage"; \
	    signoff sim signoff/braidphase.toml settle startup calibrate --corner tt,slow,fast \
	      -j $(FORCED_JOBS) --schematic --out build/signoff/runs || echo "FAILED: settle, startup or calibrate"; \
	  } 2>&1 | grep -v '^Warning' > ../log.txt
	{ cat $(FORCED)/log.txt; echo; cat $(FORCED)/project/build/signoff/stage/spec/table.md \
	    $(FORCED)/project/build/signoff/runs/spec/table.md; } > $(FORCED)/results.txt
	@echo "wrote $(FORCED)/results.txt"
	@! grep -q '^FAILED' $(FORCED)/log.txt

clean:
	rm -rf $(BUILD)
