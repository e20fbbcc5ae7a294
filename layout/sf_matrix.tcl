# ------------------------------------------------------------------------------
# sf_matrix.tcl
# Switch matrix drawn with the kit's device generators
# ------------------------------------------------------------------------------

file mkdir build/layout
cd build/layout
foreach stale [glob -nocomplain *.mag *.gds] { file delete $stale }
snap internal

# ---------------------------------------------------------------- geometry
set track_pitch 1.0
set device_gap  2.5
set body_width  110.0
set spine_width 10.0
set column_width [expr {$body_width + $spine_width}]

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# The metal around a via1 is widened on the sides in grow (left right
# bottom top) to give the wider enclosure on two adjacent edges.
proc via1 {x y {grow {0.03 0.03 0 0}}} {
    lassign $grow left right bottom top
    set x1 [expr {$x - 0.13 - $left}]
    set x2 [expr {$x + 0.13 + $right}]
    set y1 [expr {$y - $bottom}]
    set y2 [expr {$y + 0.26 + $top}]
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    rect via1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.26}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.245}] [expr {$x + 0.16}] [expr {$y + 0.245}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc via3 {x y} { rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }

proc vline {x y1 y2 {width 0.26} {layer metal2}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

proc track {y x1 x2} { rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}] }

# box in um; magic's internal grid is 5 nm here
proc bbox {} {
    set values [box values]
    set result {}
    foreach v $values { lappend result [expr {$v / 200.0}] }
    return $result
}

# ---------------------------------------------------------------- one device
# Places a generated MOS with its centre at (cx, cy) and returns its terminals.
proc device {name model total_w l nf cx cy args} {
    set w [expr {$total_w / double($nf)}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf {*}$args
    select cell $name
    lassign [bbox] x1 y1 x2 y2
    set hw [expr {($x2 - $x1) / 2.0}]
    set hh [expr {($y2 - $y1) / 2.0}]
    move to [expr {$cx - $hw}]um [expr {$cy - $hh}]um
    select clear

    set thin [expr {$model in {nfet_01v8 pfet_01v8}}]
    set pmos [string match p* $model]
    set gate_to_pad [expr {$model eq "pfet_g5v0d10v5" ? 0.32 : 0.275}]
    set tap_half  [expr {$thin ? 0.085 : 0.145}]
    set well_edge [expr {$model eq "pfet_g5v0d10v5" ? 0.33 : 0.18}]
    set pitch [expr {$l + 0.29}]

    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {$cx + ($i - ($nf - 1) / 2.0) * $pitch}]
    }
    return [dict create cx $cx cy $cy hw $hw hh $hh w $w columns $columns gates $gates \
        pad_bottom [expr {$cy + $w / 2.0 + $gate_to_pad - 0.115}] \
        strip_bottom [expr {$cy - $w / 2.0}] \
        ring_x [expr {$hw - $well_edge - $tap_half}] \
        ring_y [expr {$hh - $well_edge - $tap_half}] pmos $pmos]
}

