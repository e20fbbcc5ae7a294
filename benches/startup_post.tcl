# ------------------------------------------------------------------------------
# startup_post.tcl
# Flips of the cold-start run and the charge each draws
# ------------------------------------------------------------------------------

source [file join [pwd] tcl sfmeasure.tcl]

set table [sfm::read_table [file join $env(SIGNOFF_DIR) startup.dat]]
set time [sfm::column $table time]
set flips [sfm::flips $time [sfm::column $table vpn] [sfm::column $table active] 0.5 1e-6]
puts "triple_flips = [llength $flips]"
if {[llength $flips] == 0} {
    exit 0
}
puts "first_flip_ms = [format %.3f [expr {1e3 * [dict get [lindex $flips 0] start]}]]"

# flips in the last four of the five half-cycles after the first
set late [sfm::late_flips $flips 10e-3 2 5 [lindex $time end] 1e-3]
puts "late_flips = [llength $late]"

# Charge drawn from VS by each flip, its wait and its blanking. Until the
# deck's t_release (25 ms) the bench pushes every level-shifter latch set,
# and the drivers then draw about 1 uA against it, so only the flips after
# it are the interface's own.
set t_release 25e-3
set own {}
foreach flip $flips {
    if {[dict get $flip start] > $t_release} {
        lappend own $flip
    }
}
if {[llength $own] == 0} {
    error "startup: no flip after the latches are released at $t_release s"
}
set windows [sfm::high_windows $time [sfm::column $table v(xtop.run)] 0.9]
set charges [sfm::flip_charge $time [sfm::column $table i(vip)] $windows $own]
set worst 0.0
foreach flip $own charge $charges {
    set vs [sfm::mean_value $time [sfm::column $table v(vs)] [dict get $flip start] [dict get $flip end]]
    puts [format "flip at %.3f ms, VS %.3f V: %.3f nC" [expr {1e3 * [dict get $flip start]}] $vs [expr {1e9 * $charge}]]
    set worst [expr {max($worst, $charge)}]
}
puts "flip_charge_nc = [format %.4f [expr {1e9 * $worst}]]"
