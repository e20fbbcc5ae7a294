* sf_ref start-up on slow and fast VS ramps
* ------------------------------------------------------------------------------
* ref_start.sp
* Reference start-up, two VS ramps
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- ramps
vslow vs_slow 0 pwl(0 0 10m {vdd})
vfast vs_fast 0 pwl(0 0 10u {vdd})

* ---------------------------------------------------------------- slow-ramp cell
xslow vs_slow 0 sl_tmr sl_res sl_reg sf_ref
vsense_slow sl_sense sl_tmr 0
xsl1 sl_sense sl_sense vs_slow vs_slow sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsl2 sl_res sl_res vs_slow vs_slow sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsl3 sl_reg sl_reg vs_slow vs_slow sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------- fast-ramp cell
xfast vs_fast 0 fs_tmr fs_res fs_reg sf_ref
vsense_fast fs_sense fs_tmr 0
xfs1 fs_sense fs_sense vs_fast vs_fast sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfs2 fs_res fs_res vs_fast vs_fast sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfs3 fs_reg fs_reg vs_fast vs_fast sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
tran 2u 12m uic
meas tran slow avg i(vsense_slow) from=11.5m to=12m
meas tran fast avg i(vsense_fast) from=11.5m to=12m
let slow_na = slow * 1e9
let fast_na = fast * 1e9

* window: 50 % to 200 % of the 10 nA sink nominal
let lo = 5
let hi = 20
let started = (slow_na ge lo) & (slow_na le hi) & (fast_na ge lo) & (fast_na le hi)
echo i_slow_na = $&slow_na
echo i_fast_na = $&fast_na
echo started = $&started
.endc
.end
