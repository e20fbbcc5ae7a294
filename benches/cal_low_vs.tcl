# ------------------------------------------------------------------------------
# cal_low_vs.tcl
# Calibration at 500 uH with VS held below vs_cal
# ------------------------------------------------------------------------------

foreach library {sfmeasure sfbench sfharvest} {
    source [file join [pwd] tcl $library.tcl]
}

# The node's load holds VS at the corner's supply (2.5 V here), below the
# vs_cal threshold, from reset with CB empty. The search must still run.
sfb::write_deck cal "[sfb::preamble {calibration at 500 uH below vs_cal}][sfh::board 500e-6 25 0 {}][sfh::control cal 50.2e-3 {v(done) v(xtop.vs_cal)}]"
sfb::run cal
set table [sfb::table cal]

set flips [sfh::flips_of $table]
set vs_cal_seen 0
foreach level [sfm::column $table v(xtop.vs_cal)] {
    if {$level > 0.9} {
        set vs_cal_seen 1
    }
}
sfb::print flips [llength $flips] %d
sfb::print vs_cal_seen $vs_cal_seen %d
sfb::print cal_code [expr {int(round([lindex [sfm::column $table code] end]))}] %d
sfb::print cal_done [expr {[lindex [sfm::column $table v(done)] end] > 0.9 ? 1 : 0}] %d
