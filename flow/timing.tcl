# ------------------------------------------------------------------------------
# timing.tcl
# Routed sf_ctrl timed at one Liberty corner
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- design
read_liberty $::env(SF_TIMING_LIB)
read_db      $::env(SF_TIMING_ODB)
read_sdc     $::env(SF_TIMING_SDC)
read_spef    $::env(SF_TIMING_SPEF)
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------- checks
# A register without a clock, an input without a delay or an endpoint
# without a constraint would leave its paths out of the worst slack.
if {![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock \
        -no_input_delay -loops -generated_clocks]} {
  puts "ERROR: check_setup found the constraints incomplete"
  exit 1
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# ---------------------------------------------------------------- figures
puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns = %.4f"  [worst_slack -min]]
puts [format "setup_tns_ns = %.4f"   [total_negative_slack -max]]
puts [format "hold_tns_ns = %.4f"    [total_negative_slack -min]]
