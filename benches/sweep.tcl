# ------------------------------------------------------------------------------
# sweep.tcl
# Calibrated code against the best fixed code
# ------------------------------------------------------------------------------

foreach library {sfmeasure sfbench sfharvest} {
    source [file join [pwd] tcl $library.tcl]
}

# sweep.tcl 33, 47 or 500, then "local" (the sign-off search) or "full"
set boards {33 {33e-6 6} 47 {47e-6 10} 500 {500e-6 25}}
lassign $argv board mode
if {![dict exists $boards $board] || $mode ni {local full}} {
    error "sweep: usage: sweep.tcl 33|47|500 local|full"
}
lassign [dict get $boards $board] inductance resistance

# ---------------------------------------------------------------- calibration from reset
set table [sfh::calibrate cal $inductance $resistance {}]
set cal_code [sfh::calibrated_code $table]
# With CB empty the first search flips may leave VPN on its own side, and
# such a flip is no flip; the restarts need the last two.
set cal_flips [sfh::flips_of $table]
if {[llength $cal_flips] < 2} {
    error "sweep: [llength $cal_flips] flips in the calibration run"
}
sfb::print cal_code $cal_code %d

# Fixed-code runs restart 1 ms before the last two calibration flips, a
# rising and a falling one.
set saved_pair [list [sfh::saved_state $table [lindex $cal_flips end-1]] \
    [sfh::saved_state $table [lindex $cal_flips end]]]

# ---------------------------------------------------------------- candidate codes
# The full sweep ranks all 32 codes by one falling flip each at the
# calibrated code's balance, then judges the three best at their own. The
# sign-off search judges the calibrated code and its two neighbours, and
# walks on while the best clean code lies at an edge, at most three codes.
# The search carries each neighbour to its own balance along the calibrated
# code's lines, from one restart a saved state at the calibrated balance.
proc in_range {codes} {
    set kept {}
    foreach code $codes {
        if {$code >= 0 && $code <= 31 && $code ni $kept} {
            lappend kept $code
        }
    }
    return $kept
}

set results [sfh::evaluate cal_code $inductance $resistance $saved_pair $cal_code]
set cal [dict get $results $cal_code]
if {![dict get $cal clean]} {
    error "sweep: the calibrated code's flips deliver [format %.3g [dict get $cal delivered]] C into VS"
}
sfb::print cb_balance_v [dict get $cal balance]

if {$mode eq "full"} {
    set names {}
    for {set code 0} {$code < 32} {incr code} {
        set name [format rank_c%02d $code]
        sfh::restart_deck $name $inductance $resistance [lindex $saved_pair 1] $code \
            [dict get $cal balance] "sweep $board uH code $code at the calibrated balance"
        lappend names $name
    }
    sfb::run $names
    set ranking {}
    # A code far from the right one may leave VPN on its own side: no flip,
    # so nothing to rank.
    for {set code 0} {$code < 32} {incr code} {
        if {[catch {sfh::single_flip [format rank_c%02d $code]} found]} {
            if {![string match "*shows 0 flips*" $found]} {
                error $found
            }
            sfb::print [format rank_noflip_c%02d $code] 1 %d
            continue
        }
        lassign $found run_table flip
        set delivered [sfh::delivered $run_table $flip]
        set efficiency [sfm::flip_efficiency $flip]
        if {$delivered <= $sfh::conduction_limit} {
            sfb::print [format rank_eff_c%02d $code] $efficiency
            lappend ranking $code $efficiency
        } else {
            sfb::print [format rank_refused_c%02d $code] $delivered
        }
    }
    set candidates {}
    foreach {code efficiency} [lrange [lsort -real -decreasing -stride 2 -index 1 $ranking] 0 5] {
        lappend candidates $code
    }
    set candidates [in_range [lrange [lsearch -all -inline -not -exact $candidates $cal_code] 0 2]]
    set results [dict merge $results [sfh::evaluate best $inductance $resistance $saved_pair $candidates]]
} else {
    set results [dict merge $results [sfh::evaluate_near near $inductance $resistance $saved_pair \
        [in_range [list [expr {$cal_code - 1}] [expr {$cal_code + 1}]]] $cal]]
    for {set walk 0} {$walk < 3} {incr walk} {
        set best_code {}
        dict for {code result} $results {
            if {[dict get $result clean] && ($best_code eq {} ||
                [dict get $result efficiency] > [dict get $results $best_code efficiency])} {
                set best_code $code
            }
        }
        set judged [lsort -integer [dict keys $results]]
        if {$best_code == [lindex $judged 0] && $best_code > 0} {
            set next [expr {$best_code - 1}]
        } elseif {$best_code == [lindex $judged end] && $best_code < 31} {
            set next [expr {$best_code + 1}]
        } else {
            break
        }
        set results [dict merge $results [sfh::evaluate_near walk$walk $inductance $resistance \
            $saved_pair $next $cal]]
    }
}

# ---------------------------------------------------------------- best clean code
set best_code {}
set refused 0
foreach code [lsort -integer [dict keys $results]] {
    set result [dict get $results $code]
    puts "judged code [format %2d $code]: [format %.2f [dict get $result efficiency]] %\
        at CB [format %.3f [dict get $result balance]] V, delivered [format %.3g [dict get $result delivered]] C"
    if {![dict get $result clean]} {
        incr refused
        continue
    }
    if {$best_code eq {} || [dict get $result efficiency] > [dict get $results $best_code efficiency]} {
        set best_code $code
    }
}
set best_eff [dict get $results $best_code efficiency]
set cal_eff  [dict get $cal efficiency]

sfb::print codes_judged [dict size $results] %d
sfb::print codes_refused $refused %d
sfb::print best_code $best_code %d
sfb::print best_eff_pct $best_eff
sfb::print cal_eff_pct $cal_eff
sfb::print gap_pts [expr {$best_eff - $cal_eff}]
