* sf_timer span: the shortest and the longest step width on its own supply
* ------------------------------------------------------------------------------
* timer_range.sp
* Flip timer's shortest and longest step on its own supply
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- supply and bias
* VS is held at the corner's supply and the transient starts from the
* operating point, the state in which sf_ref and sf_vreg settle about 2 ms
* after a 10 us ramp of VS from 0 V. The nodesets steer the reference to its
* operating current. sf_vreg's run input is the timer's, as in sf_top, so its
* second follower joins vdd18 while the timer runs.
vvs      vs       0        {vdd}
xref     vs 0 ib_tmr ib_res ib_reg sf_ref
xreg     vs 0 ib_reg vdd18 rst_n por_n vs_cal vs_high run sf_vreg
* input of sf_rescmp
xld_res  ib_res ib_res vs vs sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.nodeset v(xref.xcore.vn)=0.6 v(xreg.vg)=1.9 v(xreg.stack)=1.7 v(xreg.nb)=0.7 v(ib_tmr)=0.95

* ---------------------------------------------------------------- logic inputs
* Each input is a kit buffer on vdd18, as the logic drives the timer. run is
* high from 40 to 140 us at code 31, low for 10 us while the code turns to 0,
* then high again from 150 us; half stays high.
.param t_on31 = 40u
.param t_off31 = 140u
.param t_on0 = 150u
brun_in  run_in   0        v = v(vdd18)*(min(max((time-t_on31)/1n, 0), 1)
+                          - min(max((time-t_off31)/1n, 0), 1) + min(max((time-t_on0)/1n, 0), 1))
bcode_in code_in  0        v = v(vdd18)*(1 - min(max((time-t_off31-2u)/1n, 0), 1))
xbrun    run_in   0 0 vdd18 vdd18 run   sky130_fd_sc_hd__buf_2
xbhalf   vdd18    0 0 vdd18 vdd18 half  sky130_fd_sc_hd__buf_2
xbc4     code_in  0 0 vdd18 vdd18 code4 sky130_fd_sc_hd__buf_2
xbc3     code_in  0 0 vdd18 vdd18 code3 sky130_fd_sc_hd__buf_2
xbc2     code_in  0 0 vdd18 vdd18 code2 sky130_fd_sc_hd__buf_2
xbc1     code_in  0 0 vdd18 vdd18 code1 sky130_fd_sc_hd__buf_2
xbc0     code_in  0 0 vdd18 vdd18 code0 sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- timer
xtmr     vdd18 0 ib_tmr run half code4 code3 code2 code1 code0 tick sf_timer
* the logic's input buffer on tick
xbtick   tick     0 0 vdd18 vdd18 b_tick sky130_fd_sc_hd__buf_1

.control
set num_threads=1
option method=gear
save v(tick) v(vdd18)
* A step of at most 5 ns throughout: with steps of some 20 ns the
* comparator's trip and the latch fell inside one step, and the widths moved
* by up to 50 ns from period to period and from run to run.
tran 5n 360u 0 5n

* A step's width runs from tick's fall to the next tick's rise, at half of
* vdd18 just before run first rises. When run falls mid-period, CT keeps its
* charge, so the first tick after run rises again may come at once. The
* widths are therefore taken after the second rise of tick that follows
* run's rise by more than 200 ns: the median of the five periods after it,
* each from a fall to the rise that follows it.
meas tran v_mid find v(vdd18) at=39u
let v_half = v_mid/2
foreach code 31 0
  if $code = 31
    let t_run = 40e-6
  else
    let t_run = 150e-6
  end
  let t_look = t_run + 200n
  meas tran t_start when v(tick)=v_half rise=2 from=t_look
  let t_from = t_start + 10n
  let widths = vector(5)
  let k = 0
  while k < 5
    let n = k + 1
    meas tran t_f when v(tick)=v_half fall=$&n from=t_from
    meas tran t_r when v(tick)=v_half rise=$&n from=t_from
    let widths[k] = (t_r - t_f)*1e6
    let k = k + 1
  end
  * median of five: sort by passes of exchange
  let i = 0
  while i < 5
    let j = 0
    while j < 4
      if widths[j] > widths[j+1]
        let w = widths[j]
        let widths[j] = widths[j+1]
        let widths[j+1] = w
      end
      let j = j + 1
    end
    let i = i + 1
  end
  let median = widths[2]
  if $code = 31
    echo width_short_us = $&median
  else
    echo width_long_us = $&median
  end
end
echo vdd18_v = $&v_mid
.endc

.end
