# ------------------------------------------------------------------------------
# sfmeasure.test
# tcltest cases of the waveform measurements
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl sfmeasure.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc load_flips {name} {
    set table [sfm::read_table [file join $::cases $name]]
    sfm::flips [sfm::column $table time] [sfm::column $table vpn] \
        [sfm::column $table active] 0.9 1e-6
}

# A synthetic flip as lists: VPN steps from before to after in three steps.
proc synthetic_flip {t0 before after} {
    set mid1 [expr {$before + ($after - $before) / 3.0}]
    set mid2 [expr {$before + 2.0 * ($after - $before) / 3.0}]
    set time {}
    set vpn {}
    set active {}
    foreach {dt v a} [list 0 $before 0  1e-6 $before 1.8  4e-6 $mid1 1.8  4.1e-6 $mid1 0 \
                          4.2e-6 $mid1 1.8  8e-6 $mid2 1.8  8.1e-6 $mid2 0  8.2e-6 $mid2 1.8 \
                          12e-6 $after 1.8  12.1e-6 $after 0  20e-6 $after 0] {
        lappend time [expr {$t0 + $dt}]
        lappend vpn $v
        lappend active $a
    }
    list $time $vpn $active
}

# ---------------------------------------------------------------- flip efficiency
test flip-known-ratio {a flip from 4.0 V to -2.88 V is 72 percent} -body {
    set flips [load_flips flip_known.dat]
    list [llength $flips] [near [sfm::flip_efficiency [lindex $flips 0]] 72.0 1e-9]
} -result {1 1}

test flip-before-after-swapped {swapped before and after give the inverse ratio} -body {
    lassign [synthetic_flip 0 -2.88 4.0] time vpn active
    set flip [lindex [sfm::flips $time $vpn $active 0.9 1e-6] 0]
    near [sfm::flip_efficiency $flip] [expr {100.0 * 4.0 / 2.88}] 1e-9
} -result 1

test flip-sign-ignored {a rising flip is measured by magnitude} -body {
    lassign [synthetic_flip 0 -4.0 2.6] time vpn active
    set flip [lindex [sfm::flips $time $vpn $active 0.9 1e-6] 0]
    near [sfm::flip_efficiency $flip] 65.0 1e-9
} -result 1

test flip-worst-first {the worst of two flips, worse one first} -body {
    lassign [synthetic_flip 0 4.0 -2.6] t1 v1 a1
    lassign [synthetic_flip 1e-3 -4.0 2.88] t2 v2 a2
    set flips [sfm::flips [concat $t1 $t2] [concat $v1 $v2] [concat $a1 $a2] 0.9 1e-6]
    list [llength $flips] [near [sfm::worst_efficiency $flips] 65.0 1e-9]
} -result {2 1}

test flip-worst-last {the worst of two flips, worse one last} -body {
    lassign [synthetic_flip 0 4.0 -2.88] t1 v1 a1
    lassign [synthetic_flip 1e-3 -4.0 2.6] t2 v2 a2
    set flips [sfm::flips [concat $t1 $t2] [concat $v1 $v2] [concat $a1 $a2] 0.9 1e-6]
    near [sfm::worst_efficiency $flips] 65.0 1e-9
} -result 1

test flip-truncated {a waveform cut inside a step fails} -body {
    load_flips flip_truncated.dat
} -returnCodes error -match glob -result {*ends inside a flip step*}

test flip-garbled {a non-numeric field fails} -body {
    load_flips flip_garbled.dat
} -returnCodes error -match glob -result {*is not a number*}

test flip-time-falls {rows out of time order fail} -body {
    load_flips flip_time_falls.dat
} -returnCodes error -match glob -result {*time falls at*}

test flip-repeated-time {a repeated breakpoint time is read} -body {
    set flips [load_flips flip_repeated_time.dat]
    near [sfm::flip_efficiency [lindex $flips 0]] 72.0 1e-9
} -result 1

test flip-two-steps {a flip with two steps is not a triple flip} -body {
    load_flips flip_two_steps.dat
} -returnCodes error -match glob -result {*has 2 steps, expected 3*}

test flip-missing-file {a missing waveform fails} -body {
    sfm::read_table [file join $cases no_such_run.dat]
} -returnCodes error -match glob -result {*no waveform file*}

test flip-held-vpn {three enable pulses with VPN held at 2.0 V are no flip} -body {
    lassign [synthetic_flip 0 2.0 2.0] time vpn active
    llength [sfm::flips $time $vpn $active 0.9 1e-6]
} -result 0

test flip-same-sign {a flip that leaves VPN on its own side is not counted} -body {
    lassign [synthetic_flip 0 4.0 -2.6] t1 v1 a1
    lassign [synthetic_flip 1e-3 -2.6 -0.5] t2 v2 a2
    set flips [sfm::flips [concat $t1 $t2] [concat $v1 $v2] [concat $a1 $a2] 0.9 1e-6]
    list [llength $flips] [near [sfm::worst_efficiency $flips] 65.0 1e-9]
} -result {1 1}

