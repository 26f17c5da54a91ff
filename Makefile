# braidphase build and test targets

PYTHON ?= python3
BUILD := build
export TMPDIR := /tmp

RTL := rtl/bp_cal.sv
COSIM := $(BUILD)/logic/bp_cal_cosim.vvp

.PHONY: all rtl logic-bench unit test signoff demo clean

all: rtl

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

# CHECKS
unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run signoff/braidphase.toml

test: unit signoff

clean:
	rm -rf $(BUILD)
