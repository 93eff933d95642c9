current_design nr_seq

set clk_period 250.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# kick, boost and each tq bit drive a level shifter, mostly its 10 um hv pull-down
set_load 0.03 [all_outputs]

# registered outputs, taken by logic on the same 4 MHz clock: a user would
# expect them settled within a fifth of the period, which leaves the rest to
# the wiring and setup of the receiving register
set_output_delay -max [expr {0.8 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# en is an asynchronous reset with no timing relation to clk: it clears every
# register at once. at the first edge after its release every register but the
# first synchronizer stage loads its reset value again, so recovery and removal
# against clk are not checked. the bound holds the release at every register
# within a tenth of a period, long before the second edge.
set_input_delay 0.0 [get_ports en]
set_max_delay [expr {0.1 * $clk_period}] -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# trim must hold its code from en's rise until the latch, at least one clock period
# later, and is taken only at that edge: like en it gets a bound within a tenth of
# a period and no hold check
set_input_delay 0.0 [get_ports {trim[*]}]
set_max_delay [expr {0.1 * $clk_period}] -ignore_clock_latency -from [get_ports {trim[*]}]
set_false_path -hold -from [get_ports {trim[*]}]

# 5 % on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
