# ------------------------------------------------------------------------------
# matrix_flip.tcl
# Triple flips made by the switch matrix alone
# ------------------------------------------------------------------------------

foreach library {sfmeasure sfbench sfharvest} {
    source [file join [pwd] tcl $library.tcl]
}

set vs     [sfb::env SIGNOFF_VDD]
set width  3.9e-6
set dead   100e-9
set start  1e-6
set edge   1e-9

# ---------------------------------------------------------------- enables
# Configs of the steps, in the order the logic runs them
set configs {
    A {sa1 sb1 sc1}
    Z {sa1 sb2}
    B {sa2 sb1 sc2}
}
set sequence {fall {A Z B} rise {B Z A}}
set switches {sa1 sa2 sb1 sb2 sc1 sc2}

# PWL of one enable: high through each step of the flip that uses it
proc enable_pwl {steps switch} {
    global configs width dead start edge
    set points "0 0"
    set t $start
    foreach step $steps {
        if {$switch in [dict get $configs $step]} {
            append points " [expr {$t - $edge}] 0 $t 1.8 [expr {$t + $width - $edge}] 1.8 [expr {$t + $width}] 0"
        }
        set t [expr {$t + $width + $dead}]
    }
    return "pwl($points)"
}

# ---------------------------------------------------------------- deck
# Each copy is a transducer, its flip loop and one matrix. The transducer's
# lower terminal is held near ground only by the rectifier's cross-coupled
# low side, as in the interface, so that the matrix meets the same floating
# common mode and the same dips below ground during a flip; the pass
# switches to VS are off through a flip and are left out.
proc copy {tag steps vb} {
    global vs switches
    set vpn_start [expr {$tag eq "fall" ? $vs : -$vs}]
    set text "
* ---------------------------------------------------------------- $tag
cp_$tag     p_$tag   n_$tag   32n
rp_$tag     p_$tag   n_$tag   1meg
xlo_p_$tag  p_$tag   n_$tag   0  0  sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xlo_n_$tag  n_$tag   p_$tag   0  0  sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
cw_p_$tag   p_$tag   0  100f
cw_n_$tag   n_$tag   0  100f
xl_$tag     la_$tag  lb_$tag  board_inductor l=47u r=10 srf=12meg
cb_$tag     bp_$tag  bn_$tag  1u
csp_$tag    sp_$tag  0  50f
csn_$tag    sn_$tag  0  50f
"
    foreach switch $switches {
        append text "ven_${switch}_$tag  a_${switch}_$tag  0  [enable_pwl $steps $switch]\n"
        append text "xbuf_${switch}_$tag  a_${switch}_$tag  0  0  vdd18  vdd18  en_${switch}_$tag  sky130_fd_sc_hd__buf_2\n"
    }
    append text "xm_$tag  vs vdd18 0 vs p_$tag n_$tag la_$tag lb_$tag bp_$tag bn_$tag"
    foreach switch $switches {
        append text " en_${switch}_$tag"
    }
    append text " sp_$tag sn_$tag sf_matrix\n"
    if {$vpn_start > 0} {
        append text ".ic v(p_$tag)=$vpn_start v(n_$tag)=0"
    } else {
        append text ".ic v(p_$tag)=0 v(n_$tag)=[expr {-$vpn_start}]"
    }
    append text " v(bp_$tag)=$vb v(bn_$tag)=0\n"
    return $text
}

proc deck {name vb} {
    global vs sequence start width dead
    set text "* matrix flip at CB $vb V\n"
    append text ".include [sfb::env SIGNOFF_HEADER]\n"
    append text ".include [sfb::env SIGNOFF_NETLIST]\n"
    append text [sfb::inline benches/board.spice]
    append text "
* ---------------------------------------------------------------- supplies
vhold    vsrc   0      $vs
rhold    vsrc   vs     10
cs       vs     0      1u
v18      vdd18  0      1.8
"
    set vectors {}
    foreach {tag steps} $sequence {
        append text [copy $tag $steps $vb]
        append vectors " vpn_$tag vb_$tag active_$tag"
    }
    set stop [expr {2 * $start + 3 * $width + 2 * $dead}]
    append text "
.option method=gear
.control
set num_threads=1
tran 2n $stop 0 5n
"
    foreach {tag steps} $sequence {
        append text "let vpn_$tag = v(p_$tag) - v(n_$tag)\n"
        append text "let vb_$tag = v(bp_$tag) - v(bn_$tag)\n"
        set terms {}
        foreach switch {sa1 sa2 sb1 sb2 sc1 sc2} {
            lappend terms "(v(en_${switch}_$tag) gt 0.9)"
        }
        append text "let active_$tag = [join $terms { + }]\n"
    }
    append text "set wr_singlescale\nset wr_vecnames\nwrdata [file join [sfb::run_dir] $name.dat]$vectors\n.endc\n"
    sfb::write_deck $name $text
}

# One flip of a copy: it must turn the sign of VPN to count
proc flip_of {table tag} {
    set time [sfm::column $table time]
    set flips [sfm::flips $time [sfm::column $table vpn_$tag] [sfm::column $table active_$tag] 0.5 1e-6]
    if {[llength $flips] != 1} {
        error "matrix_flip: [llength $flips] flips in the $tag copy, expected 1"
    }
    set flip [lindex $flips 0]
    if {[dict get $flip before] * [dict get $flip after] >= 0} {
        error "matrix_flip: the $tag flip leaves VPN at [dict get $flip after] V from [dict get $flip before] V"
    }
    return $flip
}

# CB's drift over the falling and the rising flip
proc pair_drift {table} {
    set vb_start [lindex [sfm::column $table vb_fall] 0]
    set sum 0.0
    foreach tag {fall rise} {
        set sum [expr {$sum + [lindex [sfm::column $table vb_$tag] end] - $vb_start}]
    }
    return $sum
}

# ---------------------------------------------------------------- CB balance
set vb_low  [expr {0.55 * $vs}]
set vb_high [expr {0.65 * $vs}]
deck low  $vb_low
deck high $vb_high
sfb::run {low high}
set drift_low  [pair_drift [sfb::table low]]
set drift_high [pair_drift [sfb::table high]]
set vb [sfh::balance $vb_low $drift_low $vb_high $drift_high]
if {$vb < 0.3 * $vs || $vb > 0.9 * $vs} {
    error "matrix_flip: CB balance at $vb V is outside 0.3 to 0.9 VS"
}

# ---------------------------------------------------------------- measured flips
deck meas $vb
sfb::run meas
set table [sfb::table meas]
set fall [sfm::flip_efficiency [flip_of $table fall]]
set rise [sfm::flip_efficiency [flip_of $table rise]]

sfb::print flip_eff_pct      [expr {min($fall, $rise)}]
sfb::print flip_eff_fall_pct $fall
sfb::print flip_eff_rise_pct $rise
sfb::print cb_balance_pct    [expr {100.0 * $vb / $vs}]
sfb::print cb_drift_mv       [expr {1e3 * [pair_drift $table]}]