test flip-none {no flip at all fails where a worst is asked for} -body {
    sfm::worst_efficiency {}
} -returnCodes error -match glob -result {*no flip*}

# ---------------------------------------------------------------- integrals
proc sine_wave {amplitude frequency t_end points} {
    set time {}
    set values {}
    for {set k 0} {$k <= $points} {incr k} {
        set t [expr {$t_end * $k / double($points)}]
        lappend time $t
        lappend values [expr {$amplitude * sin(2.0 * acos(-1) * $frequency * $t)}]
    }
    list $time $values
}

test charge-half-sine {a 40 uA, 50 Hz half-sine carries 2 Ip / omega} -body {
    lassign [sine_wave 40e-6 50 0.02 4000] time current
    lassign [sfm::charge $time $current 0 0.02] positive negative
    set expected [expr {2.0 * 40e-6 / (2.0 * acos(-1) * 50)}]
    list [near $positive $expected 1e-10] [near $negative $expected 1e-10]
} -result {1 1}

test charge-window-clipped {a window that starts between samples is clipped} -body {
    set time {0 1 2}
    set current {1 1 1}
    lindex [sfm::charge $time $current 0.25 1.75] 0
} -result 1.5

test charge-repeated-time {a repeated time point adds no charge} -body {
    lindex [sfm::charge {0 1 1 2} {1 1 3 3} 0 2] 0
} -result 4.0

test charge-outside {a window past the waveform fails} -body {
    sfm::charge {0 1 2} {1 1 1} 0 3
} -returnCodes error -match glob -result {*outside the waveform*}

test mean-power {mean of a constant 4 V times 10 uA is 40 uW} -body {
    set time {0 0.01 0.02}
    set power {40e-6 40e-6 40e-6}
    near [sfm::mean_value $time $power 0 0.02] 40e-6 1e-12
} -result 1

test crossings-count {a sine over 2.5 periods crosses zero 4 times inside} -body {
    lassign [sine_wave 1.0 50 0.05 5001] time values
    sfm::crossings $time $values 0.001 0.049
} -result 4

# ---------------------------------------------------------------- reverse charge
# A 40 uA, 50 Hz half-sine into CS from t = 0. The current goes on reversed
# past its zero at 10 ms until the comparator turns off at t_off; a flip
# follows from t_off + 2 us to t_off + 12 us, with the current given in
# `flip` as {time current} pairs relative to t_off. off is 1.8 V while the
# switch conducts.
proc half_cycle {t_off flip} {
    set omega [expr {2.0 * acos(-1) * 50}]
    set time {}
    set current {}
    set off {}
    for {set k 0} {$k <= 20000} {incr k} {
        set t [expr {$k * 1e-6}]
        if {$t > $t_off} {
            break
        }
        lappend time $t
        lappend current [expr {40e-6 * sin($omega * $t)}]
        lappend off 1.8
    }
    lappend time [expr {$t_off + 1e-9}]
    lappend current 0.0
    lappend off 0.0
    foreach {dt i} $flip {
        lappend time [expr {$t_off + $dt}]
        lappend current $i
        lappend off 0.0
    }
    lappend time [expr {$t_off + 20e-6}]
    lappend current 0.0
    lappend off 0.0
    list $time $current $off
}

proc half_charge {} {
    expr {2.0 * 40e-6 / (2.0 * acos(-1) * 50)}
}

test reverse-late-turn-off {current that reverses before a late turn-off is counted from its zero} -body {
    set omega [expr {2.0 * acos(-1) * 50}]
    lassign [half_cycle 0.011 {}] time current off
    set result [sfm::reverse_charge $time $current $off 0.9 0 0.01101 [half_charge]]
    set expected_reverse [expr {40e-6 / $omega * (1.0 - cos($omega * 1e-3))}]
    list [near [dict get $result reverse] $expected_reverse 2e-12] \
         [near [dict get $result delivered] [half_charge] 2e-12] \
         [near [dict get $result t_reverse] 0.01 1e-9] \
         [near [dict get $result ratio_pct] [expr {100.0 * $expected_reverse / [half_charge]}] 1e-3]
} -result {1 1 1 1}

test reverse-spike-in-flip {a forward spike inside the flip does not open the window} -body {
    # turn-off at the current zero; inside the flip a 3 mA, 1 us reverse
    # spike (1.5 nC) comes before a 3 mA forward one
    set flip {2e-6 0.0 2.5e-6 -3e-3 3e-6 0.0 6e-6 0.0 6.5e-6 3e-3 7e-6 0.0}
    lassign [half_cycle 0.01 $flip] time current off
    set result [sfm::reverse_charge $time $current $off 0.9 0 0.010012 [half_charge]]
    list [near [dict get $result reverse] 1.5e-9 1e-13] \
         [near [dict get $result delivered] [half_charge] 2e-12] \
         [near [dict get $result t_off] 0.010000001 1e-12]
} -result {1 1 1}

