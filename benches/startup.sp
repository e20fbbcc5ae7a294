* Scuttle-Flip cold start from an empty 10 nF store
* ------------------------------------------------------------------------------
* startup.sp
* Cold start with every switch latch set on
* ------------------------------------------------------------------------------

.include $ROOT/spice/sf_top.spice
.include $ROOT/benches/board.spice

* ---------------------------------------------------------------- transducer
ipz      itr_n  pz_p   sin(0 40u 50 0 0 0)
vitr     pz_n   itr_n  0
cp       pz_p   pz_n   32n
rp       pz_p   pz_n   1meg

* ---------------------------------------------------------------- store and load
cs       vs     0      10n
rload    vs     0      2meg

* ---------------------------------------------------------------- flip loop
xl1      lx_a   lx_b   board_inductor l=47u r=10 srf=12meg
cb       cb_p   cb_n   1u

* ---------------------------------------------------------------- code pins
rforce   force  0      10k
rci4     ci4    0      10k
rci3     ci3    0      10k
rci2     ci2    0      10k
rci1     ci1    0      10k
rci0     ci0    0      10k

xtop vs 0 pz_p pz_n lx_a lx_b cb_p cb_n force ci4 ci3 ci2 ci1 ci0
+ co4 co3 co2 co1 co0 done vdd18 sf_top

* Every level-shifter latch starts on, so that only the hold-off circuits
* keep the switches open while VS comes up.
.ic v(xtop.xmat.x_sa1)=0.7 v(xtop.xmat.xb_sa1)=0
.ic v(xtop.xmat.x_sa2)=0.7 v(xtop.xmat.xb_sa2)=0
.ic v(xtop.xmat.x_sb1)=0.7 v(xtop.xmat.xb_sb1)=0
.ic v(xtop.xmat.x_sb2)=0.7 v(xtop.xmat.xb_sb2)=0
.ic v(xtop.xmat.x_sc1)=0.7 v(xtop.xmat.xb_sc1)=0
.ic v(xtop.xmat.x_sc2)=0.7 v(xtop.xmat.xb_sc2)=0

.option method=gear
.control
set num_threads=1
tran 10n 55m 0 20u uic
let vpn = v(pz_p) - v(pz_n)
let active = (v(xtop.en_sa1) gt 0.9) + (v(xtop.en_sa2) gt 0.9) + (v(xtop.en_sb2) gt 0.9)
meas tran vs_max_v max v(vs)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vpn active v(vs)
.endc

.end
