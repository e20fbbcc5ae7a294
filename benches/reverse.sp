* Scuttle-Flip charge drawn back from CS around a turn-off
* ------------------------------------------------------------------------------
* reverse.sp
* Reverse charge over one half-cycle and its flip
* ------------------------------------------------------------------------------

.include $ROOT/spice/sf_top.spice
.include $ROOT/benches/board.spice

* The logic calibrates from reset in this run. VS comes up first, then the
* transducer runs at 1 kHz for four half-cycles, whose turn-offs give four
* search flips in 2 ms rather than 40 ms. The fast amplitude swings VPN by
* 1.2 VS a half-cycle, enough to reach VS after any search flip. At t_slow,
* the zero that ends the fourth half-cycle, the source goes on at 50 Hz. Its
* positive half ends in the last search flip, a falling one, and its
* negative half and rising flip, the first at the calibrated code, are the
* ones measured. Both sides thus turn on at 50 Hz.
.param t_fast  = 250u
.param t_slow  = {t_fast + 2m}
.param w_fast  = 6283.185
.param ip_fast = {0.6*vdd*32n*w_fast}
.param ip_slow = 40u
.param w_slow  = 314.1593

* ---------------------------------------------------------------- transducer
bpz      itr_n  pz_p   i = time < t_fast ? 0 : time < t_slow ? ip_fast*sin(w_fast*(time - t_fast)) : ip_slow*sin(w_slow*(time - t_slow))
vitr     pz_n   itr_n  0
cp       pz_p   pz_n   32n
rp       pz_p   pz_n   1meg

* ---------------------------------------------------------------- supply
vhold    vsrc   0      pwl(0 0 50u {vdd})
rhold    vsrc   vs     10
cs       vs     0      1u
vrev     vs_ip  vs     0

* ---------------------------------------------------------------- flip loop
xl1      lx_a   lx_b   board_inductor l=47u r=10 srf=12meg
cb       cb_p   cb_n   1u

* ---------------------------------------------------------------- CB precharge
* A bench switch holds CB near its balance until VS is up.
vpre     pre_p  0      {0.6*vdd}
vpre_ctl pre_c  0      pwl(0 1 200u 1 201u 0)
spre_p   cb_p   pre_p  pre_c 0 sw_pre
spre_n   cb_n   0      pre_c 0 sw_pre
.model sw_pre sw vt=0.5 vh=0.1 ron=1 roff=1e12

* ---------------------------------------------------------------- code pins
rforce   force  0      10k
rci4     ci4    0      10k
rci3     ci3    0      10k
rci2     ci2    0      10k
rci1     ci1    0      10k
rci0     ci0    0      10k

xtop vs_ip 0 pz_p pz_n lx_a lx_b cb_p cb_n force ci4 ci3 ci2 ci1 ci0
+ co4 co3 co2 co1 co0 done vdd18 sf_top

.option method=gear
.control
set num_threads=1
save v(pz_p) v(pz_n) v(vs) v(xtop.en_sa1) v(xtop.en_sa2) v(xtop.en_sb2)
+ v(xtop.off_p) v(xtop.off_n) v(done) v(co4) v(co3) v(co2) v(co1) v(co0) i(vrev)
tran 10n 22.7m 0 20u
let vpn = v(pz_p) - v(pz_n)
let active = (v(xtop.en_sa1) gt 0.9) + (v(xtop.en_sa2) gt 0.9) + (v(xtop.en_sb2) gt 0.9)
let code = (v(co4) gt 0.9)*16 + (v(co3) gt 0.9)*8 + (v(co2) gt 0.9)*4 + (v(co1) gt 0.9)*2 + (v(co0) gt 0.9)
let off_p = v(xtop.off_p)
let off_n = v(xtop.off_n)
let vs = v(vs)
let done = v(done)
let i_store = i(vrev)
set wr_singlescale
set wr_vecnames
wrdata reverse.dat vpn active i_store off_p off_n vs done code
.endc

.end