test reverse-forward-at-turn-off {current still forward at the edge opens the window there} -body {
    # 1 uA until the edge at 5 s, then 2 uA reversed for 1 s
    set time    {0 5 5.000001 6 6.000001 7}
    set current {1e-6 1e-6 -2e-6 -2e-6 0 0}
    set off     {1.8 0 0 0 0 0}
    set result [sfm::reverse_charge $time $current $off 0.9 0 7 5e-6]
    list [near [dict get $result t_reverse] 5.0 1e-12] \
         [near [dict get $result reverse] 2e-6 1e-11] \
         [near [dict get $result delivered] 5e-6 1e-11]
} -result {1 1 1}

test reverse-edge-is-last {an early turn-off glitch gives way to the last edge} -body {
    set time    {0 1 1.1 1.2 5 5.000001 6 7}
    set current {1e-6 1e-6 1e-6 1e-6 1e-6 -2e-6 -2e-6 0}
    set off     {1.8 1.8 0 1.8 1.8 0 0 0}
    set result [sfm::reverse_charge $time $current $off 0.9 0 7 5e-6]
    near [dict get $result t_off] 5.000001 1e-12
} -result 1

test reverse-short-delivery {a half-cycle that delivered under half the expected charge fails} -body {
    lassign [half_cycle 0.011 {}] time current off
    sfm::reverse_charge $time $current $off 0.9 0.0099 0.01101 [half_charge]
} -returnCodes error -match glob -result {*under half of*}

test reverse-none {a half-cycle without a turn-off edge fails} -body {
    sfm::reverse_charge {0 1 2} {0 1 0.5} {1.8 1.8 1.8} 0.9 0 2 0.5
} -returnCodes error -match glob -result {*no turn-off edge*}

test reverse-unequal {columns of unequal length fail} -body {
    sfm::reverse_charge {0 1 2} {0 1 0.5} {1.8 0} 0.9 0 2 0.5
} -returnCodes error -match glob -result {*unequal length*}

test half-cycle-charge {2 Ip / omega less CP dV} -body {
    near [sfm::half_cycle_charge 40e-6 50 32e-9 1.4] [expr {[half_charge] - 32e-9 * 1.4}] 1e-15
} -result 1

# ---------------------------------------------------------------- start-up
test high-windows-known {two pulses give their rise and fall} -body {
    sfm::high_windows {0 1 2 3 4 5 6} {0 1.8 1.8 0 1.8 0 0} 0.9
} -result {{1 3} {4 5}}

test high-windows-cut {a waveform that ends high fails} -body {
    sfm::high_windows {0 1 2} {0 1.8 1.8} 0.9
} -returnCodes error -match glob -result {*ends with the signal high*}

test high-windows-unequal {columns of unequal length fail} -body {
    sfm::high_windows {0 1 2} {0 1.8} 0.9
} -returnCodes error -match glob -result {*unequal length*}

proc flip_at {t} {
    dict create start $t end [expr {$t + 20e-6}] before 2.0 after -1.4
}

test late-flips-count {flips in half-cycles 2 to 5 after the first, one missed, one late} -body {
    set flips [list [flip_at 0.02690] [flip_at 0.03985] [flip_at 0.04985] [flip_at 0.07002] [flip_at 0.07985]]
    set late [sfm::late_flips $flips 0.01 2 5 0.0815 1e-3]
    lmap flip $late {format %.5f [dict get $flip start]}
} -result {0.04985 0.07002 0.07985}

test late-flips-order {the first flip sets the origin whichever flips follow} -body {
    set early [sfm::late_flips [list [flip_at 0.01985] [flip_at 0.03985]] 0.01 2 5 0.0715 1e-3]
    set later [sfm::late_flips [list [flip_at 0.02985] [flip_at 0.03985]] 0.01 2 5 0.0815 1e-3]
    list [llength $early] [llength $later]
} -result {1 0}

test late-flips-short {a waveform that stops before the last half-cycle fails} -body {
    sfm::late_flips [list [flip_at 0.02985]] 0.01 2 5 0.0790 0.5e-3
} -returnCodes error -match glob -result {*before half-cycle 5*}

test late-flips-none {no flip to count from fails} -body {
    sfm::late_flips {} 0.01 2 5 0.1 0.5e-3
} -returnCodes error -match glob -result {*no flip*}

test flip-charge-known {each flip takes the charge of its own run window, 0.15 and 0.45 nC} -body {
    set time    {0 1e-4 2e-4 3e-4 1e-3 1.1e-3 1.2e-3 1.3e-3}
    set current {0 1e-6 1e-6 0 0 3e-6 3e-6 0}
    set windows [sfm::high_windows $time {0 1.8 1.8 0 0 1.8 1.8 0} 0.9]
    set charges [sfm::flip_charge $time $current $windows [list [flip_at 1.5e-4] [flip_at 1.15e-3]]]
    list [near [lindex $charges 0] 1.5e-10 1e-16] [near [lindex $charges 1] 4.5e-10 1e-16]
} -result {1 1}

test flip-charge-outside {a flip outside every run window fails} -body {
    sfm::flip_charge {0 1 2} {0 1 0} {{0 1}} [list [flip_at 1.5]]
} -returnCodes error -match glob -result {*no run window*}

cleanupTests