# ---------------------------------------------------------------- row cell
# Devices in one row; gates leave upward to a channel of gate tracks, sources,
# drains and bodies downward to a second channel. Nets in both channels are
# joined at the left. Tracks run through the spine, where the level above
# connects.
proc row_cell {cell devices {joined {}}} {
    global track_pitch device_gap body_width spine_width cell_track
    load $cell

    set top_nets {}
    set bottom_nets {}
    foreach device $devices {
        lassign $device name model w l nf d g s b
        if {$g ni $top_nets} { lappend top_nets $g }
        foreach net [list $d $s $b] {
            if {$net ni $bottom_nets} { lappend bottom_nets $net }
        }
    }
    set both {}
    foreach net $top_nets {
        if {$net in $bottom_nets} { lappend both $net }
    }
    set joined [concat $both $joined]

    # placement: each device is drawn once to learn its width, then in place
    set x [expr {2.0 + $track_pitch * [llength $joined]}]
    set shapes {}
    foreach device $devices {
        lassign $device name model w l nf d g s b
        set shape [device $name $model $w $l $nf 0 0 viagl 100]
        set hw [dict get $shape hw]
        select cell $name
        delete
        set shape [device $name $model $w $l $nf [expr {$x + $hw}] 0 viagl 100]
        lappend shapes $shape
        set x [expr {$x + 2 * $hw + $device_gap}]
    }
    if {$x > $body_width} { error "$cell is $x um wide" }
    set half 0.0
    foreach shape $shapes { set half [expr {max($half, [dict get $shape hh])}] }

    # tracks
    set right [expr {$body_width + $spine_width}]
    set i 0
    foreach net $top_nets {
        set y [expr {$half + 1.0 + $i * $track_pitch}]
        dict set cell_track $cell top $net $y
        track $y 0.5 $right
        incr i
    }
    set top_edge [expr {$half + 1.0 + $i * $track_pitch}]
    set i 0
    foreach net $bottom_nets {
        set y [expr {-$half - 1.0 - $i * $track_pitch}]
        dict set cell_track $cell bottom $net $y
        track $y 0.5 $right
        incr i
    }

    # device wiring
    foreach device $devices shape $shapes {
        lassign $device name model w l nf d g s b
        if {![dict get $shape pmos]} { set b gnd }
        set pad [dict get $shape pad_bottom]
        set y_gate [dict get $cell_track $cell top $g]
        foreach xg [dict get $shape gates] {
            rect metal1 [expr {$xg - 0.13}] $pad [expr {$xg + 0.13}] [expr {$pad + 0.32}]
            via1 $xg [expr {$pad + 0.03}]
            vline $xg [expr {$pad + 0.03}] [expr {$y_gate + 0.2}]
            via2 $xg $y_gate
        }
        if {$l < 0.33} {
            # The generator's lower gate contact is too small on its own.
            set low [expr {[dict get $shape cy] - [dict get $shape w] / 2.0 - 0.275}]
            set xg [lindex [dict get $shape gates] 0]
            rect metal1 [expr {$xg - 0.145}] [expr {$low - 0.205}] [expr {$xg + 0.145}] [expr {$low + 0.115}]
        }
        set strip [dict get $shape strip_bottom]
        set k 0
        foreach xc [dict get $shape columns] {
            set net [expr {$k % 2 ? $s : $d}]
            set y_net [dict get $cell_track $cell bottom $net]
            via1 [expr {$xc}] [expr {$strip + 0.03}] \
                [expr {$xc < [dict get $shape cx] ? {0.03 0 0.03 0.03} : {0 0.03 0.03 0.03}}]
            vline $xc [expr {$strip + 0.29}] [expr {$y_net - 0.2}]
            via2 $xc $y_net
            incr k
        }
        set xr [expr {[dict get $shape cx] - [dict get $shape ring_x]}]
        set yr [expr {-[dict get $shape ring_y] - 0.13}]
        set y_body [dict get $cell_track $cell bottom $b]
        via1 $xr $yr
        vline $xr [expr {$yr + 0.26}] [expr {$y_body - 0.2}]
        via2 $xr $y_body
    }

    # joins at the left
    set i 0
    foreach net $joined {
        set xj [expr {1.5 + $i * $track_pitch}]
        dict set cell_track $cell join $net $xj
        if {$net in $both} {
            set y1 [dict get $cell_track $cell top $net]
            set y2 [dict get $cell_track $cell bottom $net]
            vline $xj [expr {$y1 + 0.2}] [expr {$y2 - 0.2}]
            via2 $xj $y1
            via2 $xj $y2
        }
        incr i
    }
    dict set cell_track $cell top_edge $top_edge
}

