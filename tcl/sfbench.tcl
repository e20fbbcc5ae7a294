# ------------------------------------------------------------------------------
# sfbench.tcl
# Deck writing and ngspice runs for command benches
# ------------------------------------------------------------------------------

package provide sfbench 1.0

# Sign-off gives each bench run one core and runs up to eight at once, so a
# command bench runs its decks one at a time; record runs outside sign-off
# may ask for more through SF_JOBS.
namespace eval sfb {
    variable root [pwd]
    variable jobs_max 1
    if {[info exists ::env(SF_JOBS)] && [string is integer -strict $::env(SF_JOBS)]} {
        set jobs_max [expr {max(1, min(8, $::env(SF_JOBS)))}]
    }
}

# ---------------------------------------------------------------- environment
proc sfb::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "sfb: $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

proc sfb::run_dir {} {
    set dir [sfb::env SIGNOFF_DIR]
    file mkdir $dir
    return $dir
}

# ---------------------------------------------------------------- deck text
# The hand-written levels refer to the project as $ROOT, which signoff fills
# in for its own decks; a command bench writes the text in place itself.
proc sfb::inline {path} {
    variable root
    set handle [open [file join $root $path] r]
    set text [read $handle]
    close $handle
    set out {}
    foreach line [split $text "\n"] {
        if {[regexp {^\.include\s+\$ROOT/(\S+)} $line -> sub]} {
            append out [sfb::inline $sub] "\n"
        } else {
            append out [string map [list {$ROOT} $root] $line] "\n"
        }
    }
    return $out
}

# Title and the corner's models and cells from signoff, the kit cells of the
# logic shell among them
proc sfb::header {title} {
    set text "* $title\n"
    append text ".include [sfb::env SIGNOFF_HEADER]\n"
    append text ".include [sfb::env SIGNOFF_NETLIST]\n"
    return $text
}

# Header of every whole-interface deck, then the top level, the board and
# the step pacing
proc sfb::preamble {title} {
    set text [sfb::header $title]
    append text [sfb::inline spice/sf_top.spice]
    append text [sfb::inline benches/board.spice]
    append text [sfb::inline benches/pace.spice]
    return $text
}

proc sfb::write_deck {name text} {
    set path [file join [sfb::run_dir] $name.sp]
    set handle [open $path w]
    puts $handle $text
    puts $handle ".end"
    close $handle
    return $path
}

# ---------------------------------------------------------------- runs
# Runs decks as ngspice jobs, at most jobs_max at once, and fails on
# any simulator error or missing output. Each job writes its exit status to
# NAME.rc, which the loop polls, so that a slot is refilled as soon as any
# job ends.
proc sfb::run {names} {
    variable jobs_max
    set dir [sfb::run_dir]
    set pending $names
    set running {}
    set failed {}
    foreach name $names {
        file delete -force [file join $dir $name.rc]
    }
    while {[llength $pending] || [llength $running]} {
        while {[llength $pending] && [llength $running] < $jobs_max} {
            set name [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set deck [file join $dir $name.sp]
            set log [file join $dir $name.log]
            set rc [file join $dir $name.rc]
            exec sh -c "ngspice -b '$deck' -o '$log' > /dev/null 2>&1; echo \$? > '$rc.tmp'; mv '$rc.tmp' '$rc'" &
            lappend running $name
        }
        after 1000
        set still {}
        foreach name $running {
            set rc [file join $dir $name.rc]
            if {![file exists $rc]} {
                lappend still $name
                continue
            }
            set handle [open $rc r]
            set status [string trim [read $handle]]
            close $handle
            if {$status ne "0"} {
                lappend failed "$name: ngspice exited with $status"
            }
            sfb::check_log $name failed
        }
        set running $still
    }
    if {[llength $failed]} {
        error "sfb: failed runs:\n[join $failed \n]"
    }
}

proc sfb::check_log {name failed_var} {
    upvar $failed_var failed
    set log [file join [sfb::run_dir] $name.log]
    if {![file readable $log]} {
        lappend failed "$name: no log"
        return
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach pattern {{Error:} {doAnalyses: TRAN:  Timestep too small} {simulation(s) aborted} {failed!}} {
        if {[string first $pattern $text] >= 0} {
            lappend failed "$name: '$pattern' in $log"
        }
    }
}

proc sfb::table {name} {
    sfm::read_table [file join [sfb::run_dir] $name.dat]
}

proc sfb::print {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}
