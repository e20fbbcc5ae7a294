# ------------------------------------------------------------------------------
# reverse_post.tcl
# Reverse-charge ratio of the measured half-cycle
# ------------------------------------------------------------------------------

source [file join [pwd] tcl sfmeasure.tcl]

set ip        40e-6
set frequency 50.0
set cp        32e-9

set table  [sfm::read_table [file join $env(SIGNOFF_DIR) reverse.dat]]
set time   [sfm::column $table time]
set vpn    [sfm::column $table vpn]
set flips  [sfm::flips $time $vpn [sfm::column $table active] 0.5 1e-6]

proc value_at {time values t} {
    foreach ti $time vi $values {
        if {$ti >= $t} {
            return $vi
        }
    }
    error "reverse: no value at $t s"
}

# ---------------------------------------------------------------- measured flip
# The last flip is the measured one, the one before it ends the search, and
# the calibration must be done between the two.
if {[llength $flips] < 2} {
    error "reverse: [llength $flips] flips, expected the search flips and the measured one"
}
set measured [lindex $flips end]
set previous [lindex $flips end-1]
set t_begin  [expr {[dict get $previous end] + 1e-6}]
set t_end    [expr {[dict get $measured end] + 1e-6}]
set gap      [expr {[dict get $measured start] - $t_begin}]
if {$gap < 0.4 / $frequency} {
    error "reverse: the measured flip follows the previous one after [format %.3g $gap] s, not a half-cycle"
}
if {[value_at $time [sfm::column $table done] [dict get $previous end]] < 0.9} {
    error "reverse: calibration not done before the measured flip"
}
set code [expr {int(round([value_at $time [sfm::column $table code] [dict get $measured start]]))}]

# a rising flip ends the negative half, where the N side conducts
if {[dict get $measured before] > 0} {
    set sign 1.0
    set off  [sfm::column $table off_p]
} else {
    set sign -1.0
    set off  [sfm::column $table off_n]
}

# ---------------------------------------------------------------- charge
set vs     [value_at $time [sfm::column $table vs] [dict get $measured start]]
set dv     [expr {$vs - $sign * [value_at $time $vpn $t_begin]}]
set floor  [sfm::half_cycle_charge $ip $frequency $cp $dv]
set result [sfm::reverse_charge $time [sfm::column $table i_store] $off 0.9 $t_begin $t_end $floor]

puts "cal_code = $code"
puts "expected_nc = [format %.4g [expr {1e9 * $floor}]]"
puts "delivered_nc = [format %.4g [expr {1e9 * [dict get $result delivered]}]]"
puts "reverse_nc = [format %.4g [expr {1e9 * [dict get $result reverse]}]]"
puts "ratio_pct = [format %.4g [dict get $result ratio_pct]]"
