# ------------------------------------------------------------------------------
# flip_wave.tcl
# One calibrated triple flip at 47 uH for the datasheet
# ------------------------------------------------------------------------------

foreach library {sfmeasure sfbench sfharvest} {
    source [file join [pwd] tcl $library.tcl]
}

set inductance 47e-6
set resistance 10
set enables    {en_sa1 en_sa2 en_sb1 en_sb2 en_sc1 en_sc2}
set margin     3e-6

# ---------------------------------------------------------------- calibration and balance
# The same steps as the harvest bench: calibration from reset, then the CB
# balance from restarts of the last rising and falling calibration flips.
set table [sfh::calibrate cal $inductance $resistance {}]
set code  [sfh::calibrated_code $table]
set cal_flips [sfh::flips_of $table]
if {[llength $cal_flips] < 2} {
    error "flip_wave: [llength $cal_flips] flips in the calibration run"
}
set saved [list [sfh::saved_state $table [lindex $cal_flips end-1]] \
    [sfh::saved_state $table [lindex $cal_flips end]]]
set vb [dict get [sfh::evaluate balance $inductance $resistance $saved $code] $code balance]

# ---------------------------------------------------------------- one falling flip
set vectors [list {i(l.xl1.lw)}]
foreach name $enables {
    lappend vectors "v(xtop.$name)"
}
sfh::restart_deck wave $inductance $resistance [lindex $saved 1] $code $vb \
    "falling triple flip at 47 uH, code $code, CB at its balance" $vectors
sfb::run wave
lassign [sfh::single_flip wave] table flip

# ---------------------------------------------------------------- waveform window
# Time from the flip's start in microseconds, the inductor current in mA
# and each enable in volts, from a little before the flip to a little after.
set t_start [dict get $flip start]
set t_end   [dict get $flip end]
set columns [list [sfm::column $table time] [sfm::column $table vpn] \
    [sfm::column $table {i(l.xl1.lw)}]]
foreach name $enables {
    lappend columns [sfm::column $table "v(xtop.$name)"]
}

set path [file join [sfb::run_dir] flip_wave.dat]
set handle [open $path w]
puts $handle "# time_us vpn_v il_ma [join $enables { }]"
set rows 0
foreach t [lindex $columns 0] vpn [lindex $columns 1] current [lindex $columns 2] \
        sa1 [lindex $columns 3] sa2 [lindex $columns 4] sb1 [lindex $columns 5] \
        sb2 [lindex $columns 6] sc1 [lindex $columns 7] sc2 [lindex $columns 8] {
    if {$t < $t_start - $margin || $t > $t_end + $margin} {
        continue
    }
    puts $handle [format "%.4f %.4f %.4f %.3f %.3f %.3f %.3f %.3f %.3f" \
        [expr {1e6 * ($t - $t_start)}] $vpn [expr {1e3 * $current}] $sa1 $sa2 $sb1 $sb2 $sc1 $sc2]
    incr rows
}
close $handle
if {$rows < 100} {
    error "flip_wave: only $rows points around the flip"
}

sfb::print cal_code $code %d
sfb::print cb_balance_v $vb
sfb::print flip_eff_pct [sfm::flip_efficiency $flip]
sfb::print flip_us [expr {1e6 * ($t_end - $t_start)}]
sfb::print wave_points $rows %d
