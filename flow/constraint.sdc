# ============================================================================
# constraint.sdc  -  Sequencer timing at 8 MHz
# ============================================================================

current_design sikrail_ctrl

set clk_period 125.0
set io_delay   25.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# en and gain are synchronised and rst_n is asynchronous, but all three are
# timed against clk so that their paths stay bounded.

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

set_input_delay  -max $io_delay -clock clk $inputs
set_input_delay  -min 0.0       -clock clk $inputs
set_output_delay -max $io_delay -clock clk $outputs
set_output_delay -min 0.0       -clock clk $outputs
