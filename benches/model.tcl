# ------------------------------------------------------------------------------
# model.tcl
# Model parameters from block runs, and harvested power
# ------------------------------------------------------------------------------

foreach library {sfmeasure sfbench sfmodel sfparams} {
    source [file join [pwd] tcl $library.tcl]
}

# ---------------------------------------------------------------- block runs
set params [sfp::measure block]
set path [sfp::write_params [file join [sfb::run_dir] model.params] $params]

# ---------------------------------------------------------------- measured parameters
sfb::print r_a_ohm              [dict get $params r_a]
sfb::print r_b_ohm              [dict get $params r_b]
sfb::print r_z_ohm              [dict get $params r_z]
sfb::print r_pass_kohm          [expr {1e-3 * [dict get $params r_pass]}]
sfb::print t_off_delay_us       [expr {1e6 * [dict get $params t_off_delay]}]
sfb::print i_off_threshold_ua   [expr {1e6 * [dict get $params i_off_threshold]}]
sfb::print v_turn_on_mv         [expr {1e3 * [dict get $params v_turn_on]}]
sfb::print t_dead_ns            [expr {1e9 * [dict get $params t_dead]}]
sfb::print v_res_offset_mv      [expr {1e3 * [dict get $params v_res_offset]}]
sfb::print i_quiescent_ua       [expr {1e6 * [dict get $params i_quiescent]}]
foreach code {0 8 16 17 24 31} {
    sfb::print [format width_run_c%02d_us $code] [expr {1e6 * [lindex [dict get $params width_run] $code]}]
}
foreach code {0 16 31} {
    sfb::print [format width_search_c%02d_us $code] [expr {1e6 * [lindex [dict get $params width_search] $code]}]
}

# ---------------------------------------------------------------- model
set figures [sfp::run_model model_harvest $path {+mode=harvest} \
    {cal_code flip_eff_pct cb_balance_v power_uw bridge_power_uw power_ratio}]

sfb::print power_ratio     [dict get $figures power_ratio]
sfb::print power_uw        [dict get $figures power_uw]
sfb::print bridge_power_uw [dict get $figures bridge_power_uw]
sfb::print flip_eff_pct    [dict get $figures flip_eff_pct]
sfb::print cal_code        [dict get $figures cal_code] %d
sfb::print cb_balance_v    [dict get $figures cb_balance_v]