proc finish_cell {cell} {
    global cell_origin cell_size
    select top cell
    lassign [bbox] x1 y1 x2 y2
    select clear
    dict set cell_origin $cell [list $x1 $y1]
    dict set cell_size $cell [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    save $cell
}

# ---------------------------------------------------------------- driver
set cell_track  {}
set cell_origin {}
set cell_size   {}

row_cell sf_drv {
    {MPE   pfet_01v8      1    0.15 1  enb  en    vdd18 vdd18}
    {MNE   nfet_01v8      0.5  0.15 1  enb  en    gnd   gnd}
    {MNL1  nfet_g5v0d10v5 2    0.5  1  xb   en    gnd   gnd}
    {MNL2  nfet_g5v0d10v5 2    0.5  1  x    enb   gnd   gnd}
    {MNH   nfet_g5v0d10v5 1    0.5  1  x    por   gnd   gnd}
    {MNK   nfet_g5v0d10v5 0.5  20   1  x    vs    gnd   gnd}
    {MND1  nfet_g5v0d10v5 2    0.5  1  y    x     gnd   gnd}
    {MND2  nfet_g5v0d10v5 40   0.5  2  drv  y     gnd   gnd}
    {MPL1  pfet_g5v0d10v5 0.5  1    1  xb   x     vs    vs}
    {MPL2  pfet_g5v0d10v5 0.5  1    1  x    xb    vs    vs}
    {MPX   pfet_g5v0d10v5 2    2    1  vs   xb    vs    vs}
    {MPH   pfet_g5v0d10v5 1    0.5  1  xb   por_n vs    vs}
    {MPD1  pfet_g5v0d10v5 4    0.5  1  y    x     vs    vs}
    {MPD2  pfet_g5v0d10v5 4    0.5  1  drv  y     vs    vs}
}
finish_cell sf_drv

# ---------------------------------------------------------------- bootstrap
# The capacitor array sits above the gate channel.
row_cell sf_boot {
    {MNI   nfet_g5v0d10v5 1    0.5  1  off  on    gnd   gnd}
    {MNG1  nfet_g5v0d10v5 40   0.5  4  g    vs    gd    gnd}
    {MNG2  nfet_g5v0d10v5 40   0.5  4  gd   off   gnd   gnd}
    {MNB   nfet_g5v0d10v5 20   0.5  2  bb   off   gnd   gnd}
    {MNS   nfet_g5v0d10v5 20   0.5  2  s    g     bb    gnd}
    {MNZ1  nfet_g5v0d10v5 4    0.5  1  z    on    bb    gnd}
    {MNZ2  nfet_g5v0d10v5 2    0.5  1  z    g     bb    gnd}
    {MNZU  nfet_g5v0d10v5 8    0.5  1  vs   off   z     gnd}
    {MPI   pfet_g5v0d10v5 2    0.5  1  off  on    vs    vs}
    {MPT   pfet_g5v0d10v5 80   0.5  4  bt   g     vs    bt}
    {MPC   pfet_g5v0d10v5 40   0.5  2  g    z     bt    bt}
    {MPZ   pfet_g5v0d10v5 2    1    1  z    g     bt    bt}
} {bt bb}

set y_cap [expr {[dict get $cell_track sf_boot top_edge] + 3.0}]
set x_cap [expr {2.0 + $track_pitch * 12 + 4.0}]
box values ${x_cap}um ${y_cap}um ${x_cap}um ${y_cap}um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CB w 30 l 30 nx 2 ny 4
select cell CB
lassign [bbox] c1 c2 c3 c4
move to ${x_cap}um ${y_cap}um
select cell CB
lassign [bbox] c1 c2 c3 c4
select clear

# The generator joins the plates of a column only, with a metal4 line for
# each plate. The bottom plates are bridged on metal3 across the gap between
# the columns, and the top plates on metal5 over the bottom plates' lines.
set x_bt [dict get $cell_track sf_boot join bt]
set x_bb [dict get $cell_track sf_boot join bb]
set y_bb [expr {$c2 + 15.0}]
set y_bt [expr {$c4 - 15.0}]
set x_gap [expr {($c1 + $c3) / 2.0}]
set x_right [expr {$x_gap + 0.6 + 15.93}]
set x_left  [expr {$c1 + 15.93}]
rect metal3 [expr {$x_bb - 0.2}] [expr {$y_bb - 1.0}] [expr {$c1 + 0.1}] [expr {$y_bb + 1.0}]
rect metal3 [expr {$x_gap - 0.6}] [expr {$y_bb - 1.0}] [expr {$x_gap + 0.6}] [expr {$y_bb + 1.0}]
via2 $x_bb $y_bb
vline $x_bb $y_bb [dict get $cell_track sf_boot bottom bb]
via2 $x_bb [dict get $cell_track sf_boot bottom bb]
foreach x [list $x_bt $x_left $x_right] {
    rect via4 [expr {$x - 0.8}] [expr {$y_bt - 0.8}] [expr {$x + 0.8}] [expr {$y_bt + 0.8}]
}
rect metal5 [expr {$x_bt - 1.0}] [expr {$y_bt - 1.0}] [expr {$x_right + 1.0}] [expr {$y_bt + 1.0}]
via3 $x_bt $y_bt
rect metal3 [expr {$x_bt - 0.3}] [expr {$y_bt - 0.3}] [expr {$x_bt + 0.3}] [expr {$y_bt + 0.3}]
via2 $x_bt $y_bt
vline $x_bt $y_bt [dict get $cell_track sf_boot bottom bt]
via2 $x_bt [dict get $cell_track sf_boot bottom bt]
finish_cell sf_boot

# ---------------------------------------------------------------- POR inverter
set body_saved $body_width
set body_width 20.0
row_cell sf_por {
    {MNPOR nfet_g5v0d10v5 1    0.5  1  por  por_n gnd   gnd}
    {MPPOR pfet_g5v0d10v5 2    0.5  1  por  por_n vs    vs}
}
finish_cell sf_por
set body_width $body_saved

# ---------------------------------------------------------------- clamps
row_cell sf_clamp {
    {MPCL_a pfet_g5v0d10v5 100  0.5  10 lx_a  vs    vs    vs}
    {MPCL_b pfet_g5v0d10v5 100  0.5  10 lx_b  vs    vs    vs}
}
finish_cell sf_clamp

# ---------------------------------------------------------------- top cell
load sf_matrix

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell
}

