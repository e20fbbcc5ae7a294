* sf_rescmp delay, current and offset
* ------------------------------------------------------------------------------
* rescmp.sp
* Residual comparator delay, supply current and offset
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
vvdd18   vdd18   0        1.8
ven      en      0        pwl(0 0 2u 0 2.001u 1.8)

* ---------------------------------------------------------------- delay at three common modes
* Each copy has its own VS source, so that its current can be read alone.
* The inputs see 500 ohm, about one sense switch.
.subckt delay_case vs vdd18 en cm
ires     ib_res  0        10n
vdiff    pos     cm       pwl(0 -10m 6u -10m 6.001u 10m 8u 10m 8.001u -10m)
rinp     pos     inp      500
rinn     cm      inn      500
xcmp     vs vdd18 0 ib_res en inp inn res sf_rescmp
cres     res     0        5f
.ends

vcm1     cm1     0        -0.3
vcm2     cm2     0        0
vcm3     cm3     0        {vdd/2}
vvs1     vs1     0        {vdd}
vvs2     vs2     0        {vdd}
vvs3     vs3     0        {vdd}
xlow     vs1 vdd18 en cm1 delay_case
xzero    vs2 vdd18 en cm2 delay_case
xhalf    vs3 vdd18 en cm3 delay_case

* ---------------------------------------------------------------- offset from a slow ramp
vvs4     vs4     0        {vdd}
ires4    ib4     0        10n
vramp    ramp    0        pwl(0 -20m 5u -20m 15u 20m 25u -20m)
rinp4    ramp    inp4     500
rinn4    0       inn4     500
xoffset  vs4 vdd18 0 ib4 en inp4 inn4 res4 sf_rescmp
cres4    res4    0        5f

.control
set num_threads=1
option method=gear
save v(xlow.res) v(xzero.res) v(xhalf.res) v(res4) v(ramp) i(vvs1) i(vvdd18)
tran 1n 25u 0 5n

* supply current, en low and high
meas tran i_low  avg i(vvs1) from=0.5u to=1.9u
meas tran i_high avg i(vvs1) from=4u to=5.9u
let en_low_na  = -i_low*1e9
let en_high_ua = -i_high*1e6
echo current_en_low_na = $&en_low_na
echo current_en_high_ua = $&en_high_ua

* delay for a 10 mV overdrive
meas tran r1 when v(xlow.res)=0.9 rise=1 from=5u
meas tran f1 when v(xlow.res)=0.9 fall=1 from=7u
meas tran r2 when v(xzero.res)=0.9 rise=1 from=5u
meas tran f2 when v(xzero.res)=0.9 fall=1 from=7u
meas tran r3 when v(xhalf.res)=0.9 rise=1 from=5u
meas tran f3 when v(xhalf.res)=0.9 fall=1 from=7u
let d1r = (r1 - 6u)*1e9
let d1f = (f1 - 8u)*1e9
let d2r = (r2 - 6u)*1e9
let d2f = (f2 - 8u)*1e9
let d3r = (r3 - 6u)*1e9
let d3f = (f3 - 8u)*1e9
echo delay_rise_cm_m0v3_ns = $&d1r
echo delay_fall_cm_m0v3_ns = $&d1f
echo delay_rise_cm_0v_ns = $&d2r
echo delay_fall_cm_0v_ns = $&d2f
echo delay_rise_cm_half_ns = $&d3r
echo delay_fall_cm_half_ns = $&d3f

* offset: mean of the trip points on the rising and falling ramps
meas tran t_up when v(res4)=0.9 rise=1 from=5u
meas tran t_down when v(res4)=0.9 fall=1 from=15u
meas tran v_up find v(ramp) at=t_up
meas tran v_down find v(ramp) at=t_down
let offset = (v_up + v_down)/2*1e3
echo residual_offset_mv = $&offset
.endc

.end
