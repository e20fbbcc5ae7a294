* ------------------------------------------------------------------------------
* sf_top.spice
* Scuttle-Flip interface, top level
* ------------------------------------------------------------------------------

.include $ROOT/spice/sf_rect.spice
.include $ROOT/spice/sf_logic.spice

.subckt sf_top vs gnd pz_p pz_n lx_a lx_b cb_p cb_n
+ code_force code_in4 code_in3 code_in2 code_in1 code_in0
+ code_out4 code_out3 code_out2 code_out1 code_out0 cal_done vdd18

* ---------------------------------------------------------------- bias and supply
xref  vs gnd ib_tmr ib_res ib_reg sf_ref
xreg  vs gnd ib_reg vdd18 rst_n por_n vs_cal vs_high run sf_vreg

* ---------------------------------------------------------------- rectifier
xrect vs gnd pz_p pz_n vdd18 off_p off_n sf_rect

* ---------------------------------------------------------------- switch matrix
xmat  vs vdd18 gnd por_n pz_p pz_n lx_a lx_b cb_p cb_n
+ en_sa1 en_sa2 en_sb1 en_sb2 en_sc1 en_sc2 sns_p sns_n sf_matrix

* ---------------------------------------------------------------- flip timing
xtmr  vdd18 gnd ib_tmr run half timer_code4 timer_code3 timer_code2 timer_code1 timer_code0 tick sf_timer
xres  vs vdd18 gnd ib_res sense sns_p sns_n res sf_rescmp

* ---------------------------------------------------------------- logic
xlog  vdd18 gnd rst_n tick off_p off_n res vs_cal vs_high
+ code_force code_in4 code_in3 code_in2 code_in1 code_in0
+ sense run half cal_done code_out4 code_out3 code_out2 code_out1 code_out0
+ timer_code4 timer_code3 timer_code2 timer_code1 timer_code0
+ en_sa1 en_sa2 en_sb1 en_sb2 en_sc1 en_sc2 sf_logic

.ends sf_top
