v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------------\n* sf_ref_core.sch\n* Beta multiplier with start-up and sinks\n* ------------------------------------------------------------------------------} -600 -900 0 0 0.3 0.3 {}
C {devices/iopin.sym} -500 -700 0 0 {name=p1 lab=vs}
C {devices/iopin.sym} -500 -680 0 0 {name=p2 lab=gnd}
C {devices/opin.sym} -500 -660 0 0 {name=p3 lab=ib_tmr}
C {devices/opin.sym} -500 -640 0 0 {name=p4 lab=ib_res}
C {devices/opin.sym} -500 -620 0 0 {name=p5 lab=ib_reg}
C {devices/iopin.sym} -500 -600 0 0 {name=p6 lab=vp}
C {devices/ipin.sym} -500 -580 0 0 {name=p7 lab=pg}
T {Core} -400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=M3 W=32 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=vs}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=pg}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=p3m}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=vs}
T {1:1 mirror, W/L 2 keeps weak inversion, 512 um2 for matching} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -400 0 0 {name=M4 W=32 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l5 lab=vs}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l6 lab=vp}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l7 lab=p4m}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l8 lab=vs}
T {diode, matches M3} 460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -200 0 0 {name=M1 W=16 L=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l9 lab=vn}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 lab=vn}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l11 lab=gnd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l12 lab=gnd}
T {unit, W/L 1 for weak inversion at 10 nA, 256 um2 for matching} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -200 0 0 {name=M2 W=16 L=16 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l13 lab=vp}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l14 lab=vn}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l15 lab=ns}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l16 lab=gnd}
T {K = 8, loop gain 1/(1 + ln K) near 0.3} 460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 0 0 0 {name=R1 L=9000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l17 lab=ns}
C {devices/lab_pin.sym} 420 30 0 1 {name=l18 lab=gnd}
C {devices/lab_pin.sym} 400 0 0 0 {name=l19 lab=gnd}
T {about 10 MOhm, n Vt ln K over R sets 10 nA; scale by L} 460 -20 0 0 0.2 0.2 {}
T {Start-up} -400 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 230 0 1 {name=l20 lab=vs}
C {devices/lab_pin.sym} 0 290 0 1 {name=l21 lab=kick}
T {200 fF couples the VS ramp onto kick} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 400 0 0 {name=M8 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 370 0 1 {name=l22 lab=vp}
C {devices/lab_pin.sym} 180 400 0 0 {name=l23 lab=kick}
C {devices/lab_pin.sym} 220 430 0 1 {name=l24 lab=gnd}
C {devices/lab_pin.sym} 220 400 0 1 {name=l25 lab=gnd}
T {small, pulls vp low only while kick is high} 260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 500 0 0 {name=M9 W=4 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 470 0 1 {name=l26 lab=kick}
C {devices/lab_pin.sym} -20 500 0 0 {name=l27 lab=vn}
C {devices/lab_pin.sym} 20 530 0 1 {name=l28 lab=gnd}
C {devices/lab_pin.sym} 20 500 0 1 {name=l29 lab=gnd}
T {unit copy, clears kick once running, then carries no current} 60 480 0 0 0.2 0.2 {}
T {Sinks} 700 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 300 0 0 {name=M5 W=16 L=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 270 0 1 {name=l30 lab=ib_tmr}
C {devices/lab_pin.sym} 780 300 0 0 {name=l31 lab=vn}
C {devices/lab_pin.sym} 820 330 0 1 {name=l32 lab=gnd}
C {devices/lab_pin.sym} 820 300 0 1 {name=l33 lab=gnd}
T {copy of M1, 10 nA} 860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 300 0 0 {name=M6 W=16 L=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l34 lab=ib_res}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l35 lab=vn}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l36 lab=gnd}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l37 lab=gnd}
T {copy of M1, 10 nA} 1160 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 300 0 0 {name=M7 W=16 L=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l38 lab=m7d}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l39 lab=vn}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l40 lab=gnd}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l41 lab=gnd}
T {copy of M1, 10 nA; its mismatch moves the VS flags} 1460 280 0 0 0.2 0.2 {}
T {Self-cascodes} -400 -620 0 0 0.3 0.3 {}
T {Each mirror device has a wide device stacked on it with the same gate. The pair acts as one device of high output resistance, so the mirrors keep their ratio as VS rises, at no cost in headroom.} -400 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=M3c W=64 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 20 -370 20 -330 {lab=p3m}
N 20 -270 20 -230 {lab=vn}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l101 lab=pg}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l102 lab=vs}
T {W/L 32 times that of M3: holds M3 near 0.12 V of drain voltage} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -300 0 0 {name=M4c W=64 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 420 -370 420 -330 {lab=p4m}
N 420 -270 420 -230 {lab=vp}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l103 lab=vp}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l104 lab=vs}
T {matches M3c} 460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 200 0 0 {name=M7c W=128 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1420 230 1420 270 {lab=m7d}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l105 lab=ib_reg}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l106 lab=vn}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l107 lab=gnd}
T {W/L 32 times that of M7; ib_reg feeds the VS flags, which need it flat with VS} 1460 180 0 0 0.2 0.2 {}