# y of a cell's track for a net in the top cell
proc port_y {cell y_cell net} {
    global cell_track cell_origin
    set y0 [lindex [dict get $cell_origin $cell] 1]
    if {[dict exists $cell_track $cell bottom $net]} {
        set y [dict get $cell_track $cell bottom $net]
    } else {
        set y [dict get $cell_track $cell top $net]
    }
    return [expr {$y_cell + $y - $y0}]
}

# vertical line from the first y to the last, with a via at every y
proc drop {x ys} {
    vline $x [lindex $ys 0] [lindex $ys end]
    foreach y $ys { via2 $x $y }
}

# line from a via1 to a track
proc rise {x y1 y2} {
    vline $x $y1 $y2
    via2 $x $y2
}

# offset from a cell's own x to the top cell's, once placed at x
proc shift {cell x} {
    global cell_origin
    return [expr {$x - [lindex [dict get $cell_origin $cell] 0]}]
}

# The GDS labels only the ports. Each inner net gets a point on its metal3
# track under its flat schematic name, written to sf_matrix.nets and not to
# the GDS, so that the extraction for simulation can name it.
set anchors {}
proc anchor {net x y} {
    global anchors
    lappend anchors [format "%-16s %10.3f %10.3f" $net $x $y]
}

# a cell's inner nets, at the left end of their tracks
proc anchor_cell {cell instance x_cell y_cell nets} {
    foreach net $nets {
        anchor ${instance}_$net [expr {[shift $cell $x_cell] + 1.0}] [port_y $cell $y_cell $net]
    }
}

# ---------------------------------------------------------------- switch row
# Columns left to right; on each, the source net is on the upper strap and
# the drain net on the lower. lx_a is split by cb_n and joined on metal4.
set columns {
    {sa1 lx_a pz_p 1000 50 1}
    {sc2 cb_n pz_p 600  30 0}
    {sc1 cb_n pz_n 600  30 0}
    {sa2 lx_a pz_n 1000 50 1}
    {sb2 lx_b pz_n 1000 50 0}
    {sb1 lx_b cb_p 1000 50 1}
}
set sense {
    sc2 {{MSSP_B cb_n sns_p} {MSSN_B pz_p sns_n}}
    sc1 {{MSSP_A cb_n sns_p} {MSSN_A pz_n sns_n}}
}

# sc1 and sc2 share their bootstrap with their sense pair. It is placed in
# the column's empty boot slot and lifts its gates over the power switch's
# source, which rises to VS/2 while CB is nearly empty.
set sense_boot {sc2 {xboot_sns_b g_sns_b} sc1 {xboot_sns_a g_sns_a}}

set x_first [expr {[lindex [dict get $cell_size sf_por] 0] + 4.0}]
set y_gnd    12.5
set y_gate   13.5
set y_sense  14.5
set y_sns_p -14.5
set y_sns_n -15.5
set upper {0.8 9.6}
set lower {-9.6 -0.8}
set x_end [expr {$x_first + [llength $columns] * $column_width}]

