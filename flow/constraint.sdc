# ============================================================================
# constraint.sdc  Timing constraints of the match-trim search
# ============================================================================

current_design match_search

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# 10 MHz, five times the fastest always-on oscillator (2 MHz), so the
# slack shown is a margin on top of the part's own clock
set clock_period 100.0
set io_share     0.2

create_clock -name clk -period $clock_period [get_ports CLK]
set_clock_uncertainty -setup 0.5  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set io_delay [expr {$clock_period * $io_share}]
set_input_delay  $io_delay -clock clk [delete_from_list [all_inputs] [get_ports CLK]]
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
