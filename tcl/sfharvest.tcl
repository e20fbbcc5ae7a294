# ------------------------------------------------------------------------------
# sfharvest.tcl
# Whole-interface flip runs shared by harvest and sweeps
# ------------------------------------------------------------------------------

package provide sfharvest 1.0

namespace eval sfh {
    # transducer and board
    variable ip_amp      40e-6
    variable frequency   50.0
    variable cp          32e-9
    variable rp          1e6
    variable cb          1e-6
    variable cs          1e-6
    variable r_hold      10.0
    # bench set-up timing
    variable ramp        50e-6
    variable release     200e-6
    # the first turn-off of a run, with VPN starting at 0 V
    variable first_flip  9.7e-3
    # charge delivered into VS during a flip that still counts as clean
    variable conduction_limit 1e-9
    # furthest that a code's balance is carried along another code's lines,
    # and the margin below that code beyond which a code competes no more
    variable carry_limit 0.05
    variable rank_margin 1.0
}

# ---------------------------------------------------------------- board
# Self-resonance of the board inductors, from typical shielded SMD parts
proc sfh::srf {inductance} {
    if {$inductance < 40e-6} {
        return 15e6
    } elseif {$inductance < 100e-6} {
        return 12e6
    }
    return 3.5e6
}

# A cold run starts the transducer's positive half at t = 0, so the first
# turn-off arms a falling flip near 10 ms and the next ones follow every
# 10 ms. CB is held at vb_start by a bench switch until VS is up, because a
# CB charged before VS exists would discharge through the switch wells.
# A restart (restart = {vpn phase}) begins with VS up, VPN and CB set by
# .ic, and the source at the given phase in degrees. VS is held at the
# corner's supply unless vs is given.
proc sfh::board {inductance resistance vb_start code {restart {}} {vs {}}} {
    variable ip_amp
    variable frequency
    variable cp
    variable rp
    variable cb
    variable cs
    variable r_hold
    variable ramp
    variable release
    if {$vs eq {}} {
        set vs [sfb::env SIGNOFF_VDD]
    }
    set phase 0
    if {$restart ne {}} {
        lassign $restart vpn phase
    }

    set text "\n* ---------------------------------------------------------------- board\n"
    # A node reaches a supply above 4.0 V from below, so a restart there
    # raises VS from 4.0 V over its first millisecond; the VS flags, which
    # have hysteresis, then start from the state that they have at 4.0 V.
    if {$restart eq {}} {
        append text "vhold     vsrc  0      pwl(0 0 $ramp $vs)\n"
    } elseif {$vs > 4.0} {
        append text "vhold     vsrc  0      pwl(0 4.0 1e-3 $vs)\n"
    } else {
        append text "vhold     vsrc  0      $vs\n"
    }
    append text "rhold     vsrc  vs     $r_hold\n"
    append text "cs        vs    0      $cs\n"
    append text "vitr      pz_n  itr_n  0\n"
    append text "ipz       itr_n pz_p   sin(0 $ip_amp $frequency 0 0 $phase)\n"
    append text "cp        pz_p  pz_n   $cp\n"
    append text "rp        pz_p  pz_n   $rp\n"
    append text "xl1       lx_a  lx_b   board_inductor l=$inductance r=$resistance srf=[sfh::srf $inductance]\n"
    append text "cb        cb_p  cb_n   $cb\n"

    if {$restart eq {}} {
        append text "\n* ---------------------------------------------------------------- CB precharge\n"
        append text "vpre      pre_p 0      $vb_start\n"
        append text "vpre_ctl  pre_c 0      pwl(0 1 $release 1 [expr {$release + 1e-6}] 0)\n"
        append text "spre_p    cb_p  pre_p  pre_c 0 sw_pre\n"
        append text "spre_n    cb_n  0      pre_c 0 sw_pre\n"
        append text ".model sw_pre sw vt=0.5 vh=0.1 ron=1 roff=1e12\n"
    } else {
        set pz_p [expr {$vpn > 0 ? $vpn : 0.0}]
        set pz_n [expr {$vpn > 0 ? 0.0 : -$vpn}]
        append text "\n.ic v(pz_p)=$pz_p v(pz_n)=$pz_n v(cb_p)=$vb_start v(cb_n)=0\n"
    }

    # code pins through 10 kohm with real edges
    append text "\n* ---------------------------------------------------------------- code pins\n"
    if {$code eq ""} {
        set force 0
        set code 0
    } else {
        set force 1.8
    }
    append text "vforce    force_s 0    pwl(0 0 $ramp $force)\n"
    append text "rforce    force_s force 10k\n"
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set level [expr {($code >> $bit) & 1 ? 1.8 : 0}]
        append text "vci$bit      ci${bit}_s 0     pwl(0 0 $ramp $level)\n"
        append text "rci$bit      ci${bit}_s ci$bit 10k\n"
    }

    # The IP's own supply current is sensed so that a flip during which the
    # rectifier delivers into CS can be told from a clean one.
    append text "\nvip       vs    vs_ip  0\n"
    append text "xtop vs_ip 0 pz_p pz_n lx_a lx_b cb_p cb_n force ci4 ci3 ci2 ci1 ci0\n"
    append text "+ co4 co3 co2 co1 co0 done vdd18 sf_top\n"
    return $text
}