track $y_gnd 0.5 $x_end
set i 0
foreach column $columns {
    lassign $column name drain source width fingers booted
    set x0 [expr {$x_first + $i * $column_width}]
    track $y_gate [expr {$x0 + 0.5}] [expr {$x0 + $column_width - 0.5}]
    if {![dict exists $sense_boot $name]} {
        anchor g_$name [expr {$x0 + 1.0}] $y_gate
    }

    # power switch
    set shape [device MSN_$name nfet_g5v0d10v5 $width 0.5 $fingers [expr {$x0 + 25.0}] 0 viagt 100]
    set pad [dict get $shape pad_bottom]
    set gates [dict get $shape gates]
    rect metal1 [expr {[lindex $gates 0] - 0.23}] $pad [expr {[lindex $gates end] + 0.23}] [expr {$pad + 0.32}]
    foreach xg [lsort -real $gates] {
        via1 $xg [expr {$pad + 0.03}]
        vline $xg [expr {$pad + 0.03}] $y_gate
        via2 $xg $y_gate
    }
    set k 0
    foreach xc [dict get $shape columns] {
        set band [expr {$k % 2 ? $upper : $lower}]
        rect metal1 [expr {$xc - 0.16}] [lindex $band 0] [expr {$xc + 0.16}] [lindex $band 1]
        rect via1 [expr {$xc - 0.13}] [lindex $band 0] [expr {$xc + 0.13}] [lindex $band 1]
        incr k
    }
    set xr [expr {[dict get $shape cx] - [dict get $shape ring_x]}]
    set yr [expr {[dict get $shape ring_y] - 0.13}]
    via1 $xr $yr {0.03 0.03 0.03 0.03}
    rise $xr [expr {$yr + 0.26}] $y_gnd

    # sense switches beside it, same orientation, their gates on a track of
    # their own that runs to the spine
    if {[dict exists $sense $name]} {
        set xs [expr {[dict get $shape cx] + [dict get $shape hw] + 4.0}]
        lassign [dict get $sense_boot $name] boot_name sense_gate
        set x_spine [expr {[shift sf_drv $x0] + $body_width + 1.0}]
        track $y_sense [expr {$xs - 1.0}] [expr {$x_spine + 7.5}]
        anchor $sense_gate [expr {$xs - 0.5}] $y_sense
        foreach pair [dict get $sense $name] {
            lassign $pair sname snet output
            set s [device $sname nfet_g5v0d10v5 10 0.5 1 $xs 0 viagl 100]
            set xg [lindex [dict get $s gates] 0]
            set pad [dict get $s pad_bottom]
            rect metal1 [expr {$xg - 0.13}] $pad [expr {$xg + 0.13}] 11.8
            via1 $xg 11.5
            rise $xg 11.76 $y_sense
            lassign [dict get $s columns] xd xo
            set band [expr {$snet eq $source ? $upper : $lower}]
            set y1 [expr {max([lindex $band 0], -4.8)}]
            set y2 [expr {min([lindex $band 1], 4.8)}]
            rect metal1 [expr {$xd - 0.16}] $y1 [expr {$xd + 0.16}] $y2
            rect via1 [expr {$xd - 0.13}] $y1 [expr {$xd + 0.13}] $y2
            # The output leaves under the strap on a narrow line clear of
            # the lower gate contact.
            rect metal1 [expr {$xo - 0.015}] -13.0 [expr {$xo + 0.125}] [expr {[dict get $s strip_bottom] + 0.2}]
            via1 $xo -13.0
            set y_out [expr {$output eq "sns_p" ? $y_sns_p : $y_sns_n}]
            rise $xo -12.74 $y_out
            set xr [expr {$xs - [dict get $s ring_x]}]
            rect metal1 [expr {$xr - 0.13}] [expr {[dict get $s ring_y] - 0.3}] [expr {$xr + 0.13}] 11.8
            via1 $xr 11.5
            rise $xr 11.76 $y_gnd
            set xs [expr {$xs + 2 * [dict get $s hw] + 4.0}]
        }
    }
    incr i
}

