* Scuttle-Flip quiescent current with the transducer still
* ------------------------------------------------------------------------------
* quiescent.sp
* Mean supply current from VS at rest
* ------------------------------------------------------------------------------

.include $ROOT/spice/sf_top.spice
.include $ROOT/benches/board.spice

* ---------------------------------------------------------------- supply
* VS comes up in 20 us, so the POR and the reference start as in use.
vhold    vsrc   0      pwl(0 0 20u {vdd})
vsense   vsrc   vsr    0
rhold    vsr    vs     10
cs       vs     0      1u

* ---------------------------------------------------------------- still transducer
cp       pz_p   pz_n   32n
rp       pz_p   pz_n   1meg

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

.control
set num_threads=1
tran 1u 8m 0 20u
meas tran i_mean avg i(vsense) from=6m to=8m
let ivs_ua = i_mean * 1e6
print ivs_ua
meas tran vdd18_v find v(vdd18) at=8m
.endc

.end
