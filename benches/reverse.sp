* Scuttle-Flip charge drawn back from CS around a turn-off
* ------------------------------------------------------------------------------
* reverse.sp
* Reverse charge over one half-cycle and its flip
* ------------------------------------------------------------------------------

.include $ROOT/spice/sf_top.spice
.include $ROOT/benches/board.spice

* The run starts in steady operation, just after a rising flip has left VPN
* at about 0.65 VS with CB near its balance, and the positive half begins.
* The logic starts idle, and a forced mid-range code sets the flip width.

* ---------------------------------------------------------------- transducer
ipz      itr_n  pz_p   sin(0 40u 50 0 0 0)
vitr     pz_n   itr_n  0
cp       pz_p   pz_n   32n
rp       pz_p   pz_n   1meg

* ---------------------------------------------------------------- supply
vhold    vsrc   0      {vdd}
rhold    vsrc   vs     10
cs       vs     0      1u
vrev     vs_ip  vs     0

* ---------------------------------------------------------------- flip loop
xl1      lx_a   lx_b   board_inductor l=47u r=10 srf=12meg
cb       cb_p   cb_n   1u

* ---------------------------------------------------------------- code pins
rforce   force  vdd18  10k
rci4     ci4    vdd18  10k
rci3     ci3    0      10k
rci2     ci2    0      10k
rci1     ci1    0      10k
rci0     ci0    0      10k

xtop vs_ip 0 pz_p pz_n lx_a lx_b cb_p cb_n force ci4 ci3 ci2 ci1 ci0
+ co4 co3 co2 co1 co0 done vdd18 sf_top

.ic v(pz_p)={0.65*vdd} v(pz_n)=0 v(cb_p)={0.6*vdd} v(cb_n)=0

.option method=gear
.control
set num_threads=1
tran 10n 10.4m 0 20u
let vpn = v(pz_p) - v(pz_n)
let active = (v(xtop.en_sa1) gt 0.9) + (v(xtop.en_sa2) gt 0.9) + (v(xtop.en_sb2) gt 0.9)
let i_store = i(vrev)
set wr_singlescale
set wr_vecnames
wrdata reverse.dat vpn active i_store
.endc

.end