# Eight copies of the transducer, each on a bridge of four diode-connected
# 5 V NMOS (W/L 100/0.5, bulk on the substrate), held at its own voltage.
proc sfh::bridges {voltages} {
    variable ip_amp
    variable frequency
    variable cp
    variable rp
    variable r_hold
    set geometry "L=0.5 W=100 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 nrd=0.0029 nrs=0.0029"
    set text "\n* ---------------------------------------------------------------- reference bridges\n"
    set k 0
    foreach volts $voltages {
        append text "ibr$k   bn$k bp$k sin(0 $ip_amp $frequency 0 0 0)\n"
        append text "cbr$k   bp$k bn$k $cp\n"
        append text "rbr$k   bp$k bn$k $rp\n"
        append text "xbr${k}a bp$k bp$k bo$k 0 sky130_fd_pr__nfet_g5v0d10v5 $geometry\n"
        append text "xbr${k}b bn$k bn$k bo$k 0 sky130_fd_pr__nfet_g5v0d10v5 $geometry\n"
        append text "xbr${k}c 0 0 bp$k 0 sky130_fd_pr__nfet_g5v0d10v5 $geometry\n"
        append text "xbr${k}d 0 0 bn$k 0 sky130_fd_pr__nfet_g5v0d10v5 $geometry\n"
        append text "rbo$k   bo$k bs$k $r_hold\n"
        append text "vbo$k   bs$k 0 $volts\n"
        incr k
    }
    return $text
}

