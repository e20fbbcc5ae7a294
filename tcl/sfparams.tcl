# ------------------------------------------------------------------------------
# sfparams.tcl
# Block runs and measurements for the model's parameters
# ------------------------------------------------------------------------------

package provide sfparams 1.0

namespace eval sfp {
    # board
    variable ip_amp      40e-6
    variable frequency   50.0
    variable cp          32e-9
    variable rp          1e6
    variable inductance  47e-6
    variable resistance  10.0
    variable r_hold      10.0

    # matrix run: one falling flip at the step width of 47 uH, CB near its balance
    variable step_width  3.9e-6
    variable step_dead   100e-9
    variable step_start  2e-6
    variable vb_fraction 0.6

    # timer and residual comparator runs: reference settling, then a bound
    # on the step width at code 0 at any corner
    variable settle      1.5e-3
    variable width_bound 30e-6

    # residual comparator triangle, +-20 mV about ground
    variable ramp_peak   20e-3
    variable ramp_hold   50e-6
    variable ramp_edge   400e-6

    # bridge: the conducting pair into an output held near the bridge's best load
    variable bridge_hold 1.1
    variable bridge_geometry "L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 nrd=0.0029 nrs=0.0029"

    # switches of each config, and the same as {from to} node pairs along
    # positive inductor current (lx_a to lx_b) in a falling flip
    variable configs {
        A {sa1 sb1 sc1}
        Z {sa1 sb2}
        B {sa2 sb1 sc2}
    }
    variable paths {
        A {{lx_b cb_p} {cb_n pz_n} {pz_p lx_a}}
        Z {{lx_b pz_n} {pz_p lx_a}}
        B {{lx_b cb_p} {cb_n pz_p} {pz_n lx_a}}
    }

    # names of the parameter file, in its order
    variable scalar_names {corner vs_hold r_a r_b r_z r_pass t_off_delay i_off_threshold v_turn_on
        t_dead v_res_offset i_quiescent}
}

# ==============================================================================
# measurements
# ==============================================================================

# ---------------------------------------------------------------- crossings
# Times at which values cross level in the given direction (rise or fall),
# interpolated linearly between samples.
proc sfp::edges {time values level direction} {
    if {[llength $time] != [llength $values]} {
        error "sfp: columns of unequal length"
    }
    if {$direction ni {rise fall}} {
        error "sfp: direction must be rise or fall, not $direction"
    }
    set result {}
    set count [llength $time]
    for {set i 1} {$i < $count} {incr i} {
        set va [lindex $values [expr {$i - 1}]]
        set vb [lindex $values $i]
        if {$direction eq "rise"} {
            set crossed [expr {$va < $level && $vb >= $level}]
        } else {
            set crossed [expr {$va > $level && $vb <= $level}]
        }
        if {$crossed} {
            set ta [lindex $time [expr {$i - 1}]]
            set tb [lindex $time $i]
            lappend result [expr {$ta + ($tb - $ta) * ($level - $va) / ($vb - $va)}]
        }
    }
    return $result
}

# Value at time t, interpolated linearly; time must not fall
proc sfp::interpolate {time values t} {
    if {[llength $time] != [llength $values]} {
        error "sfp: columns of unequal length"
    }
    if {$t < [lindex $time 0] || $t > [lindex $time end]} {
        error "sfp: $t s lies outside the waveform"
    }
    # first sample at or after t, by bisection
    set lo 0
    set hi [expr {[llength $time] - 1}]
    while {$lo < $hi} {
        set middle [expr {($lo + $hi) / 2}]
        if {[lindex $time $middle] < $t} {
            set lo [expr {$middle + 1}]
        } else {
            set hi $middle
        }
    }
    if {$lo == 0} {
        return [lindex $values 0]
    }
    set ta [lindex $time [expr {$lo - 1}]]
    set tb [lindex $time $lo]
    set va [lindex $values [expr {$lo - 1}]]
    set vb [lindex $values $lo]
    if {$tb == $ta} {
        return $vb
    }
    expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}
}

# ---------------------------------------------------------------- switch path
# Resistance of a conducting path at the peak of its current inside a window.
# pairs holds one {from to} column pair a switch, oriented along positive
# current; the drops of all switches add up over the current.
proc sfp::path_resistance {table current pairs t0 t1} {
    set time [sfm::column $table time]
    set flow [sfm::column $table $current]
    set peak_index {}
    set peak 0.0
    set index 0
    foreach t $time i $flow {
        if {$t >= $t0 && $t <= $t1 && abs($i) > abs($peak)} {
            set peak $i
            set peak_index $index
        }
        incr index
    }
    if {$peak_index eq {} || $peak == 0.0} {
        error "sfp: no current in $current between $t0 and $t1 s"
    }
    set drop 0.0
    foreach pair $pairs {
        lassign $pair from to
        set drop [expr {$drop + [lindex [sfm::column $table $from] $peak_index] \
                              - [lindex [sfm::column $table $to] $peak_index]}]
    }
    set resistance [expr {$drop / $peak}]
    if {$resistance <= 0} {
        error "sfp: the path drops [format %.4g $drop] V against [format %.4g $peak] A"
    }
    return [dict create resistance $resistance current $peak time [lindex $time $peak_index]]
}

