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

.control
set num_threads=1
save v(rect_vs) v(rect_vin) v(rect_gate)
tran 1u 1.4m 0 1u

* rectifier turn-off threshold
meas tran rect_half  find v(rect_vs) at=50u
let rect_level = rect_half/2
meas tran rect_vp    find v(rect_vin) when v(rect_gate)=$&rect_level rise=1 td=400u
let rect_offset_mv = (rect_vp - rect_half)*1e3
print rect_offset_mv
.endc

.end
