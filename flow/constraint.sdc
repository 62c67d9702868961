# hatchpump_ctrl constraints

current_design hatchpump_ctrl

# Clock
set clk_period 125
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets
# rst_n, awake and sense come from the bench and the sense shifter, unrelated to clk. They get
# the clock's budgets so that their paths stay bounded and their hold is repaired.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Electrical limits
set_max_fanout 8 [current_design]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
