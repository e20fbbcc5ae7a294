# ------------------------------------------------------------------------------
# harvest.tcl
# Calibration, flip efficiency and harvested power at 47 uH
# ------------------------------------------------------------------------------

foreach library {sfmeasure sfbench sfharvest} {
    source [file join [pwd] tcl $library.tcl]
}

set vs          [sfb::env SIGNOFF_VDD]
set inductance  47e-6
set resistance  10
set bridge_volts {0.3 0.5 0.7 0.9 1.1 1.3 1.5 1.7}

# ---------------------------------------------------------------- calibration from reset
set table [sfh::calibrate cal $inductance $resistance {i(vitr) v(xtop.rst_n)}]
set final_code [sfh::calibrated_code $table]

set time  [sfm::column $table time]
set code  [sfm::column $table code]
set reset_time {}
foreach t $time level [sfm::column $table v(xtop.rst_n)] {
    if {$level > 0.9} {
        set reset_time $t
        break
    }
}
if {$reset_time eq {}} {
    error "harvest: the POR never released the logic"
}
set settle_time $reset_time
set previous {}
foreach t $time value $code {
    if {$t >= $reset_time && $previous ne {} && $value != $previous} {
        set settle_time $t
    }
    set previous $value
}
set crossings [sfm::crossings $time [sfm::column $table i(vitr)] $reset_time $settle_time]

sfb::print cal_code $final_code %d
sfb::print cal_crossings $crossings %d

# ---------------------------------------------------------------- CB balance
# Restarts from 1 ms before the last two calibration flips, a rising and a
# falling one, with CB at 0.55 and 0.63 of VS.
set cal_flips [sfh::flips_of $table]
set saved [list [sfh::saved_state $table [lindex $cal_flips end-1]] \
    [sfh::saved_state $table [lindex $cal_flips end]]]
set vb_balance [dict get [sfh::evaluate balance $inductance $resistance $saved $final_code] $final_code balance]
sfb::print cb_balance_v $vb_balance
sfb::print cb_balance_pct [expr {100.0 * $vb_balance / $vs}]

# ---------------------------------------------------------------- measured flips and power
set vectors {}
set probes {}
set lets {}
for {set k 0} {$k < [llength $bridge_volts]} {incr k} {
    lappend vectors p_bridge$k
    lappend probes v(bs$k) i(vbo$k)
    append lets "let p_bridge$k = v(bs$k) * i(vbo$k)\n"
}
set control [sfh::control meas 30.4e-3 $vectors -probes $probes -lets $lets]
sfb::write_deck meas "[sfb::preamble {harvest measured flips}][sfh::board $inductance $resistance $vb_balance $final_code][sfh::bridges $bridge_volts]$control"
sfb::run meas
set table [sfb::table meas]
set time  [sfm::column $table time]
set flips [sfh::flips_of $table]
if {[llength $flips] != 3} {
    error "harvest: [llength $flips] flips in the measured run, expected 3"
}

# CB's drift a flip over one full cycle, a falling and a rising flip; a
# ripple between the two that cancels over the cycle is no drift.
set vb_first [sfh::value_at $table vb [dict get [lindex $flips 0] start]]
set vb_third [sfh::value_at $table vb [dict get [lindex $flips 2] start]]
set drift [expr {($vb_third - $vb_first) / 2.0}]
sfb::print cb_drift_mv [expr {1e3 * $drift}]
if {abs($drift) > 1e-3} {
    error "harvest: CB drifts [format %.2f [expr {1e3 * $drift}]] mV a flip from its balance"
}
sfb::print flip_eff_pct [sfm::worst_efficiency $flips]

# one full cycle, from the end of the first flip to the end of the third
set t_begin [dict get [lindex $flips 0] end]
set t_end   [dict get [lindex $flips 2] end]
if {abs(($t_end - $t_begin) - 20e-3) > 0.5e-3} {
    error "harvest: flips are not one period apart"
}
set p_harvest [sfm::mean_value $time [sfm::column $table p_hold] $t_begin $t_end]

set p_best {}
set best_index {}
for {set k 0} {$k < [llength $bridge_volts]} {incr k} {
    set p [sfm::mean_value $time [sfm::column $table p_bridge$k] $t_begin $t_end]
    if {$p_best eq {} || $p > $p_best} {
        set p_best $p
        set best_index $k
    }
}
if {$best_index == 0 || $best_index == [llength $bridge_volts] - 1} {
    error "harvest: the bridge's best load lies outside the held voltages"
}
if {$p_best <= 0 || $p_harvest <= 0} {
    error "harvest: no harvested power"
}

sfb::print p_harvest_uw [expr {1e6 * $p_harvest}]
sfb::print p_bridge_uw [expr {1e6 * $p_best}]
sfb::print bridge_best_v [lindex $bridge_volts $best_index]
sfb::print power_ratio [expr {$p_harvest / $p_best}]
