# ------------------------------------------------------------------------------
# cal_low_vs.tcl
# Calibration at 500 uH with VS held below vs_cal
# ------------------------------------------------------------------------------

foreach library {sfmeasure sfbench sfharvest} {
    source [file join [pwd] tcl $library.tcl]
}

# The node's load holds VS at the corner's supply (2.5 V here), below the
# vs_cal threshold, from reset with CB empty. The search must still run.
set table [sfh::calibrate cal 500e-6 25 {v(xtop.vs_cal)}]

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
