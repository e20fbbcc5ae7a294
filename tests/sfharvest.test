# ------------------------------------------------------------------------------
# sfharvest.test
# tcltest cases of the flip-run measurements
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl sfmeasure.tcl]
source [file join $here .. tcl sfbench.tcl]
source [file join $here .. tcl sfharvest.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A table of the IP's supply current: a driver draw of 2 mA at the start of
# the flip, 1 mA delivered for 2 us in its middle, and a 5 mA delivery after
# its end that must not count.
proc supply_table {} {
    set rows {}
    foreach {t i} {0 0  1e-6 0  1.1e-6 2e-3  1.2e-6 0  4e-6 0  4.001e-6 -1e-3
                   6e-6 -1e-3  6.001e-6 0  9e-6 0  12e-6 0  12.1e-6 -5e-3  14e-6 -5e-3  15e-6 0} {
        lappend rows [list $t $i]
    }
    dict create names {time i_ip} rows $rows
}

set flip [dict create start 1e-6 end 10e-6 before 4.0 after -3.0 steps 3]

# ---------------------------------------------------------------- delivered charge
test delivered-known {charge into VS inside the flip, driver draw left out} -body {
    near [sfh::delivered [supply_table] $flip] 2e-9 0.01e-9
} -result 1

test delivered-none {a flip with no delivery} -body {
    sfh::delivered [supply_table] [dict create start 1e-6 end 3.9e-6]
} -result 0.0

test delivered-late {delivery after the flip is not counted} -body {
    near [sfh::delivered [supply_table] [dict create start 1e-6 end 12e-6]] 2e-9 0.01e-9
} -result 1

test delivered-missing {a table without the supply current fails} -body {
    sfh::delivered [dict create names {time vpn} rows {{0 0} {1 1}}] $flip
} -returnCodes error -match glob -result {*no column i_ip*}

test delivered-outside {a flip outside the waveform fails} -body {
    sfh::delivered [supply_table] [dict create start 1e-6 end 20e-6]
} -returnCodes error -match glob -result {*outside the waveform*}

# ---------------------------------------------------------------- balance and lines
test balance-known {zero of a drift linear in VB} -body {
    near [sfh::balance 2.2 1e-3 2.52 -3e-3] 2.28 1e-9
} -result 1

test balance-swapped {the same two points in the other order} -body {
    near [sfh::balance 2.52 -3e-3 2.2 1e-3] 2.28 1e-9
} -result 1

test balance-flat {equal drifts have no zero} -body {
    sfh::balance 2.2 1e-3 2.52 1e-3
} -returnCodes error -match glob -result {*equal CB drift*}

test line-known {efficiency read at the balance} -body {
    near [sfh::line_at 2.2 70.0 2.52 74.0 2.36] 72.0 1e-9
} -result 1

test line-swapped {the same line from its other end} -body {
    near [sfh::line_at 2.52 74.0 2.2 70.0 2.36] 72.0 1e-9
} -result 1

test line-vertical {two points at one VB fail} -body {
    sfh::line_at 2.2 70.0 2.2 74.0 2.36
} -returnCodes error -match glob -result {*no line*}

cleanupTests
