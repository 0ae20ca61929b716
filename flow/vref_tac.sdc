# vref_tac: one clock from the tester, and the ports budgeted against it

current_design vref_tac

set clk_period 50.0
create_clock -name test_clk -period $clk_period [get_ports test_clk]
set_clock_uncertainty -setup 0.25 [get_clocks test_clk]
set_clock_uncertainty -hold 0.05 [get_clocks test_clk]

# 5% on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The tester changes test_data, test_frame and the release of rst_n on its
# falling edge, 25 ns into the period, with up to 5 ns of skew either way.
# Hold is checked as if an input could move 2 ns after the rising edge.
set tester_inputs [get_ports {test_data test_frame rst_n}]
set_input_delay -clock test_clk -max 30.0 $tester_inputs
set_input_delay -clock test_clk -min 2.0 $tester_inputs

# trim_pin is static on the chip. It is budgeted as a clocked input so that
# its pass-through to trim stays timed for setup, and it has no hold relation
# with test_clk, so its hold check is removed.
set_input_delay -clock test_clk -max 10.0 [get_ports {trim_pin[*]}]
set_input_delay -clock test_clk -min 0.0 [get_ports {trim_pin[*]}]
set_false_path -hold -from [get_ports {trim_pin[*]}]

# The outputs drive the level shifters of the analog macro, which must have
# switched well before the next edge.
set_output_delay -clock test_clk -max 20.0 [all_outputs]
set_output_delay -clock test_clk -min 0.0 [all_outputs]