# ---------------------------------------------------------------- analysis
# The solver is KLU, and trtol keeps its usual value of 7 where XSPICE would
# cut it to 1 for the logic's d_cosim: with the step pacing of pace.spice a
# restart then runs in two thirds of the time and its step widths agree
# within 20 ns with a run at reltol 1e-4. reltol stays at 1e-3: at 3e-3 one
# step of the same restart still ended 0.33 us short.
#
# Between flips the step is held to 20 us, or to 50 us in a calibration from
# reset, whose code and turn-off times came out the same at either bound.
#
# Only the signals that the waveform file is made from are saved. Saving
# every node of the 3000-equation interface cost a restart 5 % of its time
# and a bench run some 250 MB of memory.
#
# Options: -step_max, -probes (signals saved for the lets but not written),
# -lets (lines computed after the run) and -until (a stop condition that
# ends the run early).
proc sfh::control {name stop vectors args} {
    set options {-step_max 20u -probes {} -lets {} -until {}}
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "sfh: unknown option $option"
        }
        dict set options $option $value
    }
    set saves {v(pz_p) v(pz_n) v(cb_p) v(cb_n) v(xtop.en_sa1) v(xtop.en_sa2) v(xtop.en_sb2)
        v(co4) v(co3) v(co2) v(co1) v(co0) v(vsrc) i(vhold) i(vip)}
    foreach signal [concat $vectors [dict get $options -probes]] {
        if {[regexp {^[vi]\(.+\)$} $signal] && $signal ni $saves} {
            lappend saves $signal
        }
    }

    set text "\n.option method=gear klu\n.control\nset num_threads=1\nset xtrtol=7\n"
    append text "save [join $saves]\n"
    if {[dict get $options -until] ne {}} {
        append text "stop when [dict get $options -until]\n"
    }
    append text "tran 10n $stop 0 [dict get $options -step_max]\n"
    append text "let vpn = v(pz_p) - v(pz_n)\n"
    append text "let vb = v(cb_p) - v(cb_n)\n"
    append text "let active = (v(xtop.en_sa1) gt 0.9) + (v(xtop.en_sa2) gt 0.9) + (v(xtop.en_sb2) gt 0.9)\n"
    append text "let code = (v(co4) gt 0.9)*16 + (v(co3) gt 0.9)*8 + (v(co2) gt 0.9)*4"
    append text " + (v(co1) gt 0.9)*2 + (v(co0) gt 0.9)\n"
    append text "let p_hold = v(vsrc) * i(vhold)\n"
    append text "let i_ip = i(vip)\n"
    append text [dict get $options -lets]
    append text "set wr_singlescale\nset wr_vecnames\n"
    append text "wrdata [file join [sfb::run_dir] $name.dat] vpn vb active code p_hold i_ip $vectors\n"
    append text ".endc\n"
    return $text
}

# ---------------------------------------------------------------- measurements
proc sfh::flips_of {table} {
    sfm::flips [sfm::column $table time] [sfm::column $table vpn] \
        [sfm::column $table active] 0.5 1e-6
}

proc sfh::value_at {table name t} {
    set previous {}
    foreach time [sfm::column $table time] value [sfm::column $table $name] {
        if {$time >= $t} {
            return [expr {$previous eq {} ? $value : $previous}]
        }
        set previous $value
    }
    error "sfh: $name has no value at $t s"
}

# CB's change across one flip
proc sfh::drift {table flip} {
    set before [sfh::value_at $table vb [dict get $flip start]]
    set after [sfh::value_at $table vb [expr {[dict get $flip end] + 2e-6}]]
    return [expr {$after - $before}]
}

# CB balance from two short runs: the drift is linear in VB.
proc sfh::balance {vb1 drift1 vb2 drift2} {
    if {$drift1 == $drift2} {
        error "sfh: equal CB drift at $vb1 V and $vb2 V"
    }
    return [expr {$vb1 - $drift1 * ($vb2 - $vb1) / ($drift2 - $drift1)}]
}

# ---------------------------------------------------------------- restarts
# A restart begins 1 ms before a turn-off of a calibration run, from the VPN
# and source phase saved there, with CB at vb and the code forced. It stops
# once the flip's third step has ended: a wait and three steps take at most
# four periods, and code 0 at the slow corner is about 25 us. The waveform
# holds the given vectors besides the usual ones.
proc sfh::saved_state {table flip} {
    variable frequency
    set t_save [expr {[dict get $flip start] - 1e-3}]
    list [sfh::value_at $table vpn $t_save] [expr {fmod(360.0 * $frequency * $t_save, 360.0)}]
}

proc sfh::restart_deck {name inductance resistance saved code vb title {vectors {}}} {
    set width_bound [expr {25e-6 * 9.0 / (9.0 + 2.0 * $code)}]
    set stop [expr {1e-3 + 50e-6 + 5.0 * $width_bound}]
    set text [sfb::preamble $title]
    append text [sfh::board $inductance $resistance $vb $code $saved]
    append text [sfh::control $name $stop $vectors]
    sfb::write_deck $name $text
}

proc sfh::single_flip {name} {
    set table [sfb::table $name]
    set flips [sfh::flips_of $table]
    if {[llength $flips] != 1} {
        error "sfh: $name shows [llength $flips] flips, expected 1"
    }
    list $table [lindex $flips 0]
}

