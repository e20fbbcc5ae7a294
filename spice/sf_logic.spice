* ------------------------------------------------------------------------------
* sf_logic.spice
* sf_ctrl in ngspice through d_cosim
* ------------------------------------------------------------------------------

.subckt sf_logic vdd18 gnd rst_n tick off_p off_n res vs_cal vs_high code_force
+ code_in4 code_in3 code_in2 code_in1 code_in0
+ sense run half cal_done code4 code3 code2 code1 code0
+ timer_code4 timer_code3 timer_code2 timer_code1 timer_code0
+ en_sa1 en_sa2 en_sb1 en_sb2 en_sc1 en_sc2

* ---------------------------------------------------------------- input cells
* rst_n enters through an inverter so that a POR that starts low still gives
* the logic a reset edge as vdd18 comes up.
xin_rst   rst_n      gnd gnd vdd18 vdd18 b_rst   sky130_fd_sc_hd__inv_1
xin_tick  tick       gnd gnd vdd18 vdd18 b_tick  sky130_fd_sc_hd__buf_1
xin_offp  off_p      gnd gnd vdd18 vdd18 b_offp  sky130_fd_sc_hd__buf_1
xin_offn  off_n      gnd gnd vdd18 vdd18 b_offn  sky130_fd_sc_hd__buf_1
xin_res   res        gnd gnd vdd18 vdd18 b_res   sky130_fd_sc_hd__buf_1
xin_cal   vs_cal     gnd gnd vdd18 vdd18 b_cal   sky130_fd_sc_hd__buf_1
xin_high  vs_high    gnd gnd vdd18 vdd18 b_high  sky130_fd_sc_hd__buf_1
xin_force code_force gnd gnd vdd18 vdd18 b_force sky130_fd_sc_hd__buf_1
xin_ci4   code_in4   gnd gnd vdd18 vdd18 b_ci4   sky130_fd_sc_hd__buf_1
xin_ci3   code_in3   gnd gnd vdd18 vdd18 b_ci3   sky130_fd_sc_hd__buf_1
xin_ci2   code_in2   gnd gnd vdd18 vdd18 b_ci2   sky130_fd_sc_hd__buf_1
xin_ci1   code_in1   gnd gnd vdd18 vdd18 b_ci1   sky130_fd_sc_hd__buf_1
xin_ci0   code_in0   gnd gnd vdd18 vdd18 b_ci0   sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- logic
* Bridge thresholds sit at half the nominal vdd18 rail, and every bridge
* delay is set here because XSPICE defaults to 1 ns.
aadc [b_rst b_tick b_offp b_offn b_res b_cal b_high b_force b_ci4 b_ci3 b_ci2 b_ci1 b_ci0]
+ [d_rst d_tick d_offp d_offn d_res d_cal d_high d_force d_ci4 d_ci3 d_ci2 d_ci1 d_ci0] sf_logic_in
acosim [d_rst d_tick d_offp d_offn d_res d_cal d_high d_force d_ci4 d_ci3 d_ci2 d_ci1 d_ci0]
+ [d_sense d_run d_half d_done d_c4 d_c3 d_c2 d_c1 d_c0 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_sa1 d_sa2 d_sb1 d_sb2 d_sc1 d_sc2] sf_ctrl_cosim
adac [d_sense d_run d_half d_done d_c4 d_c3 d_c2 d_c1 d_c0 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_sa1 d_sa2 d_sb1 d_sb2 d_sc1 d_sc2]
+ [a_sense a_run a_half a_done a_c4 a_c3 a_c2 a_c1 a_c0 a_t4 a_t3 a_t2 a_t1 a_t0
+ a_sa1 a_sa2 a_sb1 a_sb2 a_sc1 a_sc2] sf_logic_out

.model sf_logic_in  adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model sf_logic_out dac_bridge out_low=0 out_high=1.8 out_undef=0 t_rise=100p t_fall=100p
.model sf_ctrl_cosim d_cosim simulation="$ROOT/build/cosim/sf_ctrl_shell.so"

* ---------------------------------------------------------------- output cells
xout_sens a_sense gnd gnd vdd18 vdd18 sense   sky130_fd_sc_hd__buf_2
xout_run  a_run  gnd gnd vdd18 vdd18 run      sky130_fd_sc_hd__buf_2
xout_half a_half gnd gnd vdd18 vdd18 half     sky130_fd_sc_hd__buf_2
xout_done a_done gnd gnd vdd18 vdd18 cal_done sky130_fd_sc_hd__buf_2
xout_c4   a_c4   gnd gnd vdd18 vdd18 code4    sky130_fd_sc_hd__buf_2
xout_c3   a_c3   gnd gnd vdd18 vdd18 code3    sky130_fd_sc_hd__buf_2
xout_c2   a_c2   gnd gnd vdd18 vdd18 code2    sky130_fd_sc_hd__buf_2
xout_c1   a_c1   gnd gnd vdd18 vdd18 code1    sky130_fd_sc_hd__buf_2
xout_c0   a_c0   gnd gnd vdd18 vdd18 code0    sky130_fd_sc_hd__buf_2
xout_t4   a_t4   gnd gnd vdd18 vdd18 timer_code4 sky130_fd_sc_hd__buf_2
xout_t3   a_t3   gnd gnd vdd18 vdd18 timer_code3 sky130_fd_sc_hd__buf_2
xout_t2   a_t2   gnd gnd vdd18 vdd18 timer_code2 sky130_fd_sc_hd__buf_2
xout_t1   a_t1   gnd gnd vdd18 vdd18 timer_code1 sky130_fd_sc_hd__buf_2
xout_t0   a_t0   gnd gnd vdd18 vdd18 timer_code0 sky130_fd_sc_hd__buf_2
xout_sa1  a_sa1  gnd gnd vdd18 vdd18 en_sa1   sky130_fd_sc_hd__buf_2
xout_sa2  a_sa2  gnd gnd vdd18 vdd18 en_sa2   sky130_fd_sc_hd__buf_2
xout_sb1  a_sb1  gnd gnd vdd18 vdd18 en_sb1   sky130_fd_sc_hd__buf_2
xout_sb2  a_sb2  gnd gnd vdd18 vdd18 en_sb2   sky130_fd_sc_hd__buf_2
xout_sc1  a_sc1  gnd gnd vdd18 vdd18 en_sc1   sky130_fd_sc_hd__buf_2
xout_sc2  a_sc2  gnd gnd vdd18 vdd18 en_sc2   sky130_fd_sc_hd__buf_2
.ends sf_logic
