# ------------------------------------------------------------------------------
# constraint.sdc    sdm_logic timing against the modulator phases
# ------------------------------------------------------------------------------

current_design sdm_logic

# ------------------------------------------------------------------------------
# clock and derate
# ------------------------------------------------------------------------------

set clk_period 1953.125

create_clock -name clkd -period $clk_period [get_ports CLKD]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# drivers and loads
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# switch drivers of int1_sc and trim with their wires
set_load 0.02 [all_outputs]

# ------------------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------------------

# The comparator decides in the gap after phase 1, about half a period after
# CLKD rises, and holds D until its next decision.
set_input_delay -clock clkd -max 1100 [get_ports D]
set_input_delay -clock clkd -min 900  [get_ports D]

# RATE is a static setting from a register on the CLKD side. It is timed with
# the same window as D, so a change reaches the decimator within one cycle.
set_input_delay -clock clkd -max 1100 [get_ports {RATE[*]}]
set_input_delay -clock clkd -min 900  [get_ports {RATE[*]}]

# RSTN comes from the power-on reset with no relation to CLKD, and its release
# is resynchronised inside, so only the wires to the synchronisers are bounded.
set_input_delay -clock clkd 0 [get_ports RSTN]
set_max_delay 20 -ignore_clock_latency -from [get_ports RSTN]
set_false_path -hold -from [get_ports RSTN]

# ------------------------------------------------------------------------------
# outputs
# ------------------------------------------------------------------------------

# Controls must settle before phase 2 starts, at least 900 ns after CLKD rises,
# and may change as soon as CLKD has risen, because phase 2 has ended by then.
set outputs [get_ports {CAL RSTI TSIGN TMAG[*] READY}]
set_output_delay -clock clkd -max [expr {$clk_period - 900}] $outputs
set_output_delay -clock clkd -min 0 $outputs

# The word and its strobe are read on CLKD as well and get the same window.
set words [get_ports {DOUT[*] DRDY}]
set_output_delay -clock clkd -max [expr {$clk_period - 900}] $words
set_output_delay -clock clkd -min 0 $words