# Each code restarts from a falling and a rising flip (one saved state
# each) with CB at 0.55 and at 0.63 of VS. The mean drift of the pair is
# linear in VB, and its zero is the code's balance; each direction's
# efficiency is read there by the same straight line, and the code's figure
# is the worse direction. A flip during which the IP delivers charge into VS
# is one in which the rectifier conducted, and the code is refused.
proc sfh::evaluate {tag inductance resistance saved_states codes} {
    variable conduction_limit
    set vs [sfb::env SIGNOFF_VDD]
    set fractions {low 0.55 high 0.63}
    set names {}
    foreach code $codes {
        for {set k 0} {$k < [llength $saved_states]} {incr k} {
            foreach {side fraction} $fractions {
                set name [format %s_c%02d_%s%d $tag $code $side $k]
                sfh::restart_deck $name $inductance $resistance [lindex $saved_states $k] $code \
                    [expr {$fraction * $vs}] "$tag code $code from CB at $fraction of VS"
                lappend names $name
            }
        }
    }
    sfb::run $names

    set result {}
    foreach code $codes {
        set vb_points {}
        set drift {}
        set efficiency {}
        set delivered 0.0
        foreach {side fraction} $fractions {
            set sum 0.0
            set row {}
            for {set k 0} {$k < [llength $saved_states]} {incr k} {
                lassign [sfh::single_flip [format %s_c%02d_%s%d $tag $code $side $k]] table flip
                set sum [expr {$sum + [sfh::drift $table $flip]}]
                lappend row [sfm::flip_efficiency $flip]
                set delivered [expr {max($delivered, [sfh::delivered $table $flip])}]
            }
            lappend vb_points [expr {$fraction * $vs}]
            lappend drift [expr {$sum / [llength $saved_states]}]
            lappend efficiency $row
        }
        lassign $vb_points vb_low vb_high
        set balance [sfh::balance $vb_low [lindex $drift 0] $vb_high [lindex $drift 1]]
        set worst {}
        set slopes {}
        for {set k 0} {$k < [llength $saved_states]} {incr k} {
            set at_balance [sfh::line_at $vb_low [lindex $efficiency 0 $k] \
                $vb_high [lindex $efficiency 1 $k] $balance]
            if {$worst eq {} || $at_balance < $worst} {
                set worst $at_balance
            }
            lappend slopes [expr {([lindex $efficiency 1 $k] - [lindex $efficiency 0 $k]) / ($vb_high - $vb_low)}]
        }
        dict set result $code [dict create balance $balance efficiency $worst \
            delivered $delivered clean [expr {$delivered <= $conduction_limit}] \
            drift_slope [expr {([lindex $drift 1] - [lindex $drift 0]) / ($vb_high - $vb_low)}] \
            efficiency_slopes $slopes]
    }
    return $result
}

# A code near one already evaluated (the reference) restarts from each saved
# state once, with CB at the reference's balance, and is carried to its own
# balance along the reference's lines of drift and efficiency over VB. In
# the 33 uH sweep at tt the slopes of four neighbouring codes agreed within
# 2.5 % and their balances within 15 mV, so the carried figure is good to
# some hundredths of a point at half the restarts. At 500 uH the
# neighbours' slopes differ by up to 26 % and their balances lie 0.09 to
# 0.12 V away, which leaves up to 0.5 points of error, but there they flip
# 4.6 and 10.4 points below the calibrated code. A code carried further
# than carry_limit is therefore kept only if it falls more than rank_margin
# below the reference, and otherwise gets its own two lines.
proc sfh::evaluate_near {tag inductance resistance saved_states codes reference} {
    variable conduction_limit
    variable carry_limit
    variable rank_margin
    set vb [dict get $reference balance]
    set names {}
    foreach code $codes {
        for {set k 0} {$k < [llength $saved_states]} {incr k} {
            set name [format %s_c%02d_at%d $tag $code $k]
            sfh::restart_deck $name $inductance $resistance [lindex $saved_states $k] $code $vb \
                "$tag code $code from CB at [format %.3f $vb] V"
            lappend names $name
        }
    }
    sfb::run $names

    set result {}
    set far {}
    foreach code $codes {
        set sum 0.0
        set efficiency {}
        set delivered 0.0
        for {set k 0} {$k < [llength $saved_states]} {incr k} {
            lassign [sfh::single_flip [format %s_c%02d_at%d $tag $code $k]] table flip
            set sum [expr {$sum + [sfh::drift $table $flip]}]
            lappend efficiency [sfm::flip_efficiency $flip]
            set delivered [expr {max($delivered, [sfh::delivered $table $flip])}]
        }
        lassign [sfh::carry $vb [expr {$sum / [llength $saved_states]}] [dict get $reference drift_slope] \
            $efficiency [dict get $reference efficiency_slopes]] balance worst
        if {abs($balance - $vb) > $carry_limit &&
            $worst > [dict get $reference efficiency] - $rank_margin} {
            lappend far $code
            continue
        }
        dict set result $code [dict create balance $balance efficiency $worst \
            delivered $delivered clean [expr {$delivered <= $conduction_limit}]]
    }
    if {[llength $far]} {
        set result [dict merge $result [sfh::evaluate $tag $inductance $resistance $saved_states $far]]
    }
    return $result
}

