# ------------------------------------------------------------------------------
# sfmeasure.tcl
# Waveform measurements for the Scuttle-Flip benches
# ------------------------------------------------------------------------------

package provide sfmeasure 1.0

namespace eval sfm {
    namespace export read_table column flips flip_efficiency worst_efficiency \
        charge mean_value crossings reverse_charge half_cycle_charge \
        high_windows late_flips flip_charge
}

# ---------------------------------------------------------------- table input
# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames:
# one header line of names, then one row of numbers a time point. ngspice
# writes a breakpoint twice, so time may repeat but never fall; any short or
# non-numeric row is an error.
proc sfm::read_table {path} {
    if {![file readable $path]} {
        error "sfm: no waveform file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "sfm: $path holds fewer than two time points"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    if {$width < 2} {
        error "sfm: $path has no columns"
    }

    set rows {}
    set previous {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "sfm: $path: row of [llength $fields] fields, expected $width"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "sfm: $path: '$field' is not a number"
            }
        }
        set time [lindex $fields 0]
        if {$previous ne {} && $time < $previous} {
            error "sfm: $path: time falls at $time"
        }
        set previous $time
        lappend rows $fields
    }
    return [dict create names $names rows $rows]
}

proc sfm::column {table name} {
    set index [lsearch -exact [dict get $table names] $name]
    if {$index < 0} {
        error "sfm: no column $name"
    }
    set values {}
    foreach row [dict get $table rows] {
        lappend values [lindex $row $index]
    }
    return $values
}

# ---------------------------------------------------------------- flips
# A flip is a run of switch activity (active above threshold) whose gaps are
# shorter than max_gap, the dead time between steps. It must show exactly
# `steps` separate steps and end inside the waveform, otherwise the waveform
# is cut short or the sequence is wrong. Activity across which VPN keeps its
# sign flipped nothing and is not returned. Returns one dict a flip.
proc sfm::flips {time vpn active threshold max_gap {steps 3}} {
    if {[llength $time] != [llength $vpn] || [llength $time] != [llength $active]} {
        error "sfm: columns of unequal length"
    }
    set result {}
    set inside 0
    set count [llength $time]
    set flip {}
    for {set i 0} {$i < $count} {incr i} {
        set t [lindex $time $i]
        set on [expr {[lindex $active $i] > $threshold}]
        if {$on && !$inside} {
            if {$flip ne {} && $t - [dict get $flip end] < $max_gap} {
                dict incr flip steps
            } else {
                if {$flip ne {}} {
                    lappend result {*}[sfm::close_flip $flip $steps]
                }
                set before [lindex $vpn [expr {max($i - 1, 0)}]]
                set flip [dict create start $t before $before steps 1]
            }
            set inside 1
        } elseif {!$on && $inside} {
            dict set flip end $t
            dict set flip after [lindex $vpn $i]
            set inside 0
        }
    }
    if {$inside} {
        error "sfm: waveform ends inside a flip step"
    }
    if {$flip ne {}} {
        lappend result {*}[sfm::close_flip $flip $steps]
    }
    return $result
}

# The flip as a list of one, or an empty list where VPN kept its sign.
proc sfm::close_flip {flip steps} {
    if {[dict get $flip steps] != $steps} {
        error "sfm: flip at [dict get $flip start] s has [dict get $flip steps] steps, expected $steps"
    }
    if {[dict get $flip before] * [dict get $flip after] >= 0.0} {
        return {}
    }
    return [list $flip]
}

# |V after| / |V before| in percent
proc sfm::flip_efficiency {flip} {
    set before [dict get $flip before]
    if {$before == 0.0} {
        error "sfm: flip at [dict get $flip start] s starts from 0 V"
    }
    return [expr {100.0 * abs([dict get $flip after]) / abs($before)}]
}

