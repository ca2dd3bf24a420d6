# ----------------------------------------------------------------------------
# report.tcl  routed slack of one block at each corner
# ----------------------------------------------------------------------------

# ---- Routed design -----------------------------------------------------------
set results $::env(RESULTS_DIR)
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb

# The committed constraints, not the flow's copy, so a dropped line shows
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# ---- Constraints complete --------------------------------------------------
# An unclocked register or an unconstrained port would leave paths out of the
# slack, so any such warning stops the run.
if { ![check_setup -verbose] } {
  error "check_setup found unclocked or unconstrained paths"
}

# ---- Electrical limits -------------------------------------------------------
# Slack read past a slew, load or fanout limit comes from Liberty's
# extrapolation, so any violator stops the run. The report's text is read,
# as sta::max_fanout_violation_count crashes in a session of this kind.
sta::redirect_string_begin
report_check_types -max_slew -max_capacitance -max_fanout -violators
set violators [sta::redirect_string_end]
if { [string match "*VIOLATED*" $violators] } {
  puts $violators
  error "electrical limits broken"
}

# ---- Slack -------------------------------------------------------------------
foreach corner {slow fast} {
  foreach {check min_max} {setup -max hold -min} {
    set slack [sta::worst_slack -scene $corner $min_max]
    if { abs($slack) > 1e20 } {
      error "no constrained $check path at $corner"
    }
    puts [format "slack %s %s %s %.4f" $::env(DESIGN_NAME) $corner $check $slack]
  }
}
