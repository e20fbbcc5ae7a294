# ------------------------------------------------------------------------------
# sfmerge.tcl
# Parallel fingers of an extracted netlist merged
# ------------------------------------------------------------------------------

package provide sfmerge 1.0

namespace eval sfmerge {
    namespace export merge value

    # averaged over a group; every other parameter must be equal to merge
    variable averaged {w ad as pd ps}
    variable swapped  {ad as pd ps}
}

# ---------------------------------------------------------------- values
# A SPICE number with an optional scale suffix.
proc sfmerge::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set lower [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $lower -> number suffix]} {
        error "sfmerge: $text is not a number"
    }
    foreach {name scale} $scales {
        if {[string match ${name}* $suffix]} { return [expr {$number * $scale}] }
    }
    if {$suffix ne ""} { error "sfmerge: $text has an unknown suffix" }
    return [expr {double($number)}]
}

# ---------------------------------------------------------------- lines
# Continuation lines are joined to the line they continue.
proc sfmerge::lines {text} {
    set result {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $result]} {
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# An instance line as its name, terminals, model and parameters.
proc sfmerge::instance {line} {
    set words [regexp -all -inline {\S+} $line]
    set positional {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] > 0} {
            lassign [split $word =] key text
            dict set parameters [string tolower $key] $text
        } else {
            lappend positional $word
        }
    }
    if {[llength $positional] < 3} { error "sfmerge: no terminals in '$line'" }
    return [list [lindex $words 0] [lrange $positional 0 end-1] [lindex $positional end] $parameters]
}

# ---------------------------------------------------------------- merge
# A MOS group shares model, gate, bulk, the unordered pair of source and drain,
# and every parameter but the averaged ones. A finger turned the other way
# round has its drain and source areas swapped before averaging, so that each
# net's junction area adds up exactly. Other kit devices merge only when
# their terminals and parameters are all equal. Returns the netlist and
# its counts.
proc sfmerge::merge {text} {
    variable averaged
    variable swapped

    set output {}
    set groups {}
    set order {}
    set fingers 0
    set capacitors 0
    set zeros 0
    set capacitance 0.0
    set wiring {}

    foreach line [lines $text] {
        set first [string index [string trimleft $line] 0]
        if {[string tolower $first] eq "c"} {
            set words [regexp -all -inline {\S+} $line]
            set farads [value [lindex $words 3]]
            if {$farads == 0.0} {
                incr zeros
                continue
            }
            incr capacitors
            set capacitance [expr {$capacitance + $farads}]
            set ends [lsort [lrange $words 1 2]]
            lappend wiring [list {*}$ends [lindex $words 3]]
            continue
        }
        if {[string tolower $first] ne "x"} {
            if {[string match -nocase ".ends*" [string trim $line]]} {
                lappend output "@devices@"
            }
            lappend output $line
            continue
        }

        lassign [instance $line] name terminals model parameters
        set weight 1
        if {[dict exists $parameters m]} { set weight [value [dict get $parameters m]] }
        set fixed [dict remove $parameters {*}$averaged m mult]
        set reversed 0
        if {[llength $terminals] == 4 && [string match -nocase "*fet*" $model]} {
            lassign $terminals drain gate source bulk
            set key [list $model $gate $bulk [lsort [list $drain $source]] [lsort -stride 2 $fixed]]
            if {[dict exists $groups $key]} {
                set reference [lindex [dict get $groups $key terminals] 0]
                set reversed [expr {$drain ne $source && $drain ne $reference}]
            }
        } else {
            set key [list $model $terminals [lsort -stride 2 $fixed]]
        }
        if {$reversed} {
            foreach {one other} $swapped {
                set held [expr {[dict exists $parameters $one] ? [dict get $parameters $one] : 0}]
                dict set parameters $one [expr {[dict exists $parameters $other] ? [dict get $parameters $other] : 0}]
                dict set parameters $other $held
            }
        }

        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create name $name terminals $terminals model $model \
                parameters $parameters count 0 sums {}]
        }
        set group [dict get $groups $key]
        dict incr group count $weight
        foreach parameter $averaged {
            if {[dict exists $parameters $parameter]} {
                set sum [expr {[dict exists $group sums $parameter] ? [dict get $group sums $parameter] : 0.0}]
                dict set group sums $parameter [expr {$sum + $weight * [value [dict get $parameters $parameter]]}]
            }
        }
        dict set groups $key $group
        incr fingers $weight
    }

    # Wiring capacitors, then the merged devices, at the end of the
    # subcircuit, each in a sorted order with the capacitors numbered
    # afresh: Magic writes its capacitors in an order that changes from one
    # extraction to the next, and the order of a netlist moves the round-off
    # of every simulation of it.
    set devices {}
    set number 0
    foreach capacitor [lsort $wiring] {
        lappend devices "C$number $capacitor"
        incr number
    }
    foreach key [lsort $order] {
        set group [dict get $groups $key]
        set count [dict get $group count]
        set words [list [dict get $group name] {*}[dict get $group terminals] [dict get $group model]]
        dict for {parameter text} [dict get $group parameters] {
            if {$parameter in {m mult}} { continue }
            if {[dict exists $group sums $parameter]} {
                set text [format %.12g [expr {[dict get $group sums $parameter] / $count}]]
            }
            lappend words $parameter=$text
        }
        # mult sets the kit's mismatch to that of the whole group
        if {$count != 1} {
            set count [format %.6g $count]
            lappend words m=$count mult=$count
        }
        lappend devices [join $words " "]
    }
    set netlist [join [lmap line $output {
        expr {$line eq "@devices@" ? [join $devices \n] : $line}
    }] \n]

    dict create netlist $netlist fingers $fingers devices [llength $order] \
        capacitors $capacitors zeros $zeros capacitance $capacitance
}

# ---------------------------------------------------------------- command
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tcl/sfmerge.tcl FLAT.spice MERGED.spice"
        exit 2
    }
    lassign $argv source target
    set channel [open $source]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line {^\.ends} $text]} { error "sfmerge: $source has no .ends" }

    set result [sfmerge::merge $text]
    set channel [open $target.partial w]
    puts $channel "* [file tail $target]: written by sfmerge.tcl from [file tail $source]"
    puts $channel [dict get $result netlist]
    close $channel
    file rename -force $target.partial $target
    puts [format "%s: %d extracted devices merged into %d, %d capacitors of %.4g pF kept, %d of zero dropped" \
        $target [dict get $result fingers] [dict get $result devices] [dict get $result capacitors] \
        [expr {[dict get $result capacitance] * 1e12}] [dict get $result zeros]]
}
