* cosim check
.include $ROOT/spice/sf_logic.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
vdd vdd18 0 pwl 0 0 0.5u 1.8
vrst rst_n 0 pwl 0 0 1u 0 1.1u 1.8
voffp off_p 0 pwl 0 1.8 3u 1.8 3.01u 0 4u 0 4.01u 1.8
vtick tick 0 pulse 0 1.8 8u 2n 2n 100n 4u
vz zero 0 0
vone one 0 1.8
xl vdd18 0 rst_n tick off_p one res one zero zero one zero zero zero zero
+ run half cal_done c4 c3 c2 c1 c0 sa1 sa2 sb1 sb2 sc1 sc2 sf_logic
vres res 0 0
.control
set num_threads=1
tran 10n 40u
meas tran t_run when v(run)=0.9 rise=1
meas tran t_sa1 when v(sa1)=0.9 rise=1
meas tran t_sb2 when v(sb2)=0.9 rise=1
meas tran c4v find v(c4) at=39u
meas tran c3v find v(c3) at=39u
.endc
.end
