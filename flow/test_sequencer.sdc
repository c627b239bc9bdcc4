# ----------------------------------------------------------------------------
# test_sequencer.sdc    Test clock and port timing of the sequencer
# ----------------------------------------------------------------------------

current_design test_sequencer

# ----------------------------------------------------------------------------
# Test clock, 50 MHz
# ----------------------------------------------------------------------------

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set inputs [all_inputs -no_clocks]

set_driving_cell -lib_cell sg13g2_buf_4 $inputs
set_load 0.01 [all_outputs]

set_input_delay  -clock clk -max 4.0 $inputs
set_input_delay  -clock clk -min 0.5 $inputs
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# ----------------------------------------------------------------------------
# Derates, 5 % early and late
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
