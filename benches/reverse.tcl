# ------------------------------------------------------------------------------
# reverse.tcl
# Reverse charge over one half-cycle and its flip
# ------------------------------------------------------------------------------

foreach library {sfmeasure sfbench sfharvest} {
    source [file join [pwd] tcl $library.tcl]
}

set vs         [sfb::env SIGNOFF_VDD]
set inductance 47e-6
set resistance 10

# ---------------------------------------------------------------- calibration from reset
# From reset no flip has yet swung VPN, so the rectifier conducts only
# while VS is below the transducer's open-circuit peak, about 4.0 V, and a
# run from reset at 5.0 V would see no turn-off to flip at. The search is
# made with VS held at the corner's supply, or at 4.0 V where that is
# higher; the code is kept when VS later rises, as in the interface. Only
# the code is read, so the run ends once the last decision is made.
set vs_search [expr {min($vs, 4.0)}]
set table [sfh::calibrate cal $inductance $resistance {} $vs_search 0]
set code  [sfh::calibrated_code $table]
sfb::print cal_code $code %d
sfb::print search_vs_v $vs_search

# ---------------------------------------------------------------- measured half-cycle
# The run restarts just after a rising flip has left VPN at 0.65 VS with CB
# near its balance; the positive half follows, and its turn-off flips at the
# calibrated code, forced through code_force.
set vectors {v(xtop.off_p) v(vs) v(xtop.vs_high)}
set text [sfb::preamble "reverse charge at code $code"]
append text [sfh::board $inductance $resistance [expr {0.6 * $vs}] $code [list [expr {0.65 * $vs}] 0]]
append text [sfh::control half 10.4e-3 $vectors]
sfb::write_deck half $text
sfb::run half
set table [sfb::table half]
set time  [sfm::column $table time]
set vpn   [sfm::column $table vpn]
set flips [sfh::flips_of $table]
if {[llength $flips] != 1} {
    set flag [tcl::mathfunc::max {*}[sfm::column $table v(xtop.vs_high)]]
    error "reverse: [llength $flips] flips, expected the falling one\
        (vs_high reached [format %.2f $flag] V, VS [format %.3f [lindex [sfm::column $table v(vs)] end]] V)"
}
set flip [lindex $flips 0]

# current into CS is the IP's supply current turned round
set into_store [lmap current [sfm::column $table i_ip] {expr {-$current}}]
set t_begin [lindex $time 0]
set t_end   [expr {[dict get $flip end] + 1e-6}]
set dv      [expr {[sfh::value_at $table v(vs) [dict get $flip start]] - [lindex $vpn 0]}]
set floor   [sfm::half_cycle_charge $sfh::ip_amp $sfh::frequency $sfh::cp $dv]
set result  [sfm::reverse_charge $time $into_store [sfm::column $table v(xtop.off_p)] 0.9 \
    $t_begin $t_end $floor]

sfb::print expected_nc [expr {1e9 * $floor}]
sfb::print delivered_nc [expr {1e9 * [dict get $result delivered]}]
sfb::print reverse_nc [expr {1e9 * [dict get $result reverse]}]
sfb::print ratio_pct [dict get $result ratio_pct]
