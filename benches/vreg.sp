* sf_vreg logic supply, reset and VS flags
* ------------------------------------------------------------------------------
* vreg.sp
* Logic supply, reset release and VS flags
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- VS profile
* 0 to 2.5 V in 2 ms, held for the quiescent mean, 2.2 V, the corner's VS with a
* timer-sized burst on vdd18 while run is high and the same burst with run low,
* then 2.5 V and slow ramps up to 5.6 V and back to 2.5 V for the flags' trip
* points.
.param vlow = 2.2
.param vtop = 5.6
vsource vsrc 0 pwl(0 0 2m 2.5 10m 2.5 11m {vlow} 14m {vlow} 15m {vdd} 20m {vdd} 21m 2.5 41m {vtop} 61m 2.5)
rsource vsrc vs 1k

* ---------------------------------------------------------------- cells, each supply pin metered
vref_pin vs vs_ref 0
vreg_pin vs vs_reg 0
xref vs_ref 0 ib_tmr ib_res ib_reg sf_ref
xreg vs_reg 0 ib_reg vdd18 rst_n por_n vs_cal vs_high run sf_vreg

* ---------------------------------------------------------------- next stages
* The timer receives its bias into a PMOS diode on vdd18, the residual comparator into one on VS.
xtimer_bias ib_tmr ib_tmr vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xres_bias ib_res ib_res vs vs sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
crst rst_n 0 20f
cpor por_n 0 20f
ccal vs_cal 0 10f
chigh vs_high 0 10f

* ---------------------------------------------------------------- fast ramp copy
* A second pair sees VS rise to the corner's value in 10 us, for the vdd18 peak
* and the reset release time.
vfast fast_src 0 pwl(0 0 10u {vdd})
rfast fast_src fast_vs 10
xref_fast fast_vs 0 fast_tmr fast_res fast_ib sf_ref
xreg_fast fast_vs 0 fast_ib fast_vdd18 fast_rst_n fast_por_n fast_cal fast_high 0 sf_vreg
xfast_timer fast_tmr fast_tmr fast_vdd18 fast_vdd18 sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfast_res fast_res fast_res fast_vs fast_vs sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------- flip burst
* A timer run draws a few microamps for about 200 us, with run high from the
* logic's kit cell on vdd18, which turns the follower's boost on. The same
* burst follows with run low, the follower at its idle bias.
vrun_in run_in 0 pwl(0 0 16.99m 0 16.991m 1.8 17.201m 1.8 17.202m 0)
xrun_buf run_in 0 0 vdd18 vdd18 run sky130_fd_sc_hd__buf_2
iburst vdd18 0 pulse(0 3u 17m 1u 1u 200u 1)
iburst_idle vdd18 0 pulse(0 3u 18.5m 1u 1u 200u 1)

.control
set num_threads=1
tran 5u 61m

* ---------------------------------------------------------------- figures
meas tran iref avg i(vref_pin) from=8m to=10m
meas tran ireg avg i(vreg_pin) from=8m to=10m
meas tran vdd_low find v(vdd18) at=14m
meas tran vdd_top find v(vdd18) at=16.9m
meas tran rst_top find v(rst_n) at=16.9m
meas tran vdd_burst min v(vdd18) from=17m to=17.3m
meas tran vdd_after max v(vdd18) from=17.2m to=18.4m
meas tran vdd_idle_burst min v(vdd18) from=18.5m to=18.8m
meas tran por_early max v(por_n) from=0 to=0.6m
meas tran rst_at find v(vs) when v(rst_n)=0.8 rise=1
meas tran por_at find v(vs) when v(por_n)=1.0 rise=1
meas tran cal_at find v(vs) when v(vs_cal)=0.8 rise=1 from=21m
meas tran high_at find v(vs) when v(vs_high)=0.8 rise=1 from=21m
meas tran cal_fall find v(vs) when v(vs_cal)=0.8 fall=1 from=41m
meas tran high_fall find v(vs) when v(vs_high)=0.8 fall=1 from=41m
meas tran fast_peak max v(fast_vdd18) from=0 to=5m
meas tran fast_rst when v(fast_rst_n)=0.8 rise=1

let iq_ref_na = iref * 1e9
let iq_reg_na = ireg * 1e9
let iq_bias_na = iq_ref_na + iq_reg_na
let droop_mv = (vdd_top - vdd_burst) * 1e3
let droop_idle_mv = (vdd_top - vdd_idle_burst) * 1e3
let rise_after_mv = (vdd_after - vdd_top) * 1e3
echo iq_bias_na = $&iq_bias_na
echo iq_ref_na = $&iq_ref_na
echo iq_reg_na = $&iq_reg_na
echo vdd18_v = $&vdd_top
echo vdd18_2v2_v = $&vdd_low
echo rst_n_v = $&rst_top
echo burst_droop_mv = $&droop_mv
echo burst_droop_run_low_mv = $&droop_idle_mv
echo vdd18_rise_after_run_mv = $&rise_after_mv
echo por_n_early_v = $&por_early
echo rst_release_v = $&rst_at
echo por_release_v = $&por_at
echo vs_cal_v = $&cal_at
echo vs_cal_fall_v = $&cal_fall
echo vs_high_v = $&high_at
echo vs_high_fall_v = $&high_fall
let fast_rst_us = fast_rst * 1e6
echo vdd18_peak_fast_v = $&fast_peak
echo rst_release_fast_us = $&fast_rst_us
.endc
.end
