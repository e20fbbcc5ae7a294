# ------------------------------------------------------------------------------
# sfmodel.tcl
# Runs of the real-number model and their figures
# ------------------------------------------------------------------------------

package provide sfmodel 1.0

namespace eval sfmod {
    # the specification's inductors and their winding resistance
    variable inductors {33e-6 6.0 47e-6 10.0 500e-6 25.0}
}

# ---------------------------------------------------------------- board
# Winding resistance of an inductor between the specification's three: a
# straight line in log R against log L through its two neighbours.
proc sfmod::resistance {inductance} {
    variable inductors
    if {![string is double -strict $inductance] || $inductance <= 0} {
        error "sfmod: inductance '$inductance' is not a positive number"
    }
    foreach {l_lo r_lo l_hi r_hi} [list {*}[lrange $inductors 0 3] {*}[lrange $inductors 2 5]] {
        if {$inductance >= $l_lo * (1 - 1e-9) && $inductance <= $l_hi * (1 + 1e-9)} {
            set fraction [expr {log($inductance / $l_lo) / log($l_hi / $l_lo)}]
            return [expr {$r_lo * pow($r_hi / $r_lo, $fraction)}]
        }
    }
    error "sfmod: [format %g $inductance] H lies outside the specification's 33 to 500 uH"
}

# ---------------------------------------------------------------- figures
# The "name = value" lines of a run. Every name asked for must be there,
# once and as a number.
proc sfmod::figures {text names} {
    set result {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "sfmod: $name = '$value' is not a number"
            }
            if {[dict exists $result $name]} {
                error "sfmod: $name printed twice"
            }
            dict set result $name $value
        }
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "sfmod: the run printed no $name"
        }
    }
    return $result
}

# One run of the built model; a run that fails is an error.
proc sfmod::run {vvp params names args} {
    set command [list vvp -n $vvp +params=$params {*}$args]
    if {[catch {exec {*}$command 2>@1} text]} {
        error "sfmod: [join $command] failed: $text"
    }
    return [sfmod::figures $text $names]
}
