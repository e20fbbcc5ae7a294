# ------------------------------------------------------------------------------
# sfmerge.test
# tcltest cases of the finger merge
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl sfmerge.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# The merged device of the given name, as a dict of its parameters with its
# terminals under "terminals".
proc merged_device {netlist device} {
    foreach line [split $netlist \n] {
        if {[string match -nocase "$device *" $line]} {
            lassign [sfmerge::instance $line] name terminals found parameters
            return [dict merge $parameters [dict create terminals $terminals]]
        }
    }
    error "no $device in the netlist"
}

# Three fingers of one switch, the middle one turned round, beside a
# driver with another gate, two capacitor units and two parasitics.
set flat {* three fingers
.subckt cell a b g vdd
X0 a g b vdd sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=2 ps=6 w=10 l=0.5
X1 b g a vdd sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=6 as=3
+ ps=8 w=10 l=0.5
X2 a g b vdd sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=2 ps=6 w=10 l=0.5
X3 a b g vdd sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=10 l=0.5
X4 a b sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X5 a b sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 a b 1.5f
C1 a g 0
Cw2 b g 2e-15
.ends
}

# ---------------------------------------------------------------- counts
test merge-counts {fingers, devices, and every nonzero capacitor kept} -body {
    set result [sfmerge::merge $flat]
    list [dict get $result fingers] [dict get $result devices] \
        [dict get $result capacitors] [dict get $result zeros] \
        [near [dict get $result capacitance] 3.5e-15 1e-20]
} -result {6 3 2 1 1}

test merge-ends {devices stay inside the subcircuit} -body {
    set lines [split [dict get [sfmerge::merge $flat] netlist] \n]
    set ends [lsearch -glob $lines .ends*]
    set last [lindex [lsearch -all -glob $lines X*] end]
    expr {$last < $ends}
} -result 1

# ---------------------------------------------------------------- areas
test merge-areas {the reversed finger's areas land on its own nets} -body {
    set device [merged_device [dict get [sfmerge::merge $flat] netlist] X0]
    set count [dict get $device m]
    list [dict get $device terminals] $count [dict get $device mult] \
        [near [expr {$count * [dict get $device ad]}] 5.0 1e-9] \
        [near [expr {$count * [dict get $device as]}] 6.0 1e-9] \
        [near [expr {$count * [dict get $device pd]}] 16.0 1e-9] \
        [near [expr {$count * [dict get $device ps]}] 18.0 1e-9] \
        [dict get $device w] [dict get $device l]
} -result {{a g b vdd} 3 3 1 1 1 1 10 0.5}

test merge-capacitor {equal capacitor units become one with m} -body {
    set device [merged_device [dict get [sfmerge::merge $flat] netlist] X4]
    list [dict get $device terminals] [dict get $device m] [dict get $device w]
} -result {{a b} 2 30}

test merge-other-gate {a device on another gate stays alone} -body {
    regexp -line {^X3 a b g vdd sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=10 l=0.5$} \
        [dict get [sfmerge::merge $flat] netlist]
} -result 1

test merge-order {the same devices written in another order give the same netlist} -body {
    set shuffled {* three fingers, another order
.subckt cell a b g vdd
Cw2 b g 2e-15
X4 a b sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X3 a b g vdd sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=10 l=0.5
C7 b a 1.5f
X0 a g b vdd sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=2 ps=6 w=10 l=0.5
X5 a b sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 a g b vdd sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=2 ps=6 w=10 l=0.5
C1 a g 0
X1 b g a vdd sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=6 as=3
+ ps=8 w=10 l=0.5
.ends
}
    set one   [lrange [split [dict get [sfmerge::merge $flat] netlist] \n] 1 end]
    set other [lrange [split [dict get [sfmerge::merge $shuffled] netlist] \n] 1 end]
    expr {$one eq $other}
} -result 1

# ---------------------------------------------------------------- values
test value-suffixes {scale suffixes} -body {
    list [near [sfmerge::value 1.5f] 1.5e-15 1e-27] [near [sfmerge::value 2meg] 2e6 1e-6] \
        [near [sfmerge::value 3e-12] 3e-12 1e-24]
} -result {1 1 1}

test value-garbled {a word that is no number is an error} -body {
    sfmerge::value 1.2.3f
} -returnCodes error -match glob -result {*is not a number*}

cleanupTests
