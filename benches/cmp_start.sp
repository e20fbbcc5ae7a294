* sf_rect comparators after slow and fast VS ramps
* ------------------------------------------------------------------------------
* cmp_start.sp
* Comparator start-up on VS ramps
* ------------------------------------------------------------------------------

.include $ROOT/spice/sf_rect.spice

* ---------------------------------------------------------------- slow ramp, 10 ms
vslow     slow_src  0  pwl(0 0 10m {vdd})
rslow     slow_src  vs_slow  10
cslow     vs_slow   0  1u
vlslow    lslow_src 0  pwl(0 0 10m {min(vdd, 1.8)})
rlslow    lslow_src v18_slow 100
clslow    v18_slow  0  1n
xslow     vs_slow 0 pzs_p pzs_n v18_slow offs_p offs_n  sf_rect
cps       pzs_p     pzs_n  32n
rps       pzs_p     pzs_n  1meg

* ---------------------------------------------------------------- fast ramp, 10 us
vfast     fast_src  0  pwl(0 0 10u {vdd})
rfast     fast_src  vs_fast  10
cfast     vs_fast   0  1n
vlfast    lfast_src 0  pwl(0 0 10u {min(vdd, 1.8)})
rlfast    lfast_src v18_fast 100
clfast    v18_fast  0  1n
xfast     vs_fast 0 pzf_p pzf_n v18_fast offf_p offf_n  sf_rect
cpf       pzf_p     pzf_n  32n
rpf       pzf_p     pzf_n  1meg

.control
set num_threads=1
save v(vs_slow) v(vs_fast) v(xslow.xcmp_p.rs) v(xslow.xcmp_n.rs) v(xfast.xcmp_p.rs) v(xfast.xcmp_n.rs)
+ v(xslow.gate_p) v(xslow.gate_n) v(xfast.gate_p) v(xfast.gate_n)
tran 2u 12m 0 5u

* A running loop holds about 30 mV across its resistor and a dead one holds
* microvolts. Each gate must also sit at VS, with its pass switch off.
meas tran loop_sp find v(xslow.xcmp_p.rs) at=12m
meas tran loop_sn find v(xslow.xcmp_n.rs) at=12m
meas tran loop_fp find v(xfast.xcmp_p.rs) at=12m
meas tran loop_fn find v(xfast.xcmp_n.rs) at=12m
meas tran gate_sp find v(xslow.gate_p)    at=12m
meas tran gate_sn find v(xslow.gate_n)    at=12m
meas tran gate_fp find v(xfast.gate_p)    at=12m
meas tran gate_fn find v(xfast.gate_n)    at=12m
meas tran supply  find v(vs_slow)         at=12m

let loop_min = min(min(loop_sp, loop_sn), min(loop_fp, loop_fn))
let gate_min = min(min(gate_sp, gate_sn), min(gate_fp, gate_fn))
let started  = (loop_min gt 0.01) and (gate_min gt 0.9*supply)
let loop_mv  = loop_min*1e3
print loop_mv gate_min started
.endc

.end