# ---------------------------------------------------------------- timer
# Periods of a running timer after t0: period k runs from the k-th fall of
# tick to its next rise, and the tick's high time before it is the dead
# time. Returns one {start width dead} a period.
proc sfp::timer_periods {time tick level t0} {
    set rises {}
    foreach t [sfp::edges $time $tick $level rise] {
        if {$t > $t0} {
            lappend rises $t
        }
    }
    if {![llength $rises]} {
        return {}
    }
    set falls {}
    foreach t [sfp::edges $time $tick $level fall] {
        if {$t > [lindex $rises 0]} {
            lappend falls $t
        }
    }
    set periods {}
    for {set k 0} {$k + 1 < [llength $rises] && $k < [llength $falls]} {incr k} {
        set rise [lindex $rises $k]
        set fall [lindex $falls $k]
        set next [lindex $rises [expr {$k + 1}]]
        if {$fall >= $next} {
            error "sfp: tick stays high from $rise s past its next rise"
        }
        lappend periods [list $fall [expr {$next - $fall}] [expr {$fall - $rise}]]
    }
    return $periods
}

# ---------------------------------------------------------------- comparator offset
# Mean input of a triangle sweep at the output's rise on the way up and its
# fall on the way down, both inside the window.
proc sfp::trip_offset {time input output level t0 t1} {
    set up {}
    foreach t [sfp::edges $time $output $level rise] {
        if {$t > $t0 && $t < $t1} {
            lappend up $t
        }
    }
    set down {}
    foreach t [sfp::edges $time $output $level fall] {
        if {$t > $t0 && $t < $t1} {
            lappend down $t
        }
    }
    if {[llength $up] != 1 || [llength $down] != 1} {
        error "sfp: the comparator switched [llength $up] times up and [llength $down] times down, expected once each"
    }
    if {[lindex $down 0] <= [lindex $up 0]} {
        error "sfp: the comparator falls before it rises"
    }
    set v_up [sfp::interpolate $time $input [lindex $up 0]]
    set v_down [sfp::interpolate $time $input [lindex $down 0]]
    expr {0.5 * ($v_up + $v_down)}
}

# ---------------------------------------------------------------- rectifier
# Turn-off of a conducting pass switch. The off edge is the last fall of the
# comparator's logic output; the decision is the last sample before it at
# which the pass gate is still fully on (under a tenth of VS), and the pass
# current there is the threshold. The comparator snaps off regeneratively,
# so the delay can be as short as one simulator step. Resistance is read at
# t_peak, the peak of the source current.
proc sfp::turn_off {table t_peak} {
    set time  [sfm::column $table time]
    set off   [sfm::column $table off]
    set gate  [sfm::column $table gate]
    set pass  [sfm::column $table i_pass]
    set drop  [sfm::column $table drop]
    set vs    [sfm::column $table vs_level]

    set falls [sfp::edges $time $off 0.9 fall]
    if {![llength $falls]} {
        error "sfp: the rectifier never turned off"
    }
    set t_edge [lindex $falls end]

    set decision {}
    for {set k [expr {[llength $time] - 1}]} {$k >= 0} {incr k -1} {
        if {[lindex $time $k] <= $t_edge && [lindex $gate $k] < 0.1 * [lindex $vs $k]} {
            set decision $k
            break
        }
    }
    if {$decision eq {} || [lindex $time $decision] <= $t_peak} {
        error "sfp: the pass switch was not on between the source peak and the off edge"
    }
    set threshold [lindex $pass $decision]
    if {$threshold <= 0} {
        error "sfp: the pass current is not forward at the turn-off"
    }

    if {$t_peak < [lindex $time 0]} {
        error "sfp: the source peak lies outside the waveform"
    }
    set peak [sfp::interpolate $time $pass $t_peak]
    if {$peak <= 0} {
        error "sfp: no forward pass current at the source peak"
    }
    dict create r_pass [expr {[sfp::interpolate $time $drop $t_peak] / $peak}] i_peak $peak \
        threshold $threshold t_decision [lindex $time $decision] t_edge $t_edge \
        delay [expr {$t_edge - [lindex $time $decision]}]
}