# straps: metal2 and metal3 joined by via2, one strap per run of equal nets
foreach band [list $upper $lower] index {2 1} {
    set runs {}
    set i 0
    foreach column $columns {
        set net [lindex $column $index]
        set x0 [expr {$x_first + $i * $column_width}]
        if {[llength $runs] && [lindex $runs end 0] eq $net} {
            lset runs end 2 [expr {$x0 + $column_width}]
        } else {
            lappend runs [list $net $x0 [expr {$x0 + $column_width}]]
        }
        incr i
    }
    lassign $band y1 y2
    foreach run $runs {
        lassign $run net x1 x2
        set x1 [expr {$x1 + 0.5}]
        set x2 [expr {$x2 - 0.5}]
        rect metal2 $x1 $y1 $x2 $y2
        rect metal3 $x1 $y1 $x2 $y2
        rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        box values [expr {$x1 + 1.0}]um [expr {$y1 + 1.0}]um [expr {$x1 + 3.0}]um [expr {$y2 - 1.0}]um
        label $net c metal3
    }
}

# lx_a over the cb_n strap
set xa1 [expr {$x_first + 1.0}]
set xa2 [expr {$x_first + 4 * $column_width - 1.0}]
lassign $lower y1 y2
rect metal4 $xa1 [expr {$y1 + 0.2}] $xa2 [expr {$y2 - 0.2}]
foreach x [list $xa1 [expr {$xa2 - $column_width + 2.0}]] {
    rect via3 [expr {$x + 5.0}] [expr {$y1 + 0.4}] [expr {$x + $column_width - 3.0}] [expr {$y2 - 0.4}]
}

# sense outputs
foreach net {sns_p sns_n} y [list $y_sns_p $y_sns_n] {
    track $y 0.5 $x_end
    box values 1um [expr {$y - 0.2}]um 3um [expr {$y + 0.2}]um
    label $net c metal3
}

# ---------------------------------------------------------------- drivers
set y_boot [expr {$y_gate + 3.0}]
set y_drv  [expr {$y_boot + [lindex [dict get $cell_size sf_boot] 1] + 3.0}]
set y_bus  [expr {$y_drv + [lindex [dict get $cell_size sf_drv] 1] + 3.0}]
set buses {vs gnd vdd18 por por_n en_sa1 en_sc2 en_sc1 en_sa2 en_sb2 en_sb1}
set bus_y {}
set k 0
foreach net $buses {
    set y [expr {$y_bus + 2.0 * $k}]
    dict set bus_y $net $y
    rect metal3 0.5 [expr {$y - 0.5}] $x_end [expr {$y + 0.5}]
    if {$net ne "por"} {
        box values 1um [expr {$y - 0.4}]um 3um [expr {$y + 0.4}]um
        label $net c metal3
    } else {
        anchor $net 2.0 $y
    }
    incr k
}

set i 0
foreach column $columns {
    lassign $column name drain source width fingers booted
    set x0 [expr {$x_first + $i * $column_width}]
    set xs [expr {[shift sf_drv $x0] + $body_width + 1.0}]
    place sf_drv $x0 $y_drv
    anchor_cell sf_drv xdrv_$name $x0 $y_drv {enb x xb y}
    set y_vs   [port_y sf_drv $y_drv vs]
    set y_gndd [port_y sf_drv $y_drv gnd]
    set y_out  [port_y sf_drv $y_drv drv]
    drop [expr {$xs + 2}] [list [dict get $bus_y vdd18] [port_y sf_drv $y_drv vdd18]]
    drop [expr {$xs + 3}] [list [dict get $bus_y por] [port_y sf_drv $y_drv por]]
    drop [expr {$xs + 4}] [list [dict get $bus_y por_n] [port_y sf_drv $y_drv por_n]]
    drop [expr {$xs + 5}] [list [dict get $bus_y en_$name] [port_y sf_drv $y_drv en]]
    if {$booted} {
        place sf_boot $x0 $y_boot
        anchor_cell sf_boot xboot_$name $x0 $y_boot {off gd bb z bt}
        anchor drv_$name [expr {[shift sf_drv $x0] + 1.0}] $y_out
        drop $xs [list [dict get $bus_y vs] $y_vs [port_y sf_boot $y_boot vs]]
        drop [expr {$xs + 1}] [list [dict get $bus_y gnd] $y_gndd [port_y sf_boot $y_boot gnd] $y_gnd]
        drop [expr {$xs + 6}] [list $y_out [port_y sf_boot $y_boot on]]
        drop [expr {$xs + 7}] [list [port_y sf_boot $y_boot g] $y_gate]
        set y_s [port_y sf_boot $y_boot s]
        vline [expr {$xs + 8.5}] [expr {$y_s + 0.5}] 4.5 1.0 metal4
        via3 [expr {$xs + 8.5}] $y_s
        via3 [expr {$xs + 8.5}] 5.0
    } elseif {[dict exists $sense_boot $name]} {
        # one bootstrap for the power switch and its sense pair
        lassign [dict get $sense_boot $name] boot_name sense_gate
        place sf_boot $x0 $y_boot
        anchor_cell sf_boot $boot_name $x0 $y_boot {off gd bb z bt}
        anchor drv_$name [expr {[shift sf_drv $x0] + 1.0}] $y_out
        drop $xs [list [dict get $bus_y vs] $y_vs [port_y sf_boot $y_boot vs]]
        drop [expr {$xs + 1}] [list [dict get $bus_y gnd] $y_gndd [port_y sf_boot $y_boot gnd] $y_gnd]
        drop [expr {$xs + 6}] [list $y_out [port_y sf_boot $y_boot on]]
        drop [expr {$xs + 7}] [list [port_y sf_boot $y_boot g] $y_sense $y_gate]
        set y_s [port_y sf_boot $y_boot s]
        vline [expr {$xs + 8.5}] [expr {$y_s + 0.5}] 4.5 1.0 metal4
        via3 [expr {$xs + 8.5}] $y_s
        via3 [expr {$xs + 8.5}] 5.0
    } else {
        drop $xs [list [dict get $bus_y vs] $y_vs]
        drop [expr {$xs + 1}] [list [dict get $bus_y gnd] $y_gndd $y_gnd]
        drop [expr {$xs + 6}] [list $y_out $y_gate]
    }
    incr i
}

