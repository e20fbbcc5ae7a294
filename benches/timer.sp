* sf_timer from a stalled state on its own supply, and widths at two codes
* ------------------------------------------------------------------------------
* timer.sp
* The flip timer started half way up vdd18 on sf_ref and sf_vreg, then its
* step widths at codes 0 and 31 on a 1.8 V rail
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- timer on its own supply
* VS at the corner's supply feeds sf_ref and sf_vreg; the timer takes its bias
* from sf_ref and vdd18 from sf_vreg, as in the interface, and its inputs from
* the logic's kit cells on vdd18: run and half high, code 0, the code of the
* blanking and qualification periods in which the stall of Failures 6.8 came.
* The first transient starts from the state of that stall (q 0.67 V, tick
* 0.69 V, the dead-time RC's node dl at tick, the delay's output dly 0.63 V,
* vdd18 1.40 V), held while the operating point is found and then let go; the
* reference and the follower are only steered to their own operating point.
* A timer that rests there counts no tick; one that runs counts six or seven
* in 100 us.
vrs      r_vs    0        {vdd}
xrref    r_vs 0 r_ib_tmr r_ib_res r_ib_reg sf_ref
xrreg    r_vs 0 r_ib_reg r_vdd18 r_rst_n r_por_n r_vs_cal r_vs_high r_run sf_vreg
* input of sf_rescmp
xrld_res r_ib_res r_ib_res r_vs r_vs sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrrun    r_vdd18 0 0 r_vdd18 r_vdd18 r_run  sky130_fd_sc_hd__buf_2
xrhalf   r_vdd18 0 0 r_vdd18 r_vdd18 r_half sky130_fd_sc_hd__buf_2
xrc4     0 0 0 r_vdd18 r_vdd18 r_c4 sky130_fd_sc_hd__buf_2
xrc3     0 0 0 r_vdd18 r_vdd18 r_c3 sky130_fd_sc_hd__buf_2
xrc2     0 0 0 r_vdd18 r_vdd18 r_c2 sky130_fd_sc_hd__buf_2
xrc1     0 0 0 r_vdd18 r_vdd18 r_c1 sky130_fd_sc_hd__buf_2
xrc0     0 0 0 r_vdd18 r_vdd18 r_c0 sky130_fd_sc_hd__buf_2
xrtmr    r_vdd18 0 r_ib_tmr r_run r_half r_c4 r_c3 r_c2 r_c1 r_c0 r_tick sf_timer
xrtick   r_tick 0 0 r_vdd18 r_vdd18 r_b_tick sky130_fd_sc_hd__buf_1
.nodeset v(xrref.xcore.vn)=0.6 v(xrreg.vg)=1.9 v(xrreg.stack)=1.7 v(xrreg.nb)=0.7 v(r_ib_tmr)=0.95
.ic v(xrtmr.q)=0.67 v(xrtmr.qb)=0.60 v(r_tick)=0.69 v(xrtmr.tickb)=0.66 v(xrtmr.dl)=0.69
+ v(xrtmr.dlb)=0.68 v(xrtmr.dly)=0.63 v(r_vdd18)=1.40

* ---------------------------------------------------------------- widths on a 1.8 V rail
* The timer alone on 1.8 V and 10 nA, its inputs from ideal sources.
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
save v(tick) i(vsup) v(r_tick) v(r_vdd18) i(vrs)

* ---------------------------------------------------------------- from the stall state
* tick periods in 100 us (a rise past 0.8 of vdd18 after a fall below 0.2 of
* it), the lowest vdd18 once the first 10 us have passed, and the mean current
* from VS
tran 5n 100u 0 20n
let n = 0
let tv = v(r_tick)
let vv = v(r_vdd18)
let k = 1
let hi = 0
while k < length(tv)
  if tv[k] > 0.8*vv[k] & hi = 0
    let n = n + 1
    let hi = 1
  end
  if tv[k] < 0.2*vv[k]
    let hi = 0
  end
  let k = k + 1
end
echo ticks_midrail = $&n
meas tran v_low min v(r_vdd18) from=10u to=100u
meas tran i_run avg i(vrs) from=10u to=100u
let vdd18_min_v = v_low
let i_vs_run_ua = -i_run*1e6
echo vdd18_min_v = $&vdd18_min_v
echo i_vs_run_ua = $&i_vs_run_ua

* the supply of that part off for the runs below
alter vrs dc = 0

* ---------------------------------------------------------------- widths on a 1.8 V rail
* idle and running supply current
tran 2n 9u 0 5n
meas tran i_low  avg i(vsup) from=2u to=4.9u
meas tran i_high avg i(vsup) from=7u to=9u
let run_low_na  = -i_low*1e9
let run_high_ua = -i_high*1e6
echo current_run_low_na = $&run_low_na
echo current_run_high_ua = $&run_high_ua

* widths at the two ends of the code, half high; the model bench measures all
* 64 widths (every code, half high and low) on sf_ref
foreach code 0 31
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
