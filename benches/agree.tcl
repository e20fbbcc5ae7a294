# ------------------------------------------------------------------------------
# agree.tcl
# Model against transistors on one flip at 47 uH
# ------------------------------------------------------------------------------

foreach library {sfmeasure sfbench sfharvest sfmodel sfparams} {
    source [file join [pwd] tcl $library.tcl]
}

set inductance 47e-6
set resistance 10

# ---------------------------------------------------------------- block runs and model
set params [sfp::measure block]
set path [sfp::write_params [file join [sfb::run_dir] model.params] $params]
set options [list +inductance=$inductance +resistance=$resistance]

# The code is the one that the model's own calibration settles on: it runs
# the logic's search on the measured search widths, as the transistor
# calibration would, without the 50 ms of a calibration from reset.
set harvest [sfp::run_model model_harvest $path [concat +mode=harvest $options] {cal_code}]
set code [expr {int([dict get $harvest cal_code])}]

# ---------------------------------------------------------------- transistor flip
# Restarts of the whole interface from the rectifier run's state 1 ms before
# its turn-off, at the forced code: two with CB at 0.55 and 0.63 of VS give
# the code's balance, and a third starts from that balance.
set saved [dict get $params saved]
set result [dict get [sfh::evaluate agree $inductance $resistance [list $saved] [list $code]] $code]
set vb [dict get $result balance]

sfh::restart_deck agree_flip $inductance $resistance $saved $code $vb "agree code $code from CB at its balance"
sfb::run agree_flip
lassign [sfh::single_flip agree_flip] table transistor_flip
if {[sfh::delivered $table $transistor_flip] > $sfh::conduction_limit} {
    error "agree: the rectifier conducted during the flip at code $code"
}
set transistors [sfm::flip_efficiency $transistor_flip]

# ---------------------------------------------------------------- model flip
set flip [sfp::run_model model_flip $path [concat +mode=flip +code=$code +vb=$vb $options] \
    {flip_eff_pct vpn_after_v}]
set model [dict get $flip flip_eff_pct]

sfb::print delta_pts               [expr {$model - $transistors}]
sfb::print flip_eff_model_pct      $model
sfb::print flip_eff_transistor_pct $transistors
sfb::print code                    $code %d
sfb::print cb_balance_v            $vb
sfb::print cb_drift_mv             [expr {1e3 * [sfh::drift $table $transistor_flip]}]
