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

# ---------------------------------------------------------------- enable gates
# Each switch enable is a register gated by tick, and the registers change on
# the rising edge of tick that closes the gate. A data check at every gate
# asks that the register output arrive after tick has closed it, so that no
# part of the next configuration passes. STA infers no clock-gating check
# at these gates because no register is clocked through them.
proc fail {message} {
  puts "ERROR: $message"
  exit 1
}

proc carries_tick {pin} {
  foreach clock [get_property $pin clocks] {
    if {[get_name $clock] eq "tick"} {
      return 1
    }
  }
  return 0
}

set enables   [get_ports en_*]
set gate_data {}
foreach port $enables {
  set gated 0
  foreach cell [get_fanin -to $port -flat -only_cells] {
    if {[get_property $cell is_hierarchical]} {
      continue
    }
    set tick_inputs {}
    set data_inputs {}
    foreach pin [get_pins -of_objects $cell -filter "direction == input"] {
      if {[carries_tick $pin]} {
        lappend tick_inputs $pin
      } else {
        lappend data_inputs $pin
      }
    }
    set tick_output 0
    foreach pin [get_pins -of_objects $cell -filter "direction == output"] {
      if {[carries_tick $pin]} {
        set tick_output 1
      }
    }
    if {!$tick_output || $tick_inputs eq {} || $data_inputs eq {}} {
      continue
    }

    set name [get_full_name $cell]
    foreach pin $tick_inputs {
      set starts [get_fanin -to $pin -startpoints_only -flat]
      if {[llength $starts] != 1 || [get_full_name $starts] ne "tick"} {
        fail "gate $name of [get_name $port] mixes tick with other signals"
      }
    }
    foreach data $data_inputs {
      foreach start [get_fanin -to $data -startpoints_only -flat] {
        if {![get_property $start is_register_clock]} {
          fail "gate $name of [get_name $port] has an input from [get_full_name $start]"
        }
      }
      foreach pin $tick_inputs {
        set_data_check -from $pin -to $data -hold 0.0
      }
      lappend gate_data $data
    }
    set gated 1
  }
  if {!$gated} {
    fail "no gate of tick and a register drives [get_name $port]"
  }
}

# STA holds a data check against the related edge one period before the
# launch, and the race is with the launching edge itself, hence the
# multicycle of -1. STA warns that the gate inputs are no endpoints while it
# builds the exception, which applies all the same.
set gate_data [lsort -unique $gate_data]
suppress_message STA 1551
set_multicycle_path -hold -1 -to $gate_data
unsuppress_message STA 1551

# ---------------------------------------------------------------- reports
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_checks -path_delay min -to $gate_data -format full_clock_expanded -digits 3
report_checks -path_delay min -to $gate_data -group_path_count 100 -format end -digits 3

set gate_ends [find_timing_paths -path_delay min -to $gate_data -group_path_count 1000 -endpoint_path_count 1]
if {[llength $gate_ends] != [llength $gate_data]} {
  fail "[llength $gate_ends] of [llength $gate_data] enable gate inputs are timed"
}
set gating_slack {}
foreach end $gate_ends {
  set slack [get_property $end slack]
  if {$gating_slack eq "" || $slack < $gating_slack} {
    set gating_slack $slack
  }
}

set setup_slack [worst_slack -max]
set hold_slack  [worst_slack -min]
set setup_tns   [total_negative_slack -max]
set hold_tns    [total_negative_slack -min]

# ---------------------------------------------------------------- tick alone
# With tick high every enable must be low whatever the registers hold, so
# that a register change behind a closed gate cannot reach the enable.
set_case_analysis 1 [get_ports tick]
foreach port $enables {
  set driver [get_pins -of_objects [get_nets [get_name $port]] -filter "direction == output"]
  if {[sta::pin_sim_logic_value $driver] ne "0"} {
    fail "[get_name $port] is not held low by tick"
  }
}

# ---------------------------------------------------------------- figures
puts [format "setup_slack_ns = %.4f"  $setup_slack]
puts [format "hold_slack_ns = %.4f"   $hold_slack]
puts [format "gating_slack_ns = %.4f" $gating_slack]
puts [format "setup_tns_ns = %.4f"    $setup_tns]
puts [format "hold_tns_ns = %.4f"     $hold_tns]
