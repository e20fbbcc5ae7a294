* sf_timer widths over code
* ------------------------------------------------------------------------------
* timer.sp
* Step widths of the flip timer over code
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- supply and bias
vsup     vdd18   0        1.8
itmr     ib_tmr  0        10n

* ---------------------------------------------------------------- logic inputs
vrun     run     0        pwl(0 0 5u 0 5.001u 1.8)
vhalf    half    0        1.8
vcode4   code4   0        0
vcode3   code3   0        0
vcode2   code2   0        0
vcode1   code1   0        0
vcode0   code0   0        0

* ---------------------------------------------------------------- timer
xtimer   vdd18 0 ib_tmr run half code4 code3 code2 code1 code0 tick sf_timer

* logic buffer input and wire
ctick    tick    0        5f

.control
set num_threads=1
option method=gear
save v(tick) i(vsup)

* idle and running supply current
tran 2n 9u 0 5n
meas tran i_low  avg i(vsup) from=2u to=4.9u
meas tran i_high avg i(vsup) from=7u to=9u
let run_low_na  = -i_low*1e9
let run_high_ua = -i_high*1e6
echo current_run_low_na = $&run_low_na
echo current_run_high_ua = $&run_high_ua

* widths over code, half high
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bits = $code
  let b4 = floor(bits/16)
  let bits = bits - 16*b4
  let b3 = floor(bits/8)
  let bits = bits - 8*b3
  let b2 = floor(bits/4)
  let bits = bits - 4*b2
  let b1 = floor(bits/2)
  let b0 = bits - 2*b1
  let v4 = 1.8*b4
  let v3 = 1.8*b3
  let v2 = 1.8*b2
  let v1 = 1.8*b1
  let v0 = 1.8*b0
  alter vcode4 dc = $&v4
  alter vcode3 dc = $&v3
  alter vcode2 dc = $&v2
  alter vcode1 dc = $&v1
  alter vcode0 dc = $&v0

  let tstop = 5e-6 + 3.2*18.5e-6*9/(9 + 2*$code) + 4e-6
  tran 2n $&tstop 0 5n
  meas tran t_first when v(tick)=0.9 rise=1
  meas tran t_fall when v(tick)=0.9 fall=1
  meas tran t_rise when v(tick)=0.9 rise=2
  let width = (t_rise - t_fall)*1e6
  if $code < 10
    set name = "0$code"
  else
    set name = "$code"
  end
  echo width_c{$name}_us = $&width
  if $code = 0
    let first = (t_first - 5e-6)*1e6
    let high = (t_fall - t_first)*1e9
    echo first_period_c00_us = $&first
    echo tick_ns = $&high
  end
  if $code = 31
    let first = (t_first - 5e-6)*1e6
    let high = (t_fall - t_first)*1e9
    echo first_period_c31_us = $&first
    echo tick_c31_ns = $&high
    meas tran i_c31 avg i(vsup) from=t_fall to=t_rise
    let run_high_c31_ua = -i_c31*1e6
    echo current_run_high_c31_ua = $&run_high_c31_ua
  end
end

* code 0 with half low
alter vhalf dc = 0
alter vcode4 dc = 0
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0
tran 2n 70u 0 5n
meas tran t_fall when v(tick)=0.9 fall=1
meas tran t_rise when v(tick)=0.9 rise=2
let width = (t_rise - t_fall)*1e6
echo width_c00_half0_us = $&width
.endc

.end
