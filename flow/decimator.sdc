# decimator: 10 MHz housekeeping clock. Read by the ORFS flow and by
# flow/run.sh, which times the routed block one corner at a time.
current_design decimator

set clk_period 100.0
set clk_port [get_ports clk]
create_clock -name clk -period $clk_period $clk_port

# Budgets outside the block, as fractions of the period. decision comes from
# the comparator's latch (about 15 ns after the edge) through an inverter,
# rst_n from the chip's reset logic, en and resolution from its control
# registers; code, done and int_reset go to the chip's logic and to the analog
# reset driver. Min delays 0: the flow repairs hold.
set in_pct  0.2
set out_pct 0.2
set inputs [all_inputs -no_clocks]
set_input_delay  -max [expr {$clk_period * $in_pct}]  -clock clk $inputs
set_input_delay  -min 0.0 -clock clk $inputs
set_output_delay -max [expr {$clk_period * $out_pct}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Drivers and loads from the kit: the comparator's output inverter, a buffer
# for the clock, the reset, en and resolution, and 10 fF at each output (a few
# sg13g2 inputs and wire; int_reset drives the reset gate's sg13g2_inv_1).
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports decision]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n en resolution[*]}]
set_load 0.010 [all_outputs]

set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on-chip variation on cells and nets, early and late.
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay
