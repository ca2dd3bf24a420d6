# ----------------------------------------------------------------------------
# vco_ctl.sdc  timing constraints of the VCO's control
# ----------------------------------------------------------------------------

# ---- Clocks ------------------------------------------------------------------
# SMP's fall clocks one register at any phase of CLK, so SMP is a clock of its
# own with CLK's period.
set clk_period 100000
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name smp -period $clk_period [get_ports smp]

# ---- Derates -----------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Ports ---------------------------------------------------------------------
# RSTN is timed as a CLK input, so its release keeps recovery and removal checks
set inputs [delete_from_list [all_inputs] [get_ports {clk smp}]]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_input_delay  -clock clk -max [expr 0.2 * $clk_period] $inputs
set_input_delay  -clock clk -min 0 $inputs
# The phases P1, P2, Q1 and Q2 are CLK through one gate each, and are timed as
# outputs of CLK like the rest.
set_output_delay -clock clk -max [expr 0.2 * $clk_period] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.01 [all_outputs]

# ---- Crossing ------------------------------------------------------------------
# SAMPLED enters CLK's two-stage synchroniser at any phase: a bound of 1 % of
# the period on its setup, and no hold check.
set_max_delay -ignore_clock_latency -from [get_clocks smp] -to [get_clocks clk] [expr 0.01 * $clk_period]
set_false_path -hold -from [get_clocks smp] -to [get_clocks clk]

# ---- Limits --------------------------------------------------------------------
set_max_fanout 8 [current_design]
