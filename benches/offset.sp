* comparator turn-off thresholds by slow input ramps
* ------------------------------------------------------------------------------
* offset.sp
* Untrimmed comparator thresholds
* ------------------------------------------------------------------------------

* ==============================================================================
* rectifier comparator
* ==============================================================================

* ---------------------------------------------------------------- sources
* The input first rises well past the turn-on threshold, then falls through
* the turn-off threshold at 50 uV/us, close to the slope it sees at a current zero.
vrect_vs    rect_vs    0          {vdd}
vrect_ramp  rect_drive 0          pwl(0 {vdd-0.2} 100u {vdd-0.2} 300u {vdd+0.2} 400u {vdd+0.03} 1.4m {vdd-0.02})
rrect_src   rect_drive rect_vin   1k

* ---------------------------------------------------------------- comparator
xrect_cmp   rect_vs 0 rect_vin rect_gate  sf_cmp
crect_gate  rect_gate 0           60f

* ==============================================================================
* residual comparator
* ==============================================================================

* ---------------------------------------------------------------- sources
* A slow triangle of +-20 mV about ground, the common mode of a grounded
* switch terminal; the trip points up and down are averaged. sf_rescmp
* leaves ib_res open.
vres_vdd18  res_vdd18  0          1.8
vres_vs     res_vs     0          {vdd}
vres_en     res_en     0          pwl(0 0 2u 0 2.001u 1.8)
vres_ramp   res_ramp   0          pwl(0 -20m 100u -20m 500u 20m 900u -20m)
rres_inp    res_ramp   res_inp    500
rres_inn    0          res_inn    500

* ---------------------------------------------------------------- comparator
xres_cmp    res_vs res_vdd18 0 0 res_en res_inp res_inn res_out  sf_rescmp
cres_out    res_out 0             5f

.control
set num_threads=1
save v(rect_vs) v(rect_vin) v(rect_gate) v(res_ramp) v(res_out)
tran 1u 1.4m 0 1u

* rectifier turn-off threshold
meas tran rect_half  find v(rect_vs) at=50u
let rect_level = rect_half/2
meas tran rect_vp    find v(rect_vin) when v(rect_gate)=$&rect_level rise=1 td=400u
let rect_offset_mv = (rect_vp - rect_half)*1e3
print rect_offset_mv

* residual comparator offset
meas tran res_t_up   when v(res_out)=0.9 rise=1 td=100u
meas tran res_t_down when v(res_out)=0.9 fall=1 td=500u
meas tran res_v_up   find v(res_ramp) at=res_t_up
meas tran res_v_down find v(res_ramp) at=res_t_down
let residual_offset_mv = (res_v_up + res_v_down)/2*1e3
print residual_offset_mv
.endc

.end
