v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
sf_boot.sch
Bootstrapped gate of a mid-rail NMOS switch
------------------------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 0 0 0 {name=MPI W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {off drive for the pulls
to ground} 85 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l1 lab=vs}
C {devices/lab_pin.sym} 60 0 0 1 {name=l2 lab=vs}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 0 0 0 {name=MNI W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {off drive} 385 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 360 30 0 1 {name=l3 lab=gnd}
C {devices/lab_pin.sym} 360 0 0 1 {name=l4 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 0 0 0 {name=MNG1 W=40 L=0.5 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cascode: g reaches 2 VS,
so the lower device sees
at most VS} 685 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 0 0 0 {name=l5 lab=vs}
C {devices/lab_pin.sym} 660 0 0 1 {name=l6 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 0 0 0 {name=MNG2 W=40 L=0.5 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pulls the switch gate
off within 10 ns at VS
2.0 V, ss} 985 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 960 30 0 1 {name=l7 lab=gnd}
C {devices/lab_pin.sym} 960 0 0 1 {name=l8 lab=gnd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 0 0 0 {name=MPT W=80 L=0.5 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {recharges the top plate
within a 50 ns tick;
nwell on bt, the highest
node} 1285 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l9 lab=vs}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 0 0 0 {name=MNB W=20 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {grounds the bottom plate
while off} 1585 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1560 30 0 1 {name=l10 lab=gnd}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l11 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1840 0 0 0 {name=MNS W=20 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lifts the bottom plate
to the switch terminal} 1885 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l12 lab=gnd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2140 0 0 0 {name=MPC W=40 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {top plate to the switch
gate while on; nwell on
bt} 2185 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2440 0 0 0 {name=MPZ W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {holds MPC off; weak so
that MNZ1 wins at turn-
on} 2485 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2740 0 0 0 {name=MNZ1 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {starts the turn-on} 2785 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2760 0 0 1 {name=l13 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3040 0 0 0 {name=MNZ2 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {keeps MPC on while g
falls, so that g and bt
fall together and no
gate sees 2 VS} 3085 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3060 0 0 1 {name=l14 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3340 0 0 0 {name=MNZU W=8 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {overpowers MNZ2 while
off, so that MPT and MPC
can not hold g half on} 3385 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3360 -30 0 1 {name=l15 lab=vs}
C {devices/lab_pin.sym} 3360 0 0 1 {name=l16 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3640 0 0 0 {name=CB model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
T {14 pF against 2.3 pF on
the gate: 0.86 VS of
drive; sits over the
switch} 3685 -28 0 0 0.15 0.15 {}
N 1260 0 1280 0 {lab=bt}
N 2160 0 2180 0 {lab=bt}
N 2460 0 2480 0 {lab=bt}
N 60 30 60 120 {lab=off}
N 360 -30 360 -120 {lab=off}
N 920 0 920 -120 {lab=off}
N 1520 0 1520 -120 {lab=off}
N 3320 0 3320 -120 {lab=off}
N 3940 -120 3940 120 {lab=off}
N -200 -120 360 -120 {lab=off}
N 360 -120 920 -120 {lab=off}
N 920 -120 1520 -120 {lab=off}
N 1520 -120 3320 -120 {lab=off}
N 3320 -120 3940 -120 {lab=off}
N 60 120 3940 120 {lab=off}
N 20 0 20 -140 {lab=on}
N 320 0 320 -140 {lab=on}
N 2720 0 2720 -140 {lab=on}
N -200 -140 20 -140 {lab=on}
N 20 -140 320 -140 {lab=on}
N 320 -140 2720 -140 {lab=on}
N 660 -30 660 -160 {lab=g}
N 1220 0 1220 -160 {lab=g}
N 1820 0 1820 -160 {lab=g}
N 2160 30 2160 140 {lab=g}
N 2420 0 2420 -160 {lab=g}
N 3020 0 3020 -160 {lab=g}
N 3960 -160 3960 140 {lab=g}
N -200 -160 660 -160 {lab=g}
N 660 -160 1220 -160 {lab=g}
N 1220 -160 1820 -160 {lab=g}
N 1820 -160 2420 -160 {lab=g}
N 2420 -160 3020 -160 {lab=g}
N 3020 -160 3960 -160 {lab=g}
N 2160 140 3960 140 {lab=g}
N 660 30 660 160 {lab=gd}
N 960 -30 960 -180 {lab=gd}
N 3980 -180 3980 160 {lab=gd}
N -200 -180 960 -180 {lab=gd}
N 960 -180 3980 -180 {lab=gd}
N 660 160 3980 160 {lab=gd}
N 1260 30 1260 180 {lab=bt}
N 1280 0 1280 -200 {lab=bt}
N 2160 -30 2160 -200 {lab=bt}
N 2180 0 2180 -200 {lab=bt}
N 2460 -30 2460 -200 {lab=bt}
N 2480 0 2480 -200 {lab=bt}
N 3640 -30 3640 -200 {lab=bt}
N 4000 -200 4000 180 {lab=bt}
N -200 -200 1280 -200 {lab=bt}
N 1280 -200 2160 -200 {lab=bt}
N 2160 -200 2180 -200 {lab=bt}
N 2180 -200 2460 -200 {lab=bt}
N 2460 -200 2480 -200 {lab=bt}
N 2480 -200 3640 -200 {lab=bt}
N 3640 -200 4000 -200 {lab=bt}
N 1260 180 4000 180 {lab=bt}
N 1560 -30 1560 -220 {lab=bb}
N 1860 30 1860 200 {lab=bb}
N 2760 30 2760 200 {lab=bb}
N 3060 30 3060 200 {lab=bb}
N 3640 30 3640 200 {lab=bb}
N 4020 -220 4020 200 {lab=bb}
N -200 -220 1560 -220 {lab=bb}
N 1560 -220 4020 -220 {lab=bb}
N 1860 200 2760 200 {lab=bb}
N 2760 200 3060 200 {lab=bb}
N 3060 200 3640 200 {lab=bb}
N 3640 200 4020 200 {lab=bb}
N 1860 -30 1860 -240 {lab=s}
N -200 -240 1860 -240 {lab=s}
N 2120 0 2120 -260 {lab=z}
N 2460 30 2460 220 {lab=z}
N 2760 -30 2760 -260 {lab=z}
N 3060 -30 3060 -260 {lab=z}
N 3360 30 3360 220 {lab=z}
N 4040 -260 4040 220 {lab=z}
N -200 -260 2120 -260 {lab=z}
N 2120 -260 2760 -260 {lab=z}
N 2760 -260 3060 -260 {lab=z}
N 3060 -260 4040 -260 {lab=z}
N 2460 220 3360 220 {lab=z}
N 3360 220 4040 220 {lab=z}
C {devices/iopin.sym} -400 -540 0 0 {name=p1 lab=vs}
C {devices/iopin.sym} -400 -520 0 0 {name=p2 lab=gnd}
C {devices/ipin.sym} -200 -140 0 0 {name=p3 lab=on}
C {devices/iopin.sym} -200 -240 0 0 {name=p4 lab=s}
C {devices/opin.sym} -200 -160 0 1 {name=p5 lab=g}
C {devices/lab_pin.sym} -200 -180 0 0 {name=l17 lab=gd}
C {devices/lab_pin.sym} -200 -200 0 0 {name=l18 lab=bt}
C {devices/lab_pin.sym} -200 -260 0 0 {name=l19 lab=z}
C {devices/lab_pin.sym} -200 -220 0 0 {name=l20 lab=bb}
C {devices/lab_pin.sym} -200 -120 0 0 {name=l21 lab=off}