# POR inverter left of the first column
set y_por [expr {$y_bus - [lindex [dict get $cell_size sf_por] 1] - 3.0}]
place sf_por 0.5 $y_por
set xp [expr {[shift sf_por 0.5] + 21.0}]
drop $xp [list [dict get $bus_y vs] [port_y sf_por $y_por vs]]
drop [expr {$xp + 1}] [list [dict get $bus_y gnd] [port_y sf_por $y_por gnd]]
drop [expr {$xp + 2}] [list [dict get $bus_y por] [port_y sf_por $y_por por]]
drop [expr {$xp + 3}] [list [dict get $bus_y por_n] [port_y sf_por $y_por por_n]]

# Clamps under the switch row, left; lx_a rises into sa1's drain strap, lx_b
# runs right under the row and rises into sb2's, and VS goes up on metal4
# left of the row, clear of the bootstrap capacitors' metal4.
set y_clamp [expr {-18.0 - [lindex [dict get $cell_size sf_clamp] 1]}]
place sf_clamp 0.5 $y_clamp
set y_cl_a  [port_y sf_clamp $y_clamp lx_a]
set y_cl_b  [port_y sf_clamp $y_clamp lx_b]
set y_cl_vs [port_y sf_clamp $y_clamp vs]
set x_cl_a [expr {$x_first + 10.0}]
set x_cl_b [expr {$x_first + 4 * $column_width + 10.0}]
set y_strap [expr {([lindex $lower 0] + [lindex $lower 1]) / 2.0}]
set x_cl_vs 12.0

# via3 with pads on both metals
proc pad3 {x y} {
    rect metal3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect metal4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    via3 $x $y
}

vline $x_cl_a $y_cl_a $y_strap 1.0 metal4
pad3 $x_cl_a $y_cl_a
pad3 $x_cl_a $y_strap
rect metal3 [expr {$x_cl_a + 20.0}] [expr {$y_cl_b - 0.2}] [expr {$x_cl_b + 0.4}] [expr {$y_cl_b + 0.2}]
vline $x_cl_b $y_cl_b $y_strap 1.0 metal4
pad3 $x_cl_b $y_cl_b
pad3 $x_cl_b $y_strap
vline $x_cl_vs $y_cl_vs [dict get $bus_y vs] 1.0 metal4
pad3 $x_cl_vs $y_cl_vs
pad3 $x_cl_vs [dict get $bus_y vs]

# ---------------------------------------------------------------- output
select top cell
save sf_matrix
gds write sf_matrix.gds

set channel [open sf_matrix.nets w]
puts $channel [join $anchors \n]
close $channel
quit -noprompt
