# ------------------------------------------------------------------------------
# flow.tcl
# sf_ctrl through OpenROAD-flow-scripts, then its slack and violations
# ------------------------------------------------------------------------------

set root    [pwd]
set work    [file join $root build flow]
set cores   2
set corners {slow fast}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc tail_of {path lines} {
    if {![file readable $path]} {
        return ""
    }
    return [join [lrange [split [string trimright [read_text $path]] "\n"] end-[expr {$lines - 1}] end] "\n"]
}

set flow_home [need_env FLOW_HOME]
set pdk_root  [need_env PDK_ROOT]

# ---------------------------------------------------------------- stock flow
# The flow runs from a clean folder every time. The make variables of an
# outer make are dropped, so the flow's own make starts as if from a shell.
file delete -force $work
file mkdir $work

foreach name {MAKEFLAGS MAKELEVEL MFLAGS MAKEOVERRIDES} {
    unset -nocomplain ::env($name)
}
set ::env(TMPDIR) /tmp

set orfs_log [file join $work orfs.log]
set command [list make -f [file join $flow_home Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work NUM_CORES=$cores finish]
if {[catch {exec {*}$command > $orfs_log 2>@1} message]} {
    puts stderr [tail_of $orfs_log 40]
    fail "OpenROAD-flow-scripts stopped (log: $orfs_log)"
}

set results [file join $work results sky130hd sf_ctrl base]
set reports [file join $work reports sky130hd sf_ctrl base]
set logs    [file join $work logs sky130hd sf_ctrl base]

foreach name {6_final.odb 6_final.spef} {
    if {![file exists [file join $results $name]]} {
        fail "the flow wrote no $name"
    }
}

# ---------------------------------------------------------------- timing
# Each corner is timed in a session of its own with only its Liberty loaded,
# on the final database and the flow's own extraction.
set libraries [dict create \
    slow [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__ss_100C_1v60.lib] \
    fast [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__ff_n40C_1v95.lib]]

set ::env(SF_TIMING_ODB)  [file join $results 6_final.odb]
set ::env(SF_TIMING_SPEF) [file join $results 6_final.spef]
set ::env(SF_TIMING_SDC)  [file join $root flow sf_ctrl.sdc]

set worst [dict create setup_slack_ns {} hold_slack_ns {} gating_slack_ns {}]
foreach corner $corners {
    set ::env(SF_TIMING_LIB) [dict get $libraries $corner]
    set timing_log [file join $work timing_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit -threads $cores \
                    [file join $root flow timing.tcl] > $timing_log 2>@1}]} {
        puts stderr [tail_of $timing_log 20]
        fail "timing at $corner stopped (log: $timing_log)"
    }
    set text [read_text $timing_log]
    if {[regexp -line {^\[ERROR} $text line]} {
        fail "timing at $corner: $line"
    }

    foreach figure {setup_slack_ns hold_slack_ns gating_slack_ns} {
        if {![regexp -line "^$figure = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            fail "timing at $corner printed no $figure (log: $timing_log)"
        }
        if {abs($value) > 1e6} {
            fail "timing at $corner found no constrained path for $figure"
        }
        puts [format "%s_%s = %.4f" [string range $figure 0 end-3] $corner $value]
        set current [dict get $worst $figure]
        if {$current eq "" || $value < $current} {
            dict set worst $figure $value
        }
    }
}

# ---------------------------------------------------------------- routing
# The detailed router lists what it left in its report, one entry a
# violation, and counts them in its log after each pass. Both must agree.
set drc_text [read_text [file join $reports 5_route_drc.rpt]]
set listed [regexp -all -line {^\s*violation type:} $drc_text]

set route_text [read_text [file join $logs 5_2_route.log]]
set counts [regexp -all -inline -line {Number of violations = (\d+)} $route_text]
if {[llength $counts] == 0} {
    fail "the detailed router's log has no count of violations"
}
set counted [lindex $counts end]
if {$counted != $listed} {
    fail "the router counted $counted violations but listed $listed"
}

# ---------------------------------------------------------------- figures
# The race at the enable gates is a hold check, so its slack is part of
# hold_slack_ns as well as a figure of its own.
puts [format "setup_slack_ns = %.4f"  [dict get $worst setup_slack_ns]]
puts [format "hold_slack_ns = %.4f"   [dict get $worst hold_slack_ns]]
puts [format "gating_slack_ns = %.4f" [dict get $worst gating_slack_ns]]
puts "route_violations = $counted"
