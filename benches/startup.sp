* Scuttle-Flip cold start from an empty 10 nF store
* ------------------------------------------------------------------------------
* startup.sp
* Cold start with every switch latch forced on
* ------------------------------------------------------------------------------

.include $ROOT/spice/sf_top.spice
.include $ROOT/benches/board.spice
.include $ROOT/benches/pace.spice

* ---------------------------------------------------------------- forced latches
* Set and reset node of each level-shifter latch in the matrix. The names are
* those of the flat extracted matrix (the schematic's xdrv_sa1.x is xdrv_sa1_x
* there). Under --schematic they name no node of the matrix, and the forces
* then push floating nodes of their own, which ngspice accepts silently.
* A bench current
* pushes each latch towards set while VS comes up and stops at t_release, once
* VS has reached the shunt. It outweighs the latch's keeper and leak at low VS,
* so the latches power up set, and the POR and then the enables must hold the
* switches open against it.
.param t_release = 25m
.param i_force   = 200n
.subckt latch_force set reset vs
iset     vs     set    pwl(0 {i_force} {t_release} {i_force} {t_release + 1u} 0)
ireset   reset  0      pwl(0 {i_force} {t_release} {i_force} {t_release + 1u} 0)
.ends latch_force

xforce_sa1 xtop.xmat.xdrv_sa1_x xtop.xmat.xdrv_sa1_xb vs latch_force
xforce_sa2 xtop.xmat.xdrv_sa2_x xtop.xmat.xdrv_sa2_xb vs latch_force
xforce_sb1 xtop.xmat.xdrv_sb1_x xtop.xmat.xdrv_sb1_xb vs latch_force
xforce_sb2 xtop.xmat.xdrv_sb2_x xtop.xmat.xdrv_sb2_xb vs latch_force
xforce_sc1 xtop.xmat.xdrv_sc1_x xtop.xmat.xdrv_sc1_xb vs latch_force
xforce_sc2 xtop.xmat.xdrv_sc2_x xtop.xmat.xdrv_sc2_xb vs latch_force

* ---------------------------------------------------------------- transducer
ipz      itr_n  pz_p   sin(0 40u 50 0 0 0)
vitr     pz_n   itr_n  0
cp       pz_p   pz_n   32n
rp       pz_p   pz_n   1meg

* ---------------------------------------------------------------- store and load
* The node's shunt holds VS just below the corner's supply. It is a behavioural
* exponential rather than a diode, whose saturation current would move by
* decades between 0 and 70 C: 1 uA at 50 mV below {vdd}, ten times more every
* 23 mV, so 40 uA of transducer current stops 13 mV short of it.
cs       vs     0      10n
rload    vs     0      2meg
bshunt   vs     0      i = 1u * exp(min((v(vs) - {vdd} + 50m) / 10m, 30))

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

* ---------------------------------------------------------------- interface
* The IP's own draw from VS is sensed, for the charge that each flip takes.
vip      vs     vs_ip  0
xtop vs_ip 0 pz_p pz_n lx_a lx_b cb_p cb_n force ci4 ci3 ci2 ci1 ci0
+ co4 co3 co2 co1 co0 done vdd18 sf_top

.csparam t_release_s = {t_release}
* solver and trtol as in the other whole-interface benches
.option method=gear klu
.control
set num_threads=1
set xtrtol=7
save v(vs) v(pz_p) v(pz_n) v(xtop.en_sa1) v(xtop.en_sa2) v(xtop.en_sb2) v(xtop.xmat.xdrv_sa1_x) v(xtop.xmat.xdrv_sa1_xb) v(xtop.rst_n) v(xtop.por_n) v(vdd18) v(xtop.run) i(vip)
* The forced latches are released at 25 ms, so the first flip ends the
* half-cycle up to 30 ms, and the run goes on for five half-cycles after it.
tran 10n 81.2m 0 20u
let vpn = v(pz_p) - v(pz_n)
let active = (v(xtop.en_sa1) gt 0.9) + (v(xtop.en_sa2) gt 0.9) + (v(xtop.en_sb2) gt 0.9)
meas tran vs_top max v(vs)
echo vs_max_v = $&vs_top

* latch sa1, set side minus reset side: held set, then reset by the POR
let latch = v(xtop.xmat.xdrv_sa1_x) - v(xtop.xmat.xdrv_sa1_xb)
let held_from = t_release_s - 5m
let held_to = t_release_s - 0.1m
let free_from = t_release_s + 2m
let free_to = t_release_s + 3m
meas tran latch_held avg latch from=$&held_from to=$&held_to
meas tran latch_free avg latch from=$&free_from to=$&free_to
echo latch_sa1_held_v = $&latch_held
echo latch_sa1_released_v = $&latch_free

set wr_singlescale
set wr_vecnames
wrdata startup.dat vpn active v(vs) v(xtop.rst_n) v(xtop.por_n) v(vdd18) v(xtop.run) i(vip)
.endc

.end