# Balance and worst efficiency of a code measured at one VB, carried along
# the given slopes of its drift and of each direction's efficiency
proc sfh::carry {vb drift drift_slope efficiencies efficiency_slopes} {
    if {$drift_slope == 0.0} {
        error "sfh: a drift slope of zero has no balance"
    }
    if {[llength $efficiencies] != [llength $efficiency_slopes]} {
        error "sfh: [llength $efficiencies] efficiencies against [llength $efficiency_slopes] slopes"
    }
    set balance [expr {$vb - $drift / $drift_slope}]
    set worst {}
    foreach efficiency $efficiencies slope $efficiency_slopes {
        set at_balance [expr {$efficiency + $slope * ($balance - $vb)}]
        if {$worst eq {} || $at_balance < $worst} {
            set worst $at_balance
        }
    }
    return [list $balance $worst]
}

# straight line through two points, read at x
proc sfh::line_at {x1 y1 x2 y2 x} {
    if {$x1 == $x2} {
        error "sfh: no line through two points at $x1"
    }
    return [expr {$y1 + ($y2 - $y1) * ($x - $x1) / ($x2 - $x1)}]
}

# Charge that the IP delivered into VS during a flip. Its drivers only draw
# from VS, and the transducer current goes into CP while the rectifier is
# off, so anything delivered comes through a conducting pass switch.
proc sfh::delivered {table flip} {
    set time [sfm::column $table time]
    lassign [sfm::charge $time [sfm::column $table i_ip] [dict get $flip start] \
        [dict get $flip end]] drawn delivered
    return $delivered
}

# ---------------------------------------------------------------- calibration from reset
# CB starts empty, as at wake-up, and five flips give the five decisions.
# The waveform holds the code and cal_done, and the given vectors. A bench
# that needs only the code (whole = 0) stops the run where the fifth flip's
# Z step begins: cal_done rose at the end of its first step, and the code
# pins have settled over the dead time since. The rest of that flip and its
# blanking are an eighth of the run's time points.
proc sfh::calibrate {tag inductance resistance vectors {vs {}} {whole 1}} {
    set text [sfb::preamble "$tag calibration from reset"]
    append text [sfh::board $inductance $resistance 0 {} {} $vs]
    set until [expr {$whole ? {} : {v(done) > 0.9 when v(xtop.en_sb2) > 0.9}}]
    append text [sfh::control $tag 50.2e-3 [concat {v(done)} $vectors] -step_max 50u -until $until]
    sfb::write_deck $tag $text
    sfb::run $tag
    return [sfb::table $tag]
}

proc sfh::calibrated_code {table} {
    if {[lindex [sfm::column $table v(done)] end] < 0.9} {
        error "sfh: calibration not finished after five flips"
    }
    return [expr {int(round([lindex [sfm::column $table code] end]))}]
}