proc sfm::worst_efficiency {flips} {
    if {[llength $flips] == 0} {
        error "sfm: no flip in the waveform"
    }
    set worst {}
    foreach flip $flips {
        set value [sfm::flip_efficiency $flip]
        if {$worst eq {} || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# ---------------------------------------------------------------- integrals
# Trapezoidal charge of a current between t0 and t1, split by sign:
# returns {positive negative}, both as magnitudes.
proc sfm::charge {time current t0 t1} {
    sfm::check_window $time $t0 $t1
    set positive 0.0
    set negative 0.0
    set count [llength $time]
    for {set i 1} {$i < $count} {incr i} {
        set ta [lindex $time [expr {$i - 1}]]
        set tb [lindex $time $i]
        if {$tb <= $t0 || $ta >= $t1 || $tb == $ta} {
            continue
        }
        set ia [lindex $current [expr {$i - 1}]]
        set ib [lindex $current $i]
        # clip the segment to the window
        set lo [expr {max($ta, $t0)}]
        set hi [expr {min($tb, $t1)}]
        set slope [expr {($ib - $ia) / ($tb - $ta)}]
        set ilo [expr {$ia + $slope * ($lo - $ta)}]
        set ihi [expr {$ia + $slope * ($hi - $ta)}]
        # split at a sign change so that each part is counted on its side
        if {($ilo > 0) != ($ihi > 0) && $ilo != $ihi} {
            set tz [expr {$lo - $ilo / $slope}]
            set parts [list [list $lo $ilo $tz 0.0] [list $tz 0.0 $hi $ihi]]
        } else {
            set parts [list [list $lo $ilo $hi $ihi]]
        }
        foreach part $parts {
            lassign $part pa va pb vb
            set area [expr {0.5 * ($va + $vb) * ($pb - $pa)}]
            if {$area >= 0} {
                set positive [expr {$positive + $area}]
            } else {
                set negative [expr {$negative - $area}]
            }
        }
    }
    return [list $positive $negative]
}

proc sfm::mean_value {time values t0 t1} {
    lassign [sfm::charge $time $values $t0 $t1] positive negative
    return [expr {($positive - $negative) / ($t1 - $t0)}]
}

proc sfm::check_window {time t0 t1} {
    if {$t1 <= $t0} {
        error "sfm: empty window $t0 to $t1"
    }
    if {$t0 < [lindex $time 0] || $t1 > [lindex $time end]} {
        error "sfm: window $t0 to $t1 lies outside the waveform"
    }
}

# ---------------------------------------------------------------- crossings
# Sign changes of a signal between t0 and t1.
proc sfm::crossings {time values t0 t1} {
    sfm::check_window $time $t0 $t1
    set count 0
    set sign 0
    foreach t $time v $values {
        if {$t < $t0 || $t > $t1 || $v == 0.0} {
            continue
        }
        set now [expr {$v > 0 ? 1 : -1}]
        if {$sign != 0 && $now != $sign} {
            incr count
        }
        set sign $now
    }
    return $count
}

# ---------------------------------------------------------------- reverse charge
# Charge that flows back out of CS in one half-cycle, over the charge that
# the half-cycle delivered. The turn-off edge is the last fall of the
# comparator's off signal through threshold before the flip ends. The reverse
# window opens at the start of the stretch of reversed current that runs into
# that edge (at the edge itself if the current is still forward there) and
# closes at the end of the flip, so current inside the flip cannot move it.
# A half-cycle that delivered under half of `expected` is an error.
proc sfm::reverse_charge {time current off threshold t_begin t_flip_end expected} {
    if {[llength $time] != [llength $current] || [llength $time] != [llength $off]} {
        error "sfm: columns of unequal length"
    }
    sfm::check_window $time $t_begin $t_flip_end

    # turn-off edge
    set t_off {}
    set index_off {}
    set count [llength $time]
    for {set i 1} {$i < $count} {incr i} {
        set t [lindex $time $i]
        if {$t <= $t_begin || $t > $t_flip_end} {
            continue
        }
        if {[lindex $off [expr {$i - 1}]] > $threshold && [lindex $off $i] <= $threshold} {
            set t_off $t
            set index_off $i
        }
    }
    if {$t_off eq {}} {
        error "sfm: no turn-off edge between $t_begin and $t_flip_end"
    }

    # start of the reversed stretch before the edge
    set t_reverse $t_off
    for {set i $index_off} {$i > 0} {incr i -1} {
        set ta [lindex $time [expr {$i - 1}]]
        set ia [lindex $current [expr {$i - 1}]]
        set ib [lindex $current $i]
        if {$ta < $t_begin} {
            error "sfm: the current is reversed from $t_begin to the turn-off"
        }
        if {$ib > 0} {
            break
        }
        if {$ia > 0} {
            set tb [lindex $time $i]
            set t_reverse [expr {$ta + ($tb - $ta) * $ia / ($ia - $ib)}]
            break
        }
    }

    set delivered [lindex [sfm::charge $time $current $t_begin $t_reverse] 0]
    if {$delivered < 0.5 * $expected} {
        error "sfm: the half-cycle delivered [format %.4g $delivered] C, under half of [format %.4g $expected] C"
    }
    set reverse [lindex [sfm::charge $time $current $t_reverse $t_flip_end] 1]
    return [dict create delivered $delivered reverse $reverse t_reverse $t_reverse \
        t_off $t_off ratio_pct [expr {100.0 * $reverse / $delivered}]]
}

# Charge a half-cycle of the source delivers into VS once VPN has risen by dv.
proc sfm::half_cycle_charge {ip frequency cp dv} {
    expr {2.0 * $ip / (2.0 * acos(-1) * $frequency) - $cp * $dv}
}

# ---------------------------------------------------------------- start-up
# Intervals in which a logic signal stays above threshold, each as a list
# of its rise and fall. A waveform that ends high is cut short.
proc sfm::high_windows {time values threshold} {
    if {[llength $time] != [llength $values]} {
        error "sfm: columns of unequal length"
    }
    set windows {}
    set rise {}
    foreach t $time v $values {
        if {$v > $threshold && $rise eq {}} {
            set rise $t
        } elseif {$v <= $threshold && $rise ne {}} {
            lappend windows [list $rise $t]
            set rise {}
        }
    }
    if {$rise ne {}} {
        error "sfm: waveform ends with the signal high since $rise s"
    }
    return $windows
}

# Flips in the half-cycles `first` to `last` after the first flip's own.
# A half-cycle ends at a zero of the source current, on a multiple of the
# half period, and its flip starts just before that zero, or up to `late`
# after it where the turn-off or the timer's wait is slow. The waveform must
# reach past the last half-cycle's zero by `late`.
proc sfm::late_flips {flips half_period first last t_end late} {
    if {[llength $flips] == 0} {
        error "sfm: no flip to count from"
    }
    if {$first < 1 || $last < $first} {
        error "sfm: half-cycles $first to $last"
    }
    set origin [sfm::half_cycle_of [dict get [lindex $flips 0] start] $half_period $late]
    if {$t_end < ($origin + $last) * $half_period + $late} {
        error "sfm: waveform ends at $t_end s, before half-cycle $last after the first flip"
    }
    set result {}
    foreach flip $flips {
        set index [expr {[sfm::half_cycle_of [dict get $flip start] $half_period $late] - $origin}]
        if {$index >= $first && $index <= $last} {
            lappend result $flip
        }
    }
    return $result
}

proc sfm::half_cycle_of {t half_period late} {
    expr {int(ceil(($t - $late) / $half_period))}
}

# Charge drawn from VS over the window of run that holds each flip: the
# wait, the steps and the blanking. Returns one charge a flip.
proc sfm::flip_charge {time current windows flips} {
    set charges {}
    foreach flip $flips {
        set start [dict get $flip start]
        set found {}
        foreach window $windows {
            lassign $window rise fall
            if {$rise <= $start && $start < $fall} {
                set found $window
                break
            }
        }
        if {$found eq {}} {
            error "sfm: no run window holds the flip at $start s"
        }
        lappend charges [lindex [sfm::charge $time $current {*}$found] 0]
    }
    return $charges
}
