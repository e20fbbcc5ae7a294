* sf_rescmp delay at both ends of the common mode, and idle current
* ------------------------------------------------------------------------------
* rescmp.sp
* Residual comparator delay, decision and supply current
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
vvdd18   vdd18    0        1.8
ven      en       0        pwl(0 0 2u 0 2.001u 1.8)

* ---------------------------------------------------------------- one case
* Each case has its own VS source, so that its current can be read alone.
* The inputs see 500 ohm, about one sense switch. The input is +10 mV from
* the start, so the comparator must have decided high by the end of the
* shortest wait, 2.6 us after en rises; the input then steps to -10 mV and
* back 2 us later. sf_rescmp leaves ib_res open.
.subckt delay_case vs vdd18 en cm res
vdiff    pos      cm       pwl(0 10m 4.6u 10m 4.601u -10m 6.6u -10m 6.601u 10m)
rinp     pos      inp      500
rinn     cm       inn      500
xcmp     vs vdd18 0 0 en inp inn res sf_rescmp
cres     res      0        5f
.ends

* ---------------------------------------------------------------- common modes
vcm_low  cm_low   0        -0.3
vcm_half cm_half  0        {vdd/2}
vvs_low  vs_low   0        {vdd}
vvs_half vs_half  0        {vdd}
xlow     vs_low  vdd18 en cm_low  res_low  delay_case
xhalf    vs_half vdd18 en cm_half res_half delay_case

* ---------------------------------------------------------------- idle at VS 2.5 V
* en held low: the figure is the whole draw of the block from VS.
vvs_idle vs_idle  0        2.5
vcm_idle cm_idle  0        0
xidle    vs_idle vdd18 0 cm_idle res_idle delay_case

.control
set num_threads=1
option method=gear
save v(res_low) v(res_half) i(vvs_low) i(vvs_idle)
tran 1n 9u 0 5n

* supply current
meas tran i_idle avg i(vvs_idle) from=4u to=9u
meas tran i_run  avg i(vvs_low)  from=4u to=4.5u
let current_en_low_2v5_na = -i_idle*1e9
let current_en_high_ua    = -i_run*1e6
echo current_en_low_2v5_na = $&current_en_low_2v5_na
echo current_en_high_ua = $&current_en_high_ua

* decision at the end of the wait, then delay for 10 mV of overdrive
* A failed meas keeps its old value, so every time starts outside its window.
* A case that has not decided or never trips prints its flag as 0 and no delay.
let delay_max = 0
let v_end = 0
let t_fall = 0
let t_rise = 0
meas tran v_end  find v(res_low) at=4.59u
meas tran t_fall when v(res_low)=0.9 fall=1 from=4.59u
meas tran t_rise when v(res_low)=0.9 rise=1 from=6.59u
let trip_low = (v_end gt 1.5) and (t_fall gt 4.6u) and (t_fall lt 5.6u) and (t_rise gt 6.6u) and (t_rise lt 7.6u)
echo trip_low = $&trip_low
if trip_low
  let delay_fall_low_ns = (t_fall - 4.6u)*1e9
  let delay_rise_low_ns = (t_rise - 6.6u)*1e9
  if delay_fall_low_ns gt delay_max
    let delay_max = delay_fall_low_ns
  end
  if delay_rise_low_ns gt delay_max
    let delay_max = delay_rise_low_ns
  end
  echo delay_rise_low_ns = $&delay_rise_low_ns
  echo delay_fall_low_ns = $&delay_fall_low_ns
else
  echo error: the low common-mode case has not decided in the wait or never trips
end

let v_end = 0
let t_fall = 0
let t_rise = 0
meas tran v_end  find v(res_half) at=4.59u
meas tran t_fall when v(res_half)=0.9 fall=1 from=4.59u
meas tran t_rise when v(res_half)=0.9 rise=1 from=6.59u
let trip_half = (v_end gt 1.5) and (t_fall gt 4.6u) and (t_fall lt 5.6u) and (t_rise gt 6.6u) and (t_rise lt 7.6u)
echo trip_half = $&trip_half
if trip_half
  let delay_fall_half_ns = (t_fall - 4.6u)*1e9
  let delay_rise_half_ns = (t_rise - 6.6u)*1e9
  if delay_fall_half_ns gt delay_max
    let delay_max = delay_fall_half_ns
  end
  if delay_rise_half_ns gt delay_max
    let delay_max = delay_rise_half_ns
  end
  echo delay_rise_half_ns = $&delay_rise_half_ns
  echo delay_fall_half_ns = $&delay_fall_half_ns
else
  echo error: the half common-mode case has not decided in the wait or never trips
end

if trip_low and trip_half
  let delay_max_ns = delay_max
  echo delay_max_ns = $&delay_max_ns
end
.endc

.end
