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

# ---------------------------------------------------------------- carried balance
test carry-known {balance and worse direction carried from one VB} -body {
    lassign [sfh::carry 2.5 -5e-4 -0.05 {80.0 79.0} {25.0 24.0}] balance worst
    list [near $balance 2.49 1e-9] [near $worst 78.76 1e-9]
} -result {1 1}

test carry-at-balance {a code already at the given VB keeps its figures} -body {
    sfh::carry 2.5 0.0 -0.05 {80.0 79.0} {25.0 24.0}
} -result {2.5 79.0}

test carry-line {the carried figure equals the line read at the balance} -body {
    set balance [sfh::balance 2.2 0.0151 2.52 -0.0012]
    lassign [sfh::carry 2.52 -0.0012 [expr {(-0.0012 - 0.0151) / 0.32}] {81.0} \
        [list [expr {(81.0 - 73.0) / 0.32}]]] carried worst
    list [near $carried $balance 1e-12] [near $worst [sfh::line_at 2.2 73.0 2.52 81.0 $balance] 1e-9]
} -result {1 1}

test carry-flat {a drift that does not change with VB fails} -body {
    sfh::carry 2.5 1e-3 0.0 {80.0} {25.0}
} -returnCodes error -match glob -result {*drift slope of zero*}

test carry-unequal {one slope for two directions fails} -body {
    sfh::carry 2.5 1e-3 -0.05 {80.0 79.0} {25.0}
} -returnCodes error -match glob -result {*2 efficiencies against 1 slopes*}

# ---------------------------------------------------------------- saved signals
test control-saves {the deck saves the waveform's signals and the probes only} -setup {
    set ::env(SIGNOFF_DIR) [makeDirectory sfharvest_control]
} -body {
    set text [sfh::control run 1e-3 {v(done) p_extra i(vitr)} -probes {v(bs0) i(vbo0)}]
    regexp -line {^save (.*)$} $text -> saves
    list [lsort [regexp -all -inline {\S+} $saves]] [regexp -line {^save all} $text]
} -cleanup {
    removeDirectory sfharvest_control
    unset ::env(SIGNOFF_DIR)
} -result {{i(vbo0) i(vhold) i(vip) i(vitr) v(bs0) v(cb_n) v(cb_p) v(co0) v(co1) v(co2) v(co3) v(co4) v(done) v(pz_n) v(pz_p) v(vsrc) v(xtop.en_sa1) v(xtop.en_sa2) v(xtop.en_sb2)} 0}

test control-lets {lets come after the analysis and before the waveform file} -setup {
    set ::env(SIGNOFF_DIR) [makeDirectory sfharvest_control]
} -body {
    set text [sfh::control run 1e-3 {p_extra} -probes {v(bs0)} -lets "let p_extra = v(bs0)\n"]
    expr {[string first "tran " $text] < [string first "let p_extra" $text] &&
          [string first "let p_extra" $text] < [string first "wrdata" $text]}
} -cleanup {
    removeDirectory sfharvest_control
    unset ::env(SIGNOFF_DIR)
} -result 1

test control-until {a stop condition comes before the analysis, and none by default} -setup {
    set ::env(SIGNOFF_DIR) [makeDirectory sfharvest_control]
} -body {
    set stopped [sfh::control run 1e-3 {} -until {v(done) > 0.9}]
    set whole [sfh::control run 1e-3 {} -step_max 50u]
    list [expr {[string first "stop when v(done) > 0.9\ntran 10n 1e-3 0 20u\n" $stopped] >= 0}] \
        [regexp {stop when} $whole] [regexp -line {^tran 10n 1e-3 0 50u$} $whole]
} -cleanup {
    removeDirectory sfharvest_control
    unset ::env(SIGNOFF_DIR)
} -result {1 0 1}

test control-unknown {an unknown option fails} -body {
    sfh::control run 1e-3 {} -stop_max 50u
} -returnCodes error -match glob -result {*unknown option -stop_max*}

cleanupTests
