* sf_ref beta-multiplier loop gain
* ------------------------------------------------------------------------------
* ref_loop.sp
* Beta-multiplier loop gain
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- supply
vvs vs 0 {vdd}

* ---------------------------------------------------------------- closed reference, for its DC point
xclosed vs 0 cl_tmr cl_res cl_reg sf_ref
xcl1 cl_tmr cl_tmr vs vs sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcl2 cl_res cl_res vs vs sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcl3 cl_reg cl_reg vs vs sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------- cell, loop opened at the mirror gate
* The inductor keeps the DC point and opens the loop above a millihertz;
* the capacitor drives the mirror gate pg alone, so vp returns the loop.
xref vs 0 ib_tmr ib_res ib_reg vp pg sf_ref_core
lbreak vp pg 1e12
cbreak pg drive 1
vdrive drive 0 dc 0 ac 1

* ---------------------------------------------------------------- sink loads
xload1 ib_tmr ib_tmr vs vs sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload2 ib_res ib_res vs vs sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload3 ib_reg ib_reg vs vs sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
op
print v(vp) v(xref.vn) v(xref.ns) v(xclosed.vp) v(xclosed.xcore.vn) i(vvs)
ac dec 20 1 1g
let loop = mag(v(vp) / v(pg))
let peak = vecmax(loop)
let low = loop[0]
echo gain_peak = $&peak
echo gain_low = $&low
.endc
.end
