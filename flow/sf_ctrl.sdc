# ------------------------------------------------------------------------------
# sf_ctrl.sdc
# Timing constraints of the flip sequencer
# ------------------------------------------------------------------------------

current_design sf_ctrl

# ---------------------------------------------------------------- clocks
# tick is high for the dead time between steps, 50 ns at its shortest, and
# every step starts on its falling edge.
set tick_period 2500.0
set dead_time   50.0

create_clock -name tick -period $tick_period -waveform [list 0 $dead_time] [get_ports tick]

# The arming edges come from the rectifier once a piezo cycle, far slower
# than tick. The period given only bounds the toggle flags' own loops.
create_clock -name off_p -period $tick_period [get_ports off_p]
create_clock -name off_n -period $tick_period [get_ports off_n]

# tick runs only while run is high, and every arming flag raises run, so the
# first tick that samples a flag comes a whole timer period after it moved.
# No path between the groups is timed.
set_clock_groups -asynchronous -group {tick} -group {off_p} -group {off_n}

set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- drive and load
# Each input comes through a kit buf_1 (rst_n through an inv_1), and each
# output drives a kit buf_2 and its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports rst_n]
set_load 0.005 [all_outputs]

# ---------------------------------------------------------------- inputs
# res and the VS flags come from comparators that run freely against tick.
set sensed [get_ports {res vs_cal vs_high}]
set_input_delay -clock tick -max [expr {0.2 * $tick_period}] $sensed
set_input_delay -clock tick -min 0.0                        $sensed

# The POR moves rst_n with tick stopped (run is low in reset), so the release
# never meets a tick edge and has no removal check. Its zero delay keeps the
# recovery check timed. The enables drop in reset through the clear of their
# registers, an arc that STA does not time.
set_input_delay -clock tick 0.0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# code_force and code_in are board straps, which never change while the
# logic runs.
set straps [get_ports {code_force code_in[*]}]
set_input_delay -clock tick 0.0 $straps
set_false_path -from $straps

# ---------------------------------------------------------------- outputs
# The timer code and the switch enables must settle within the dead time,
# before the next step starts on the falling edge of tick.
set_output_delay -clock tick -clock_fall -max 10.0 [all_outputs]
set_output_delay -clock tick -clock_fall -min 0.0  [all_outputs]

# sense biases the residual comparator from the start of a search flip's
# wait, a whole timer period before the comparator is read, so it is held to
# the next rising edge of tick rather than to the dead time.
set_output_delay -clock tick -max 10.0 [get_ports sense]
set_output_delay -clock tick -min 0.0  [get_ports sense]
