current_design trim_engine

# CLOCK
# The engine runs once per column during production trim, so a slow clock costs nothing. 20 ns
# (50 MHz) leaves wide margin for sign-off's slow corner, which has maximum RC where the flow
# times with nominal RC. The platform reads this plain number for synthesis.
set clk_period 20
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORT DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT BUDGETS
# The budgets count from the registers' mean clock arrival once the tree is built. The reset gets
# the same budget and is timed for recovery and removal, so its release must come from a register
# on clk.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max 4.0 $inputs
set_input_delay {*}$outside -min 0.2 $inputs
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
