# ------------------------------------------------------------------------------
# sfmodel.test
# tcltest cases of the model runs' board and figures
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl sfmodel.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---------------------------------------------------------------- resistance
test resistance-1 {the specification's three inductors keep their resistance} -body {
    list [near [sfmod::resistance 33e-6] 6.0 1e-9] [near [sfmod::resistance 47e-6] 10.0 1e-9] \
        [near [sfmod::resistance 500e-6] 25.0 1e-9]
} -result {1 1 1}

test resistance-2 {log-log line between neighbours: 100 uH and 40 uH} -body {
    list [near [sfmod::resistance 100e-6] 13.3989 1e-4] [near [sfmod::resistance 40e-6] 7.9219 1e-4]
} -result {1 1}

test resistance-3 {outside 33 to 500 uH is an error} -body {
    sfmod::resistance 20e-6
} -returnCodes error -match glob -result {*outside*}

test resistance-4 {a garbled inductance is an error} -body {
    sfmod::resistance 47u
} -returnCodes error -match glob -result {*not a positive number*}

# ---------------------------------------------------------------- figures
test figures-1 {known figures read back, other lines ignored} -body {
    set figures [sfmod::figures "case x: pass\ncal_code = 17\nflip_eff_pct = 79.39\n" {cal_code flip_eff_pct}]
    list [dict get $figures cal_code] [dict get $figures flip_eff_pct]
} -result {17 79.39}

test figures-2 {a missing figure is an error} -body {
    sfmod::figures "cal_code = 17\n" {cal_code power_ratio}
} -returnCodes error -match glob -result {*no power_ratio*}

test figures-3 {a garbled value is an error} -body {
    sfmod::figures "power_ratio = 7.2x\n" {power_ratio}
} -returnCodes error -match glob -result {*not a number*}

test figures-4 {a figure printed twice is an error} -body {
    sfmod::figures "cal_code = 17\ncal_code = 18\n" {cal_code}
} -returnCodes error -match glob -result {*twice*}

test figures-5 {a run that fails is an error} -body {
    sfmod::run /nonexistent/sf_model.vvp /nonexistent.params {cal_code}
} -returnCodes error -match glob -result {*failed*}

# ---------------------------------------------------------------- parameter file
# The built model on the typical file, then on copies of it with one fault
# each; every faulty file must stop the model.
set root   [file dirname $here]
set vvp    [file join $root build model sf_model.vvp]
set params [file join $here cases model_tt.params]

proc params_with {name edit} {
    set handle [open $::params r]
    set text [read $handle]
    close $handle
    set path [makeFile {} $name]
    set handle [open $path w]
    puts -nonewline $handle [apply [list {text} $edit] $text]
    close $handle
    return $path
}

test model-1 {the typical file runs one flip} -body {
    set figures [sfmod::run $vvp $params {flip_eff_pct vpn_after_v} +mode=flip +code=17]
    list [expr {[dict get $figures flip_eff_pct] > 50}] [expr {[dict get $figures vpn_after_v] < 0}]
} -result {1 1}

test model-2 {a missing file stops the model} -body {
    sfmod::run $vvp [file join $here cases no_such.params] {flip_eff_pct} +mode=flip +code=17
} -returnCodes error -match glob -result {*no parameter file*}

test model-3 {an unknown name stops the model} -body {
    sfmod::run $vvp [params_with unknown.params {string map {"\nr_a " "\nr_aa "} $text}] \
        {flip_eff_pct} +mode=flip +code=17
} -returnCodes error -match glob -result {*unknown name 'r_aa'*}

test model-4 {a missing name stops the model} -body {
    sfmod::run $vvp [params_with missing.params {regsub -line {^width_search_07 .*$} $text {}}] \
        {flip_eff_pct} +mode=flip +code=17
} -returnCodes error -match glob -result {*no width_search_07*}

test model-5 {a garbled value stops the model} -body {
    sfmod::run $vvp [params_with garbled.params {regsub -line {^(t_dead\s+)\S+} $text {\1120n}}] \
        {flip_eff_pct} +mode=flip +code=17
} -returnCodes error -match glob -result {*'120n' is not a number*}

test model-6 {a short bridge table stops the model} -body {
    sfmod::run $vvp [params_with short.params {
        set point 0
        join [lmap line [split $text \n] {
            if {[string match bridge_iv* $line] && [incr point] % 5 != 0} { continue }
            set line
        }] \n
    }] \
        {flip_eff_pct} +mode=flip +code=17
} -returnCodes error -match glob -result {*at least 20 needed*}

cleanupTests
