# CLOCKS
# Synthesis takes its target from the first period in this file, so the divided clock comes first
create_clock -name clk_div -period 8.0 [get_ports clk_div]
create_clock -name ref_clk -period 50.0 [get_ports ref_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The divided clock and REF are unrelated. The window enters the divided domain and the stop
# returns to REF through two-flop synchronisers, the count is read in REF only once the
# synchronised stop is back, and the synchronised reset is released while the divided clock
# is gated off. No other path joins the two domains.
set_clock_groups -asynchronous -group [get_clocks clk_div] -group [get_clocks ref_clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# Every data port is timed against REF, so a port of another domain needs its own lines here
set ref_period [get_property [get_clocks ref_clk] period]
set io_delay [expr {0.2 * $ref_period}]
set ref_inputs {}
foreach port [all_inputs -no_clocks] {
  if {[get_full_name $port] ne "rst_n"} {
    lappend ref_inputs $port
  }
}

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set_input_delay -max $io_delay -clock ref_clk $ref_inputs
set_input_delay -min 0 -clock ref_clk $ref_inputs
set_output_delay -max $io_delay -clock ref_clk [all_outputs]
set_output_delay -min 0 -clock ref_clk [all_outputs]

# Reset asserts asynchronously and the two-flop reset synchroniser retimes its release to REF,
# so no path from the pin is timed
set_false_path -from [get_ports rst_n]
