# ------------------------------------------------------------------------------
# reverse_post.tcl
# Reverse-charge ratio of the measured half-cycle
# ------------------------------------------------------------------------------

source [file join [pwd] tcl sfmeasure.tcl]

set table [sfm::read_table [file join $env(SIGNOFF_DIR) reverse.dat]]
set time  [sfm::column $table time]
set flips [sfm::flips $time [sfm::column $table vpn] [sfm::column $table active] 0.5 1e-6]
if {[llength $flips] != 1} {
    error "reverse: [llength $flips] flips, expected the falling one"
}

# from the start of the half-cycle through the end of its flip
set t_begin [lindex $time 0]
set t_end   [expr {[dict get [lindex $flips 0] end] + 1e-6}]
set result  [sfm::reverse_charge $time [sfm::column $table i_store] $t_begin $t_end]

puts "delivered_nc = [format %.4g [expr {1e9 * [dict get $result delivered]}]]"
puts "reverse_nc = [format %.4g [expr {1e9 * [dict get $result reverse]}]]"
puts "ratio_pct = [format %.4g [dict get $result ratio_pct]]"
