# ----------------------------------------------------------------------------
# seq.sdc  timing constraints of the pulse sequencer
# ----------------------------------------------------------------------------

# ---- Clock -----------------------------------------------------------------
set clk_period 100000
create_clock -name clk -period $clk_period [get_ports clk]

# ---- Derates -----------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Ports ---------------------------------------------------------------------
# RSTN is timed as a CLK input, so its release keeps recovery and removal checks
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_input_delay  -clock clk -max [expr 0.2 * $clk_period] $inputs
set_input_delay  -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr 0.2 * $clk_period] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.01 [all_outputs]

# ---- Limits --------------------------------------------------------------------
set_max_fanout 8 [current_design]
