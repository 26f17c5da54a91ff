current_design bp_cal

set ref_period 20.0
set osc_period [expr {$ref_period / 15.0}]

# CLOCKS
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name osc_clk -period $osc_period [get_ports osc_clk]

# The upper count runs on the inverted toggle. Its clock is placed on the named gate's output,
# because the clock tree builder fails on a generated clock at a register's own output.
create_generated_clock -name upper_clk -source [get_ports osc_clk] -divide_by 2 -invert \
    [get_pins upper_clock_gate/Y]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_input_delay [expr {0.2 * $ref_period}] -clock ref_clk [get_ports start]
set_output_delay [expr {0.2 * $ref_period}] -clock ref_clk [all_outputs]

# rst_n reaches only the two-flop reset synchronisers of each domain, whose release is timed from
# their own clock, so the port itself is asynchronous.
set_false_path -from [get_ports rst_n]

# The upper count's clear is released only at an oscillator edge where the toggle rises and
# upper_clk falls, so no rising edge of upper_clk meets it and its removal check is dropped. Its
# recovery stays timed against the next rising edge, one oscillator period later.
set_false_path -hold -from [get_cells {clear_osc*}] -to [get_clocks upper_clk]

# CROSSINGS
# The window phase and its return are Gray coded into two-flop synchronisers, so only the skew
# between their bits matters. Each bit gets one oscillator period of data path.
set phase_ref [get_cells phase_ref*]
set phase_meta [get_cells phase_meta*]
set phase_osc [get_cells phase_osc*]
set back_meta [get_cells back_meta*]
set_max_delay -ignore_clock_latency $osc_period -from $phase_ref -to $phase_meta
set_max_delay -ignore_clock_latency $osc_period -from $phase_osc -to $back_meta
set_false_path -hold -from $phase_ref -to $phase_meta
set_false_path -hold -from $phase_osc -to $back_meta

# The handshake holds the count still from CLOSED until READ, at least 60 ns in the logic
# bench, so the count bus gets one reference period of data path and no hold check.
set count_bus [get_cells {toggle* upper[*}]
set_max_delay -ignore_clock_latency $ref_period -from $count_bus -to [get_clocks ref_clk]
set_false_path -hold -from $count_bus -to [get_clocks ref_clk]
