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

# A sweep costs about 60 CPU minutes a corner, and CI must stay within its
# time, so the sweeps run at the typical corner only; the rows stay open at
# the other corners and say so.
if {[sfb::env SIGNOFF_CORNER] ne "tt"} {
    error "sweep: not run at [sfb::env SIGNOFF_CORNER]; the 32-code sweeps run at tt only to keep CI within its time"
}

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

# ---------------------------------------------------------------- all codes at the calibrated balance
# Every fixed-code run restarts 1 ms before the last calibration flip; the
# balances also use the rising flip before it.
set saved [sfh::saved_state $table [lindex $cal_flips end]]
set saved_pair [list [sfh::saved_state $table [lindex $cal_flips end-1]] $saved]
set vb_cal [dict get [sfh::balances sweep $inductance $resistance $saved_pair $cal_code] $cal_code]
sfb::print cb_balance_v $vb_cal

set names {}
for {set code 0} {$code < 32} {incr code} {
    set name [format code%02d $code]
    sfh::restart_deck $name $inductance $resistance $saved $code $vb_cal "sweep $board uH code $code"
    lappend names $name
}
sfb::run $names
set efficiency {}
for {set code 0} {$code < 32} {incr code} {
    lassign [sfh::single_flip [format code%02d $code]] run_table flip
    dict set efficiency $code [sfm::flip_efficiency $flip]
}
set cal_eff [dict get $efficiency $cal_code]

# ---------------------------------------------------------------- three best at their own balance
set ranked [lsort -real -decreasing -stride 2 -index 1 $efficiency]
set best_codes {}
foreach {code eff} [lrange $ranked 0 5] {
    lappend best_codes $code
}
set own_balance [sfh::balances best $inductance $resistance $saved_pair $best_codes]
set names {}
foreach code $best_codes {
    set name [format best_c%02d $code]
    sfh::restart_deck $name $inductance $resistance $saved $code [dict get $own_balance $code] \
        "sweep $board uH code $code at its own balance"
    lappend names $name
}
sfb::run $names
set best_eff {}
set best_code {}
foreach code $best_codes {
    lassign [sfh::single_flip [format best_c%02d $code]] run_table flip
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
