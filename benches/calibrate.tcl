# ------------------------------------------------------------------------------
# calibrate.tcl
# Calibration from reset alone, for mismatch records
# ------------------------------------------------------------------------------

foreach library {sfmeasure sfbench sfharvest} {
    source [file join [pwd] tcl $library.tcl]
}

set boards {33 {33e-6 6} 47 {47e-6 10} 500 {500e-6 25}}
set board [lindex $argv 0]
if {![dict exists $boards $board]} {
    error "calibrate: no board '$board'; use 33, 47 or 500"
}
lassign [dict get $boards $board] inductance resistance

set table [sfh::calibrate cal $inductance $resistance {}]
sfb::print cal_code [sfh::calibrated_code $table] %d
sfb::print flips [llength [sfh::flips_of $table]] %d
