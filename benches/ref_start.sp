* sf_ref start-up on slow and fast VS ramps
* ------------------------------------------------------------------------------
* ref_start.sp
* Reference start-up, three VS ramps
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- ramps
* A 1 uF store charges at about 40 V/s, so the slow ramp to 4 V takes 100 ms.
vslow vs_slow 0 pwl(0 0 100m {vdd})
vmid  vs_mid  0 pwl(0 0 10m {vdd})
vfast vs_fast 0 pwl(0 0 10u {vdd})

* ---------------------------------------------------------------- slow-ramp cell
xslow vs_slow 0 sl_tmr sl_res sl_reg sf_ref
vsense_slow sl_sense sl_tmr 0
xsl1 sl_sense sl_sense vs_slow vs_slow sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsl2 sl_res sl_res vs_slow vs_slow sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsl3 sl_reg sl_reg vs_slow vs_slow sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------- 10 ms cell
xmid vs_mid 0 md_tmr md_res md_reg sf_ref
vsense_mid md_sense md_tmr 0
xmd1 md_sense md_sense vs_mid vs_mid sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd2 md_res md_res vs_mid vs_mid sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd3 md_reg md_reg vs_mid vs_mid sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------- fast-ramp cell
xfast vs_fast 0 fs_tmr fs_res fs_reg sf_ref
vsense_fast fs_sense fs_tmr 0
xfs1 fs_sense fs_sense vs_fast vs_fast sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfs2 fs_res fs_res vs_fast vs_fast sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfs3 fs_reg fs_reg vs_fast vs_fast sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
save i(vsense_slow) i(vsense_mid) i(vsense_fast)
tran 20u 102m 0 50u uic
meas tran slow avg i(vsense_slow) from=101m to=102m
meas tran mid  avg i(vsense_mid)  from=101m to=102m
meas tran fast avg i(vsense_fast) from=101m to=102m
let slow_na = slow * 1e9
let mid_na  = mid * 1e9
let fast_na = fast * 1e9

* window: 50 % to 200 % of the 10 nA sink nominal
let lo = 5
let hi = 20
let started = (slow_na ge lo) & (slow_na le hi) & (mid_na ge lo) & (mid_na le hi) & (fast_na ge lo) & (fast_na le hi)
echo i_slow_na = $&slow_na
echo i_mid_na = $&mid_na
echo i_fast_na = $&fast_na
echo started = $&started
.endc
.end
