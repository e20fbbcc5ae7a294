# ------------------------------------------------------------------------------
# sfparams.test
# tcltest cases of the model-parameter measurements
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl sfmeasure.tcl]
source [file join $here .. tcl sfbench.tcl]
source [file join $here .. tcl sfmodel.tcl]
source [file join $here .. tcl sfparams.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A table from column names and rows
proc table_of {names rows} {
    dict create names $names rows $rows
}

# ---------------------------------------------------------------- crossings
test edges-rise {a rise through 0.9 V interpolated between samples} -body {
    set edges [sfp::edges {0 1 2 3} {0 0 1.8 1.8} 0.9 rise]
    list [llength $edges] [near [lindex $edges 0] 1.5 1e-12]
} -result {1 1}

test edges-fall-not-rise {a fall is not a rise, and the other way round} -body {
    list [sfp::edges {0 1 2 3} {1.8 1.8 0 0} 0.9 rise] \
         [near [lindex [sfp::edges {0 1 2 3} {1.8 1.8 0 0} 0.9 fall] 0] 1.5 1e-12]
} -result {{} 1}

test edges-unequal {columns of unequal length fail} -body {
    sfp::edges {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*unequal*}

test edges-direction {an unknown direction fails} -body {
    sfp::edges {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

test interpolate-known {a value between samples} -body {
    near [sfp::interpolate {0 1 2} {0 10 30} 1.5] 20.0 1e-12
} -result 1

test interpolate-repeated {a repeated time point gives the first value there} -body {
    sfp::interpolate {0 1 1 2} {0 10 20 30} 1
} -result 10

test interpolate-ends {both ends of the waveform} -body {
    list [sfp::interpolate {0 1 2} {5 10 30} 0] [sfp::interpolate {0 1 2} {5 10 30} 2]
} -result {5 30}

test interpolate-outside {a time past the end fails} -body {
    sfp::interpolate {0 1 2} {0 10 30} 2.5
} -returnCodes error -match glob -result {*outside*}

# ---------------------------------------------------------------- switch path
# Three switches carrying 40 mA at the peak (t = 2), with 0.04, 0.08 and
# 0.12 V across them: 6 ohm. Elsewhere the drops would give other values.
proc path_table {sign} {
    set rows {}
    foreach {t i} {0 0  1 0.02  2 0.04  3 0.03  4 0} {
        set i [expr {$sign * $i}]
        set r [expr {$t == 2 ? 6.0 : 9.0}]
        set d1 [expr {$i * $r / 6.0}]
        set d2 [expr {2.0 * $i * $r / 6.0}]
        set d3 [expr {3.0 * $i * $r / 6.0}]
        lappend rows [list $t $i $d1 0.0 $d2 0.0 [expr {2.0 + $d3}] 2.0]
    }
    table_of {time i_l a1 a2 b1 b2 c1 c2} $rows
}
set pairs {{a1 a2} {b1 b2} {c1 c2}}

test path-known {6 ohm read at the current peak} -body {
    set path [sfp::path_resistance [path_table 1] i_l $pairs 0.5 3.5]
    list [near [dict get $path resistance] 6.0 1e-9] [dict get $path time]
} -result {1 2}

test path-negative-current {a path carrying negative current along reversed drops} -body {
    near [dict get [sfp::path_resistance [path_table -1] i_l $pairs 0.5 3.5] resistance] 6.0 1e-9
} -result 1

test path-swapped-pairs {pairs taken against the current give no resistance} -body {
    sfp::path_resistance [path_table 1] i_l {{a2 a1} {b2 b1} {c2 c1}} 0.5 3.5
} -returnCodes error -match glob -result {*drops*}

test path-no-current {a window without current fails} -body {
    sfp::path_resistance [path_table 1] i_l $pairs 3.9 4.0
} -returnCodes error -match glob -result {*no current*}

# ---------------------------------------------------------------- timer
# run rises at 0 and the wait ends at 10 us; ticks are high for 100 ns and
# the three steps that follow last 4, 5 and 6 us. Every edge takes 1 ns.
proc tick_wave {} {
    set time {0}
    set tick {0}
    set t 10e-6
    foreach width {4e-6 5e-6 6e-6} {
        lappend time $t [expr {$t + 1e-9}] [expr {$t + 100e-9}] [expr {$t + 101e-9}]
        lappend tick 0 1.8 1.8 0
        set t [expr {$t + 100e-9 + $width}]
    }
    lappend time $t [expr {$t + 1e-9}] [expr {$t + 2e-6}]
    lappend tick 0 1.8 1.8
    list $time $tick
}

test timer-known {step widths and dead times} -body {
    lassign [tick_wave] time tick
    set result {}
    foreach period [sfp::timer_periods $time $tick 0.9 0] {
        lassign $period start width dead
        lappend result [format %.4f [expr {1e6 * $width}]] [format %.4f [expr {1e9 * $dead}]]
    }
    set result
} -result {4.0000 100.0000 5.0000 100.0000 6.0000 100.0000}

test timer-first-start {the first period starts at the first tick fall} -body {
    lassign [tick_wave] time tick
    near [lindex [sfp::timer_periods $time $tick 0.9 0] 0 0] 10.1005e-6 1e-12
} -result 1

test timer-after-t0 {ticks before t0 are left out} -body {
    lassign [tick_wave] time tick
    set periods [sfp::timer_periods $time $tick 0.9 12e-6]
    list [llength $periods] [format %.4f [expr {1e6 * [lindex $periods 0 1]}]]
} -result {2 5.0000}

test timer-truncated {a waveform cut inside a period gives no period for it} -body {
    lassign [tick_wave] time tick
    llength [sfp::timer_periods [lrange $time 0 end-3] [lrange $tick 0 end-3] 0.9 0]
} -result 2

test timer-still {a tick that never rises gives no period} -body {
    sfp::timer_periods {0 1e-6 2e-6} {0 0 0} 0.9 0
} -result {}

test timer-inverted {an inverted tick gives the dead times as widths} -body {
    lassign [tick_wave] time tick
    set inverted {}
    foreach v $tick {
        lappend inverted [expr {1.8 - $v}]
    }
    format %.4f [expr {1e9 * [lindex [sfp::timer_periods $time $inverted 0.9 0] 0 1]}]
} -result 100.0000

# ---------------------------------------------------------------- comparator offset
# A triangle from -20 to +20 mV and back; the output rises at +1.5 mV and
# falls at -0.5 mV: the offset is +0.5 mV.
proc triangle {up down} {
    set time {}
    set input {}
    set output {}
    for {set k 0} {$k <= 800} {incr k} {
        set t [expr {$k * 1e-6}]
        set v [expr {$k <= 400 ? -20e-3 + 0.1e-3 * $k : 20e-3 - 0.1e-3 * ($k - 400)}]
        if {$k <= 400} {
            set high [expr {$v >= $up}]
        } else {
            set high [expr {$v > $down}]
        }
        lappend time $t
        lappend input $v
        lappend output [expr {$high ? 1.8 : 0.0}]
    }
    list $time $input $output
}

test offset-known {mean of the two trip points} -body {
    lassign [triangle 1.5e-3 -0.5e-3] time input output
    near [sfp::trip_offset $time $input $output 0.9 0 800e-6] 0.5e-3 0.1e-3
} -result 1

test offset-sign {a comparator tripping below zero has a negative offset} -body {
    lassign [triangle -1.5e-3 -2.5e-3] time input output
    near [sfp::trip_offset $time $input $output 0.9 0 800e-6] -2.0e-3 0.1e-3
} -result 1

test offset-never-falls {an output that never falls fails} -body {
    lassign [triangle 1.5e-3 -30e-3] time input output
    sfp::trip_offset $time $input $output 0.9 0 800e-6
} -returnCodes error -match glob -result {*expected once each*}

# ---------------------------------------------------------------- rectifier
# Pass current falling at 10 nA/us from 30 uA through 3 kohm, 25 uA at the
# source peak (500 us). The gate snaps off at 2600 us, after the sample at
# 2595 us where 4.05 uA still flows, and the off edge crosses 0.9 V at
# 2617.5 us.
proc rect_table {} {
    set rows {}
    for {set k 0} {$k <= 2700} {incr k 5} {
        set t [expr {$k * 1e-6}]
        set i [expr {$k >= 2600 ? 0.0 : 30e-6 - 10e-9 * $k}]
        set gate [expr {$k >= 2600 ? 4.0 : 0.0}]
        set off [expr {$k >= 2620 ? 0.0 : 1.8}]
        lappend rows [list $t 4.0 $i [expr {3e3 * $i}] $gate $off 4.0]
    }
    table_of {time vpn i_pass drop gate off vs_level} $rows
}

test turnoff-known {threshold, delay and pass resistance} -body {
    set result [sfp::turn_off [rect_table] 500e-6]
    list [near [dict get $result threshold] 4.05e-6 1e-12] \
         [near [dict get $result delay] 22.5e-6 1e-12] \
         [near [dict get $result r_pass] 3e3 1e-6] \
         [near [dict get $result i_peak] 25e-6 1e-12]
} -result {1 1 1 1}

test turnoff-no-edge {a switch that never turns off fails} -body {
    set table [rect_table]
    set rows {}
    foreach row [dict get $table rows] {
        lappend rows [lreplace $row 5 5 1.8]
    }
    sfp::turn_off [table_of [dict get $table names] $rows] 500e-6
} -returnCodes error -match glob -result {*never turned off*}

test turnoff-reverse {a reversed pass current fails} -body {
    set table [rect_table]
    set rows {}
    foreach row [dict get $table rows] {
        lappend rows [lreplace $row 2 3 [expr {-[lindex $row 2]}] [expr {-[lindex $row 3]}]]
    }
    sfp::turn_off [table_of [dict get $table names] $rows] 500e-6
} -returnCodes error -match glob -result {*not forward*}

test turnoff-gate-off {a gate that never turned the switch on fails} -body {
    set table [rect_table]
    set rows {}
    foreach row [dict get $table rows] {
        lappend rows [lreplace $row 4 4 4.0]
    }
    sfp::turn_off [table_of [dict get $table names] $rows] 500e-6
} -returnCodes error -match glob -result {*was not on*}

# VP - VS rising at 1 mV/us from -20 mV; the gate falls from 4 V between
# the samples at 60 and 61 us, where the drop has reached 40 mV.
proc turn_on_table {} {
    set rows {}
    for {set k 0} {$k <= 100} {incr k} {
        set drop [expr {-20e-3 + 1e-3 * $k}]
        set gate [expr {$k <= 60 ? 4.0 : 0.0}]
        lappend rows [list [expr {$k * 1e-6}] 4.0 0.0 $drop $gate 1.8 4.0]
    }
    table_of {time vpn i_pass drop gate off vs_level} $rows
}

test turnon-known {the drop at the last sample with the gate off} -body {
    near [sfp::turn_on [turn_on_table] 90e-6] 40e-3 1e-12
} -result 1

test turnon-after-peak {a turn-on after the source peak does not count} -body {
    sfp::turn_on [turn_on_table] 50e-6
} -returnCodes error -match glob -result {*never turned on*}

# ---------------------------------------------------------------- bridge
test bridge-half {half the pair's drop, sorted, up to 2 V} -body {
    set volts {}
    set amps {}
    for {set k 44} {$k >= -2} {incr k -1} {
        lappend volts [expr {0.1 * $k}]
        lappend amps [expr {1e-6 * $k}]
    }
    set points [sfp::bridge_points $volts $amps 2.0]
    list [llength $points] [near [lindex $points 0 0] 0.0 1e-12] \
         [near [lindex $points end 0] 2.0 1e-9] [near [lindex $points end 1] 40e-6 1e-12]
} -result {41 1 1 1}

test bridge-short {a sweep that stops under 2 V fails} -body {
    set volts {}
    set amps {}
    for {set k 0} {$k <= 30} {incr k} {
        lappend volts [expr {0.1 * $k}]
        lappend amps 1e-6
    }
    sfp::bridge_points $volts $amps 2.0
} -returnCodes error -match glob -result {*points up to*}

# ---------------------------------------------------------------- parameter file
proc full_params {} {
    set widths {}
    for {set code 0} {$code < 32} {incr code} {
        lappend widths [expr {18e-6 * 4.5 / (4.5 + $code)}]
    }
    set bridge {}
    for {set k 0} {$k <= 20} {incr k} {
        lappend bridge [list [expr {0.1 * $k}] [expr {1e-9 * exp($k)}]]
    }
    dict create corner tt vs_hold 4.0 r_a 20.0 r_b 21.0 r_z 14.0 r_pass 3000.0 \
        t_off_delay 10e-6 i_off_threshold 2e-6 v_turn_on 40e-3 t_dead 100e-9 v_res_offset -0.5e-3 \
        i_quiescent 0.2e-6 width_search $widths width_run $widths bridge_iv $bridge
}

test params-written {one line a scalar, 64 widths and the bridge points} -setup {
    set path [makeFile {} params_written.txt]
} -body {
    sfp::write_params $path [full_params]
    set handle [open $path r]
    set lines {}
    foreach line [split [read $handle] "\n"] {
        if {$line ne {} && ![string match #* $line]} {
            lappend lines $line
        }
    }
    close $handle
    list [llength $lines] [lindex $lines 0] [lindex [lsearch -inline $lines width_run_31*] 0] \
         [llength [lsearch -all $lines bridge_iv*]] [lindex [lsearch -inline $lines r_a*] 1]
} -cleanup {
    removeFile params_written.txt
} -result {97 {corner             tt} width_run_31 21 2.000000e+01}

test params-missing {a parameter not measured fails} -body {
    sfp::write_params [file join [temporaryDirectory] never.txt] [dict remove [full_params] r_z]
} -returnCodes error -match glob -result {*r_z was not measured*}

test params-widths {a short list of widths fails} -body {
    set params [full_params]
    dict set params width_run [lrange [dict get $params width_run] 0 30]
    sfp::write_params [file join [temporaryDirectory] never.txt] $params
} -returnCodes error -match glob -result {*31 widths*}

# ---------------------------------------------------------------- model output
test finite-known {finite figures pass through} -body {
    sfp::check_finite {power_ratio 7.25 cal_code 17} {power_ratio cal_code}
} -result {power_ratio 7.25 cal_code 17}

test finite-nan {a figure that is not a number fails} -body {
    sfp::check_finite {power_ratio NaN} {power_ratio}
} -returnCodes error -match glob -result {*power_ratio = NaN*}

test finite-inf {an infinite figure fails} -body {
    sfp::check_finite {power_ratio 7.0 flip_eff_pct -Inf} {power_ratio flip_eff_pct}
} -returnCodes error -match glob -result {*flip_eff_pct = -Inf*}

cleanupTests
