# ------------------------------------------------------------------------------
# sweep.tcl
# Calibrated code against the best of all 32 fixed codes
# ------------------------------------------------------------------------------

foreach library {sfmeasure sfbench sfharvest} {
    source [file join [pwd] tcl $library.tcl]
}

# board: sweep.tcl 33 or sweep.tcl 500
set boards {33 {33e-6 6} 500 {500e-6 25}}
set board [lindex $argv 0]
if {![dict exists $boards $board]} {
    error "sweep: no board '$board'; use 33 or 500"
}
lassign [dict get $boards $board] inductance resistance
set vs [sfb::env SIGNOFF_VDD]
set sfb::jobs_max 4

# ---------------------------------------------------------------- calibration from reset
sfb::write_deck cal "[sfb::preamble "sweep $board uH calibration"][sfh::board $inductance $resistance 0 {}][sfh::control cal 50.2e-3 {v(done)}]"
sfb::run cal
set table [sfb::table cal]
if {[lindex [sfm::column $table v(done)] end] < 0.9} {
    error "sweep: calibration not finished after five flips"
}
set cal_code [expr {int(round([lindex [sfm::column $table code] end]))}]
set cal_flips [sfh::flips_of $table]
if {[llength $cal_flips] < 5} {
    error "sweep: [llength $cal_flips] flips in the calibration run"
}
sfb::print cal_code $cal_code %d

# ---------------------------------------------------------------- saved state
# Every fixed-code run restarts 1 ms before the last turn-off of the
# calibration run, with the source at the same phase.
set t_save  [expr {[dict get [lindex $cal_flips end] start] - 1e-3}]
set saved   [dict create vpn [sfh::value_at $table vpn $t_save]]
set phase   [expr {fmod(360.0 * $sfh::frequency * $t_save, 360.0)}]

proc restart_deck {name code vb} {
    global inductance resistance saved phase board
    set text [sfb::preamble "sweep $board uH code $code from CB $vb V"]
    append text [sfh::board $inductance $resistance $vb $code [list [dict get $saved vpn] $phase]]
    append text [sfh::control $name 1.5e-3 {}]
    sfb::write_deck $name $text
}

proc flip_of {name} {
    set table [sfb::table $name]
    set flips [sfh::flips_of $table]
    if {[llength $flips] != 1} {
        error "sweep: $name shows [llength $flips] flips, expected 1"
    }
    list $table [lindex $flips 0]
}

# CB balance of a code from two restarts at 0.55 and 0.63 of VS
proc balances {codes} {
    global vs
    set names {}
    foreach code $codes {
        foreach {tag fraction} {low 0.55 high 0.63} {
            set name [format bal_c%02d_%s $code $tag]
            restart_deck $name $code [expr {$fraction * $vs}]
            lappend names $name
        }
    }
    sfb::run $names
    set result {}
    foreach code $codes {
        set drift {}
        foreach tag {low high} {
            lassign [flip_of [format bal_c%02d_%s $code $tag]] table flip
            lappend drift [sfh::drift $table $flip]
        }
        dict set result $code [sfh::balance [expr {0.55 * $vs}] [lindex $drift 0] \
            [expr {0.63 * $vs}] [lindex $drift 1]]
    }
    return $result
}

# ---------------------------------------------------------------- all codes at the calibrated balance
set vb_cal [dict get [balances $cal_code] $cal_code]
sfb::print cb_balance_v $vb_cal
set names {}
for {set code 0} {$code < 32} {incr code} {
    set name [format code%02d $code]
    restart_deck $name $code $vb_cal
    lappend names $name
}
sfb::run $names
set efficiency {}
for {set code 0} {$code < 32} {incr code} {
    lassign [flip_of [format code%02d $code]] table flip
    dict set efficiency $code [sfm::flip_efficiency $flip]
}
set cal_eff [dict get $efficiency $cal_code]

# ---------------------------------------------------------------- three best at their own balance
set ranked [lsort -real -decreasing -stride 2 -index 1 $efficiency]
set best_codes {}
foreach {code eff} [lrange $ranked 0 5] {
    lappend best_codes $code
}
set own_balance [balances $best_codes]
set names {}
foreach code $best_codes {
    set name [format best_c%02d $code]
    restart_deck $name $code [dict get $own_balance $code]
    lappend names $name
}
sfb::run $names
set best_eff {}
set best_code {}
foreach code $best_codes {
    lassign [flip_of [format best_c%02d $code]] table flip
    set eff [sfm::flip_efficiency $flip]
    if {$code == $cal_code} {
        set cal_eff $eff
    }
    if {$best_eff eq {} || $eff > $best_eff} {
        set best_eff $eff
        set best_code $code
    }
}

sfb::print best_code $best_code %d
sfb::print best_eff_pct $best_eff
sfb::print cal_eff_pct $cal_eff
sfb::print gap_pts [expr {$best_eff - $cal_eff}]
