v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
sf_ref_core.sch
Beta multiplier with start-up and sinks
------------------------------------------------------------} -300 -1000 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -520 0 1 {name=p1 lab=vs}
C {devices/iopin.sym} -300 120 0 1 {name=p2 lab=gnd}
C {devices/opin.sym} 1200 -80 0 0 {name=p3 lab=ib_tmr}
C {devices/opin.sym} 1600 -80 0 0 {name=p4 lab=ib_res}
C {devices/opin.sym} 2000 -160 0 0 {name=p5 lab=ib_reg}
C {devices/iopin.sym} 700 -240 0 0 {name=p6 lab=vp}
C {devices/ipin.sym} -200 -370 0 0 {name=p7 lab=pg}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -420 0 0 {name=M3 W=32 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -420 0 0 {name=M4 W=32 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -120 0 0 {name=M1 W=16 L=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -120 0 0 {name=M2 W=16 L=16 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 -20 0 0 {name=R1 L=9000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 -400 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 0 0 0 {name=M8 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 0 0 0 {name=M9 W=4 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 0 0 0 {name=M5 W=16 L=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=M6 W=16 L=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 0 0 0 {name=M7 W=16 L=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -320 0 0 {name=M3c W=64 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -320 0 0 {name=M4c W=64 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -100 0 0 {name=M7c W=128 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {Core} -300 -660 0 0 0.3 0.3 {}
T {Self-cascodes} -300 -800 0 0 0.3 0.3 {}
T {Each mirror device has a wide device stacked on it with the same gate. The pair acts as
one device of high output resistance, so the mirrors keep their ratio as VS rises, at no
cost in headroom.} -300 -760 0 0 0.2 0.2 {}
T {1:1 mirror, W/L 2 keeps weak
inversion, 512 um2 for matching} 140 -440 0 0 0.2 0.2 {}
T {W/L 32 times that of M3: holds M3
near 0.12 V of drain voltage} 140 -340 0 0 0.2 0.2 {}
T {unit, W/L 1 for weak inversion at 10
nA, 256 um2 for matching} 140 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l1 lab=p3m}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l2 lab=vs}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l3 lab=vs}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l4 lab=gnd}
T {diode, matches M3} 740 -440 0 0 0.2 0.2 {}
T {matches M3c} 740 -340 0 0 0.2 0.2 {}
T {K = 8, loop gain 1/(1 + ln K) near
0.3} 740 -140 0 0 0.2 0.2 {}
T {about 10 MOhm, n Vt ln K over R sets
10 nA; scale by L} 740 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l5 lab=p4m}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l6 lab=ns}
C {devices/lab_pin.sym} 600 -20 0 0 {name=l7 lab=gnd}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l8 lab=vs}
C {devices/lab_pin.sym} 620 -320 0 1 {name=l9 lab=vs}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l10 lab=gnd}
C {devices/lab_pin.sym} 300 -200 0 0 {name=l11 lab=vn}
T {Sinks} 1000 -660 0 0 0.3 0.3 {}
T {copy of M1, 10 nA} 1240 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l12 lab=gnd}
T {copy of M1, 10 nA} 1640 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l13 lab=gnd}
T {copy of M1, 10 nA; its mismatch
moves the VS flags} 2040 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l14 lab=gnd}
T {W/L 32 times that of M7; ib_reg
feeds the VS flags, which need it
flat with VS} 2040 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 -50 0 1 {name=l15 lab=m7d}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=l16 lab=gnd}
T {Start-up} 2200 -660 0 0 0.3 0.3 {}
T {200 fF couples the VS ramp onto kick} 2440 -420 0 0 0.2 0.2 {}
T {unit copy, clears kick once running,
then carries no current} 2440 -20 0 0 0.2 0.2 {}
T {small, pulls vp low only while kick
is high} 2840 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 -300 0 1 {name=l17 lab=kick}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l18 lab=gnd}
C {devices/lab_pin.sym} 2720 -80 0 1 {name=l19 lab=vp}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l20 lab=gnd}
N -300 -520 20 -520 {lab=vs}
N 20 -520 620 -520 {lab=vs}
N 620 -520 2320 -520 {lab=vs}
N 2320 -520 3000 -520 {lab=vs}
N -300 120 20 120 {lab=gnd}
N 20 120 620 120 {lab=gnd}
N 620 120 1120 120 {lab=gnd}
N 1120 120 1520 120 {lab=gnd}
N 1520 120 1920 120 {lab=gnd}
N 1920 120 2320 120 {lab=gnd}
N 2320 120 2720 120 {lab=gnd}
N 2720 120 3000 120 {lab=gnd}
N 20 -520 20 -450 {lab=vs}
N 20 -390 20 -370 {lab=p3m}
N 20 -370 20 -350 {lab=p3m}
N 20 -290 20 -200 {lab=vn}
N 20 -200 20 -150 {lab=vn}
N 20 -90 20 120 {lab=gnd}
N -60 -420 -20 -420 {lab=pg}
N -60 -420 -60 -370 {lab=pg}
N -60 -370 -60 -320 {lab=pg}
N -60 -320 -20 -320 {lab=pg}
N -200 -370 -60 -370 {lab=pg}
N -60 -200 20 -200 {lab=vn}
N -60 -200 -60 -120 {lab=vn}
N -60 -120 -20 -120 {lab=vn}
N 620 -520 620 -450 {lab=vs}
N 620 -390 620 -370 {lab=p4m}
N 620 -370 620 -350 {lab=p4m}
N 620 -290 620 -240 {lab=vp}
N 620 -240 620 -150 {lab=vp}
N 620 -90 620 -70 {lab=ns}
N 620 -70 620 -50 {lab=ns}
N 620 10 620 120 {lab=gnd}
N 560 -420 580 -420 {lab=vp}
N 560 -420 560 -320 {lab=vp}
N 560 -320 580 -320 {lab=vp}
N 560 -320 560 -240 {lab=vp}
N 560 -240 620 -240 {lab=vp}
N 620 -240 700 -240 {lab=vp}
N 20 -200 300 -200 {lab=vn}
N 300 -200 540 -200 {lab=vn}
N 540 -200 540 -120 {lab=vn}
N 540 -120 580 -120 {lab=vn}
N 540 -200 1060 -200 {lab=vn}
N 1060 -200 1460 -200 {lab=vn}
N 1460 -200 1860 -200 {lab=vn}
N 1860 -200 2260 -200 {lab=vn}
N 1120 30 1120 120 {lab=gnd}
N 1060 -200 1060 0 {lab=vn}
N 1060 0 1080 0 {lab=vn}
N 1120 -80 1120 -30 {lab=ib_tmr}
N 1120 -80 1200 -80 {lab=ib_tmr}
N 1520 30 1520 120 {lab=gnd}
N 1460 -200 1460 0 {lab=vn}
N 1460 0 1480 0 {lab=vn}
N 1520 -80 1520 -30 {lab=ib_res}
N 1520 -80 1600 -80 {lab=ib_res}
N 1920 30 1920 120 {lab=gnd}
N 1860 -200 1860 -100 {lab=vn}
N 1860 -100 1860 0 {lab=vn}
N 1860 0 1880 0 {lab=vn}
N 1920 -70 1920 -50 {lab=m7d}
N 1920 -50 1920 -30 {lab=m7d}
N 1860 -100 1880 -100 {lab=vn}
N 1920 -160 1920 -130 {lab=ib_reg}
N 1920 -160 2000 -160 {lab=ib_reg}
N 2320 -520 2320 -430 {lab=vs}
N 2320 -370 2320 -300 {lab=kick}
N 2320 -300 2320 -120 {lab=kick}
N 2320 -120 2320 -30 {lab=kick}
N 2260 -200 2260 0 {lab=vn}
N 2260 0 2280 0 {lab=vn}
N 2320 30 2320 120 {lab=gnd}
N 2320 -120 2640 -120 {lab=kick}
N 2640 -120 2640 0 {lab=kick}
N 2640 0 2680 0 {lab=kick}
N 2720 -80 2720 -30 {lab=vp}
N 2720 30 2720 120 {lab=gnd}
