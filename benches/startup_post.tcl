# ------------------------------------------------------------------------------
# startup_post.tcl
# Complete triple flips of the cold-start run
# ------------------------------------------------------------------------------

source [file join [pwd] tcl sfmeasure.tcl]

set table [sfm::read_table [file join $env(SIGNOFF_DIR) startup.dat]]
set flips [sfm::flips [sfm::column $table time] [sfm::column $table vpn] \
    [sfm::column $table active] 0.5 1e-6]
puts "triple_flips = [llength $flips]"
if {[llength $flips]} {
    puts "first_flip_ms = [format %.3f [expr {1e3 * [dict get [lindex $flips 0] start]}]]"
}