# Turn-on of the pass switch ahead of t_peak: the drop VP - VS at the last
# sample before the gate leaves its off level (above nine tenths of VS) on
# its way down.
proc sfp::turn_on {table t_peak} {
    set time [sfm::column $table time]
    set gate [sfm::column $table gate]
    set drop [sfm::column $table drop]
    set vs   [sfm::column $table vs_level]
    set t_on {}
    foreach t [sfp::edges $time [sfp::difference $gate $vs 0.5] 0.0 fall] {
        if {$t < $t_peak} {
            set t_on $t
        }
    }
    if {$t_on eq {}} {
        error "sfp: the rectifier never turned on ahead of the source peak"
    }
    for {set k [expr {[llength $time] - 1}]} {$k >= 0} {incr k -1} {
        if {[lindex $time $k] < $t_on && [lindex $gate $k] > 0.9 * [lindex $vs $k]} {
            return [lindex $drop $k]
        }
    }
    error "sfp: the pass gate was never off ahead of its turn-on"
}

# values - fraction * reference, point by point
proc sfp::difference {values reference fraction} {
    set result {}
    foreach v $values r $reference {
        lappend result [expr {$v - $fraction * $r}]
    }
    return $result
}

# ---------------------------------------------------------------- bridge
# One diode's share of a conducting pair: half the pair's drop at the pair's
# current. Points are kept from 0 V up to the first at or past v_top, sorted.
proc sfp::bridge_points {pair_volts currents v_top} {
    if {[llength $pair_volts] != [llength $currents]} {
        error "sfp: columns of unequal length"
    }
    set points {}
    foreach v $pair_volts i $currents {
        lappend points [list [expr {0.5 * $v}] $i]
    }
    set points [lsort -real -index 0 $points]
    set kept {}
    foreach point $points {
        if {[lindex $point 0] < 0} {
            continue
        }
        lappend kept $point
        if {[lindex $point 0] >= $v_top} {
            break
        }
    }
    if {[llength $kept] < 20 || [lindex $kept end 0] < $v_top} {
        error "sfp: the diode sweep gives [llength $kept] points up to [lindex $kept end 0] V"
    }
    return $kept
}

# ==============================================================================
# parameter file and model
# ==============================================================================

# Writes the parameters (a dict of the scalar names, width_search and
# width_run as lists of 32, bridge_iv as a list of {volts amperes}).
proc sfp::write_params {path params} {
    variable scalar_names
    foreach name [concat $scalar_names width_search width_run bridge_iv] {
        if {![dict exists $params $name]} {
            error "sfp: parameter $name was not measured"
        }
    }
    foreach name {width_search width_run} {
        if {[llength [dict get $params $name]] != 32} {
            error "sfp: $name holds [llength [dict get $params $name]] widths, expected 32"
        }
    }
    set text "# Scuttle-Flip model parameters from block runs at [dict get $params corner]\n"
    append text "# written by benches/model.tcl or benches/agree.tcl; SI units\n"
    foreach name $scalar_names {
        set value [dict get $params $name]
        if {$name eq "corner"} {
            append text [format "%-18s %s\n" $name $value]
        } else {
            append text [format "%-18s %.6e\n" $name $value]
        }
    }
    foreach name {width_search width_run} {
        set code 0
        foreach width [dict get $params $name] {
            append text [format "%-18s %.6e\n" [format %s_%02d $name $code] $width]
            incr code
        }
    }
    foreach point [dict get $params bridge_iv] {
        lassign $point volts amperes
        append text [format "%-18s %.6e %.6e\n" bridge_iv $volts $amperes]
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Figures that are not finite numbers fail
proc sfp::check_finite {figures names} {
    foreach name $names {
        set value [dict get $figures $name]
        if {$value != $value || abs($value) == Inf} {
            error "sfp: the model printed $name = $value"
        }
    }
    return $figures
}

# Runs the built model on a parameter file; its output is kept beside it.
proc sfp::run_model {tag params_path options required} {
    set vvp [file join $sfb::root build model sf_model.vvp]
    if {![file readable $vvp]} {
        error "sfp: $vvp is missing; make model builds it"
    }
    set status [catch {exec vvp -n $vvp +params=$params_path {*}$options 2>@1} output]
    set handle [open [file join [sfb::run_dir] $tag.log] w]
    puts $handle $output
    close $handle
    if {$status} {
        error "sfp: the model failed on $params_path:\n$output"
    }
    sfp::check_finite [sfmod::figures $output $required] $required
}

# ==============================================================================
# decks
# ==============================================================================

# XSPICE would cut trtol to 1 for a deck with digital parts; it keeps its
# usual 7 here, as in the interface runs.
proc sfp::control {name analysis saves lets vectors} {
    set text "\n.option method=gear\n.control\nset num_threads=1\nset xtrtol=7\n"
    append text "save $saves\n$analysis\n$lets"
    append text "set wr_singlescale\nset wr_vecnames\n"
    append text "wrdata [file join [sfb::run_dir] $name.dat] $vectors\n.endc\n"
    return $text
}

# PWL of a logic input: level changes at the given times, with 1 ns edges
proc sfp::logic_pwl {changes} {
    set points "0 0"
    set level 0
    foreach {t next} $changes {
        if {$next == $level} {
            continue
        }
        append points " [format %.9g $t] $level [format %.9g [expr {$t + 1e-9}]] $next"
        set level $next
    }
    return "pwl($points)"
}

# ---------------------------------------------------------------- rectifier
# The rectifier on the transducer with VS held. VPN starts at half of VS
# with the source current at its zero, so that the P side conducts from
# about 3 ms to the turn-off near the next zero. The P pass switch's supply
# lead is sensed inside sf_rect.
proc sfp::rect_deck {name} {
    variable ip_amp
    variable frequency
    variable cp
    variable rp
    variable r_hold
    set rect [sfb::inline spice/sf_rect.spice]
    set sensed [regsub -line {^xsw_p(\s+)vs(\s)} $rect "vpass_p vs vs_pass_p 0\nxsw_p\\1vs_pass_p\\2"]
    if {$sensed eq $rect} {
        error "sfp: no P pass switch in spice/sf_rect.spice"
    }
    set vs_hold [sfb::env SIGNOFF_VDD]
    set text [sfb::header "rectifier pass resistance and turn-off at VS $vs_hold V"]
    append text $sensed
    append text "
* ---------------------------------------------------------------- transducer
ipz      pz_n   pz_p   sin(0 $ip_amp $frequency 0 0 0)
cp       pz_p   pz_n   $cp
rp       pz_p   pz_n   $rp

* ---------------------------------------------------------------- supplies
vhold    vsrc   0      $vs_hold
rhold    vsrc   vs     $r_hold
cs       vs     0      1u
vlogic   logic  0      1.8
rlogic   logic  vdd18  100
clogic   vdd18  0      1n

* ---------------------------------------------------------------- rectifier and logic inputs
xrect    vs 0 pz_p pz_n vdd18 off_p off_n  sf_rect
xin_offp off_p  0 0 vdd18 vdd18 b_offp  sky130_fd_sc_hd__buf_1
xin_offn off_n  0 0 vdd18 vdd18 b_offn  sky130_fd_sc_hd__buf_1

.ic v(pz_p)=[expr {0.5 * $vs_hold}] v(pz_n)=0
"
    set stop [expr {0.515 / $frequency}]
    append text [sfp::control $name "tran 0.5u $stop 0 0.5u" \
        "v(pz_p) v(pz_n) v(vs) v(xrect.gate_p) v(off_p) i(v.xrect.vpass_p)" \
        "let vpn = v(pz_p) - v(pz_n)\nlet i_pass = -i(v.xrect.vpass_p)\nlet drop = v(pz_p) - v(vs)\nlet gate = v(xrect.gate_p)\nlet off = v(off_p)\nlet vs_level = v(vs)\n" \
        "vpn i_pass drop gate off vs_level"]
    sfb::write_deck $name $text
}

proc sfp::rect_measure {name} {
    variable frequency
    set table [sfb::table $name]
    set result [sfp::turn_off $table [expr {0.25 / $frequency}]]
    dict set result v_turn_on [sfp::turn_on $table [expr {0.25 / $frequency}]]

    # the state 1 ms before the off edge, for a restart of the interface
    set t_save [expr {[dict get $result t_edge] - 1e-3}]
    set vpn [sfp::interpolate [sfm::column $table time] [sfm::column $table vpn] $t_save]
    dict set result saved [list $vpn [expr {fmod(360.0 * $frequency * $t_save, 360.0)}]]
    return $result
}

# ---------------------------------------------------------------- switch matrix
# One falling flip (A, Z, B) made by the extracted matrix from kit buffers,
# with the transducer, its rectifier, the board inductor and CB around it.
# The rectifier holds the lower terminal near ground as in the interface.

proc sfp::step_window {index} {
    variable step_start
    variable step_width
    variable step_dead
    set begin [expr {$step_start + $index * ($step_width + $step_dead)}]
    list $begin [expr {$begin + $step_width}]
}

proc sfp::matrix_deck {name} {
    variable cp
    variable rp
    variable r_hold
    variable inductance
    variable resistance
    variable vb_fraction
    variable configs
    set vs_hold [sfb::env SIGNOFF_VDD]
    set text [sfb::header "switch paths of the extracted matrix, one falling flip"]
    append text [sfb::inline spice/sf_rect.spice]
    append text [sfb::inline benches/board.spice]
    append text "
* ---------------------------------------------------------------- transducer and board
cp       pz_p   pz_n   $cp
rp       pz_p   pz_n   $rp
vl       lx_a   lx_m   0
xl1      lx_m   lx_b   board_inductor l=$inductance r=$resistance srf=12e6
cb       cb_p   cb_n   1u

* ---------------------------------------------------------------- supplies
vhold    vsrc   0      $vs_hold
rhold    vsrc   vs     $r_hold
cs       vs     0      1u
vlogic   logic  0      1.8
rlogic   logic  vdd18  10
clogic   vdd18  0      100n

* ---------------------------------------------------------------- rectifier and sense inputs
xrect    vs 0 pz_p pz_n vdd18 off_p off_n  sf_rect
coff_p   off_p  0      2f
coff_n   off_n  0      2f
csns_p   sns_p  0      50f
csns_n   sns_n  0      50f

* ---------------------------------------------------------------- enables
"
    set switches {sa1 sa2 sb1 sb2 sc1 sc2}
    set index 0
    set changes [dict create]
    foreach step {A Z B} {
        lassign [sfp::step_window $index] begin end
        foreach switch [dict get $configs $step] {
            dict lappend changes $switch $begin 1.8 $end 0
        }
        incr index
    }
    foreach switch $switches {
        set pwl [expr {[dict exists $changes $switch] ? [sfp::logic_pwl [dict get $changes $switch]] : 0}]
        append text "va_$switch   a_$switch  0  $pwl\n"
        append text "xbuf_$switch a_$switch 0 0 vdd18 vdd18 en_$switch sky130_fd_sc_hd__buf_2\n"
    }
    append text "
* ---------------------------------------------------------------- matrix
xmat     vs vdd18 0 vs pz_p pz_n lx_a lx_b cb_p cb_n
+ en_sa1 en_sa2 en_sb1 en_sb2 en_sc1 en_sc2 sns_p sns_n sf_matrix

.ic v(pz_p)=[expr {$vs_hold - 0.05}] v(pz_n)=0 v(cb_p)=[expr {$vb_fraction * $vs_hold}] v(cb_n)=0
"
    lassign [sfp::step_window 3] stop
    set nodes {pz_p pz_n lx_a lx_b cb_p cb_n}
    set saves "i(vl)"
    foreach node $nodes {
        append saves " v($node)"
    }
    append text [sfp::control $name "tran 2n [expr {$stop + 1e-6}] 0 5n" $saves \
        "let i_l = i(vl)\n" "i_l $saves"]
    sfb::write_deck $name $text
}

proc sfp::matrix_measure {name} {
    variable paths
    set table [sfb::table $name]
    set renamed {}
    foreach column [dict get $table names] {
        regexp {^v\((.*)\)$} $column -> column
        lappend renamed $column
    }
    dict set table names $renamed
    set result {}
    set index 0
    foreach step {A Z B} {
        lassign [sfp::step_window $index] begin end
        set path [sfp::path_resistance $table i_l [dict get $paths $step] \
            [expr {$begin + 0.5e-6}] [expr {$end - 0.5e-6}]]
        dict set result r_[string tolower $step] [dict get $path resistance]
        dict set result i_[string tolower $step] [dict get $path current]
        incr index
    }
    return $result
}

# ---------------------------------------------------------------- reference and supply
# VS rises in 20 us, so that the reference starts as in use. With logic
# "vreg" the logic supply is sf_vreg, its flags and POR meeting the logic's
# kit cells; with "source" it is 1.8 V through 100 ohm. Every reference
# output whose block is not in the deck is loaded by a copy of that block's
# input diode.
proc sfp::bias_text {logic blocks} {
    variable r_hold
    set vs_hold [sfb::env SIGNOFF_VDD]
    set text "
* ---------------------------------------------------------------- supply
vhold    vsrc   0      pwl(0 0 20u $vs_hold)
rhold    vsrc   vs     $r_hold
cs       vs     0      1u

* ---------------------------------------------------------------- reference and logic supply
xref     vs 0 ib_ref ib_res ib_reg  sf_ref
vib      ib_tmr ib_ref 0
"
    if {$logic eq "vreg"} {
        append text "* run low: the follower's run-time boost stays off in a block run
xreg     vs 0 ib_reg vdd18 rst_n por_n vs_cal vs_high 0  sf_vreg
xin_rst  rst_n  0 0 vdd18 vdd18 b_rst   sky130_fd_sc_hd__inv_1
xin_cal  vs_cal 0 0 vdd18 vdd18 b_cal   sky130_fd_sc_hd__buf_1
xin_high vs_high 0 0 vdd18 vdd18 b_high sky130_fd_sc_hd__buf_1
* gates of the six matrix drivers
cpor     por_n  0      100f
"
    } elseif {$logic eq "source"} {
        append text "vlogic   logic  0      1.8
rlogic   logic  vdd18  100
clogic   vdd18  0      1n
* input of sf_vreg
xld_reg1 ib_reg ib_reg ld_reg vs sky130_fd_pr__pfet_g5v0d10v5 L=20 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xld_reg2 ld_reg ib_reg vs     vs sky130_fd_pr__pfet_g5v0d10v5 L=20 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
"
    } else {
        error "sfp: logic supply $logic is neither vreg nor source"
    }
    if {"timer" ni $blocks} {
        append text "* input of sf_timer
xld_tmr  ib_tmr ib_tmr vdd18 vdd18 sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
"
    }
    if {"rescmp" ni $blocks} {
        append text "* input of sf_rescmp
xld_res  ib_res ib_res vs vs sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
"
    }
    return $text
}

# ---------------------------------------------------------------- timer
# Once the reference has settled, run rises and stays high while a counter
# clocked by tick steps the timer's code and half inputs, as the logic does,
# during the tick. Count k runs period k (tick fall k to tick rise k + 1):
# code = k / 2 and half = k < 64, so each setting gets two periods, a first
# one as after a change of code and a second one that is measured. Run
# falls at count 130. The counter is XSPICE logic behind the logic's own
# bridges and kit cells.
#
# The timer runs from 1.8 V through 100 ohm rather than from sf_vreg. The
# regulator sits about 0.1 V lower while the timer runs and doubles the
# run's time, and at tt it moved the widths by 10 to 30 ns.
proc sfp::timer_deck {name} {
    variable settle
    variable width_bound
    set stop $settle
    foreach half {1 0} {
        for {set code 0} {$code < 32} {incr code} {
            set stop [expr {$stop + 2.0 * $width_bound * 4.5 / (4.0 + $code + 0.5 * $half)}]
        }
    }
    set text [sfb::header "flip timer widths over code and half"]
    append text [sfp::bias_text source timer]
    append text "
* ---------------------------------------------------------------- code counter
va_arm   a_arm  0      [sfp::logic_pwl [list $settle 1.8]]
xin_tick tick   0 0 vdd18 vdd18 b_tick  sky130_fd_sc_hd__buf_1
aadc     \[b_tick a_arm\] \[d_tick d_arm\] sf_counter_in
acount0  d_nq0 d_tick null null d_q0 d_nq0 sf_counter_flop
"
    for {set stage 1} {$stage < 8} {incr stage} {
        set previous [expr {$stage - 1}]
        append text "acount$stage  d_nq$stage d_nq$previous null null d_q$stage d_nq$stage sf_counter_flop\n"
    }
    append text "adone    \[d_q7 d_q1\] d_done sf_counter_and
arun     \[d_arm ~d_done\] d_run sf_counter_and
adac     \[d_run d_nq6 d_q5 d_q4 d_q3 d_q2 d_q1\] \[a_run a_half a_t4 a_t3 a_t2 a_t1 a_t0\] sf_counter_out
.model sf_counter_in   adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model sf_counter_flop d_dff clk_delay=100p set_delay=100p reset_delay=100p ic=0 rise_delay=100p fall_delay=100p
.model sf_counter_and  d_and rise_delay=100p fall_delay=100p
.model sf_counter_out  dac_bridge out_low=0 out_high=1.8 out_undef=0 t_rise=100p t_fall=100p

* ---------------------------------------------------------------- logic output cells
xout_run  a_run  0 0 vdd18 vdd18 run  sky130_fd_sc_hd__buf_2
xout_half a_half 0 0 vdd18 vdd18 half sky130_fd_sc_hd__buf_2
"
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        append text "xout_t$bit  a_t$bit 0 0 vdd18 vdd18 timer_code$bit sky130_fd_sc_hd__buf_2\n"
    }
    append text "
* ---------------------------------------------------------------- timer
xtmr     vdd18 0 ib_tmr run half timer_code4 timer_code3 timer_code2 timer_code1 timer_code0 tick  sf_timer

* ---------------------------------------------------------------- step pacing
* As in the interface runs, a 5 MHz sine on a node of its own holds the
* simulator step near 15 ns while the timer runs, so that its comparator's
* trip and the latch never fall inside one long step. Pacing only the end
* of each ramp left steps up to 1 us short.
bpace    0      pace   i = (v(run) > 0.9) * 1u * sin(6.2831853 * 5e6 * time)
cpace    pace   0      1p
rpace    pace   0      1g
"
    set saves "v(tick) v(run) v(half) v(timer_code4) v(timer_code3) v(timer_code2) v(timer_code1) v(timer_code0) i(vib)"
    append text [sfp::control $name "tran 10n $stop 0 1u" $saves "let i_ref = i(vib)\n" \
        "v(tick) v(run) v(half) v(timer_code4) v(timer_code3) v(timer_code2) v(timer_code1) v(timer_code0) i_ref"]
    sfb::write_deck $name $text
}

proc sfp::timer_measure {name} {
    variable settle
    set table [sfb::table $name]
    set time [sfm::column $table time]
    set periods [sfp::timer_periods $time [sfm::column $table v(tick)] 0.9 $settle]
    if {[llength $periods] < 128} {
        error "sfp: the timer ran [llength $periods] periods of the 128 needed"
    }

    # every measured period must run at the code and half meant for it
    set pins {}
    foreach pin {half timer_code4 timer_code3 timer_code2 timer_code1 timer_code0} {
        lappend pins [sfm::column $table v($pin)]
    }
    set width_run {}
    set width_search {}
    set dead {}
    for {set k 1} {$k < 128} {incr k 2} {
        lassign [lindex $periods [expr {$k - 1}]] start width high
        set code [expr {($k >> 1) & 31}]
        set half [expr {$k < 64}]
        set read 0
        foreach values $pins {
            set read [expr {2 * $read + ([sfp::interpolate $time $values [expr {$start + 0.5 * $width}]] > 0.9)}]
        }
        if {$read != 32 * $half + $code} {
            error "sfp: timer period $k ran at code [expr {$read & 31}] half [expr {$read >> 5}], expected code $code half $half"
        }
        if {$half} {
            lappend width_run $width
        } else {
            lappend width_search $width
        }
        lappend dead $high
    }

    set i_start [sfp::interpolate $time [sfm::column $table i_ref] $settle]
    set i_end [lindex [sfm::column $table i_ref] end]
    if {$i_start <= 0 || abs($i_end - $i_start) > 0.02 * $i_start} {
        error "sfp: the timer's reference current moves from $i_start A to $i_end A during the sweep"
    }
    dict create width_search $width_search width_run $width_run \
        t_dead [expr {[tcl::mathop::+ {*}$dead] / [llength $dead]}] i_ref $i_start
}

# ---------------------------------------------------------------- residual comparator
# Enabled once the reference has settled, its inputs driven through 500 ohm
# (about a sense switch) by a slow triangle about ground, the common mode of
# a grounded switch terminal.
proc sfp::rescmp_deck {name} {
    variable settle
    variable ramp_peak
    variable ramp_hold
    variable ramp_edge
    set t_ramp [expr {$settle + $ramp_hold}]
    set t_end [expr {$t_ramp + 2.0 * $ramp_edge}]
    set ramp "pwl(0 -$ramp_peak $t_ramp -$ramp_peak [expr {$t_ramp + $ramp_edge}] $ramp_peak $t_end -$ramp_peak)"
    set text [sfb::header "residual comparator offset"]
    append text [sfp::bias_text vreg rescmp]
    append text "
* ---------------------------------------------------------------- residual comparator
va_en    a_en   0      [sfp::logic_pwl [list $settle 1.8]]
xout_en  a_en   0 0 vdd18 vdd18 en  sky130_fd_sc_hd__buf_2
vramp    ramp   0      $ramp
rinp     ramp   inp    500
rinn     0      inn    500
xres     vs vdd18 0 ib_res en inp inn res  sf_rescmp
xin_res  res    0 0 vdd18 vdd18 b_res   sky130_fd_sc_hd__buf_1
"
    append text [sfp::control $name "tran 10n [expr {$t_end + $ramp_hold}] 0 0.5u" \
        "v(res) v(inp) v(inn)" "let vin = v(inp) - v(inn)\n" "v(res) vin"]
    sfb::write_deck $name $text
}

# The offset as the parameter file signs it: positive where res reads high
# (current still forward) early, that is where the comparator trips below
# zero input.
proc sfp::rescmp_measure {name} {
    variable settle
    variable ramp_hold
    variable ramp_edge
    set table [sfb::table $name]
    set t_ramp [expr {$settle + $ramp_hold}]
    set trip [sfp::trip_offset [sfm::column $table time] [sfm::column $table vin] \
        [sfm::column $table v(res)] 0.9 $t_ramp [expr {$t_ramp + 2.0 * $ramp_edge}]]
    expr {-$trip}
}

# ---------------------------------------------------------------- quiescent
# The whole interface with the transducer still and VS held
proc sfp::quiescent_deck {name} {
    variable cp
    variable rp
    variable r_hold
    set vs_hold [sfb::env SIGNOFF_VDD]
    set text [sfb::header "quiescent current at VS $vs_hold V, transducer still"]
    append text [sfb::inline spice/sf_top.spice]
    append text [sfb::inline benches/board.spice]
    append text "
* ---------------------------------------------------------------- supply
vhold    vsrc   0      pwl(0 0 20u $vs_hold)
vsense   vsrc   vsr    0
rhold    vsr    vs     $r_hold
cs       vs     0      1u

* ---------------------------------------------------------------- still transducer and board
cp       pz_p   pz_n   $cp
rp       pz_p   pz_n   $rp
xl1      lx_a   lx_b   board_inductor l=47u r=10 srf=12meg
cb       cb_p   cb_n   1u

* ---------------------------------------------------------------- code pins
rforce   force  0      10k
rci4     ci4    0      10k
rci3     ci3    0      10k
rci2     ci2    0      10k
rci1     ci1    0      10k
rci0     ci0    0      10k

xtop vs 0 pz_p pz_n lx_a lx_b cb_p cb_n force ci4 ci3 ci2 ci1 ci0
+ co4 co3 co2 co1 co0 done vdd18 sf_top
"
    append text [sfp::control $name "tran 1u 8m 0 20u" "i(vsense) v(vdd18)" \
        "let i_vs = i(vsense)\n" "i_vs v(vdd18)"]
    sfb::write_deck $name $text
}

proc sfp::quiescent_measure {name} {
    set table [sfb::table $name]
    set current [sfm::mean_value [sfm::column $table time] [sfm::column $table i_vs] 6e-3 8e-3]
    if {$current <= 0} {
        error "sfp: the interface draws [format %.4g $current] A from VS"
    }
    return $current
}

# ---------------------------------------------------------------- bridge diode
# A conducting pair of the reference bridge: the upper diode into its
# output, held through 10 ohm, and the lower diode from ground. Both have
# their bulk on the substrate, so the upper one sees the body effect of the
# held output and the lower one its source junction.
proc sfp::bridge_deck {name} {
    variable bridge_hold
    variable bridge_geometry
    variable r_hold
    set text [sfb::header "bridge diode pair into $bridge_hold V"]
    append text "
vpair    bp     bn     0
xup      bp     bp     bo   0  sky130_fd_pr__nfet_g5v0d10v5 $bridge_geometry
xlow     0      0      bn   0  sky130_fd_pr__nfet_g5v0d10v5 $bridge_geometry
rbo      bo     bs     $r_hold
vbo      bs     0      $bridge_hold
"
    set stop [expr {$bridge_hold + 4.6}]
    append text [sfp::control $name "dc vpair $bridge_hold $stop 0.05" "v(bp) v(bn) v(bo) i(vpair)" \
        "let pair = v(bp) - v(bo) - v(bn)\nlet i_pair = i(vpair)\n" "pair i_pair"]
    sfb::write_deck $name $text
}

proc sfp::bridge_measure {name} {
    set table [sfb::table $name]
    set pair [sfm::column $table pair]
    set current {}
    foreach i [sfm::column $table i_pair] {
        lappend current [expr {abs($i)}]
    }
    sfp::bridge_points $pair $current 2.0
}

# ==============================================================================
# all block runs at a corner
# ==============================================================================

# Writes and runs every block deck under the given tag, and returns the
# parameters as a dict for write_params, with the rectifier's saved state
# and the by-products worth printing.
proc sfp::measure {tag} {
    set names [list ${tag}_timer ${tag}_quiescent ${tag}_rect ${tag}_matrix ${tag}_rescmp ${tag}_bridge]
    sfp::timer_deck     ${tag}_timer
    sfp::rescmp_deck    ${tag}_rescmp
    sfp::quiescent_deck ${tag}_quiescent
    sfp::rect_deck      ${tag}_rect
    sfp::matrix_deck    ${tag}_matrix
    sfp::bridge_deck    ${tag}_bridge
    sfb::run $names

    set params [dict create corner [sfb::env SIGNOFF_CORNER] vs_hold [sfb::env SIGNOFF_VDD]]
    set params [dict merge $params [sfp::matrix_measure ${tag}_matrix]]

    set rect [sfp::rect_measure ${tag}_rect]
    dict set params r_pass [dict get $rect r_pass]
    dict set params t_off_delay [dict get $rect delay]
    dict set params i_off_threshold [dict get $rect threshold]
    dict set params v_turn_on [dict get $rect v_turn_on]
    dict set params saved [dict get $rect saved]

    set params [dict merge $params [sfp::timer_measure ${tag}_timer]]
    dict set params v_res_offset [sfp::rescmp_measure ${tag}_rescmp]
    dict set params i_quiescent [sfp::quiescent_measure ${tag}_quiescent]
    dict set params bridge_iv [sfp::bridge_measure ${tag}_bridge]
    return $params
}
