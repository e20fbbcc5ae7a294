v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
sf_ref_core.sch
Beta multiplier with start-up and sinks
------------------------------------------------------------} -300 -1400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -820 0 1 {name=p1 lab=vs}
C {devices/iopin.sym} -300 120 0 1 {name=p2 lab=gnd}
C {devices/opin.sym} 1200 -80 0 0 {name=p3 lab=ib_tmr}
C {devices/opin.sym} 1600 -80 0 0 {name=p4 lab=ib_res}
C {devices/opin.sym} 2000 -460 0 0 {name=p5 lab=ib_reg}
C {devices/iopin.sym} 700 -350 0 0 {name=p6 lab=vp}
C {devices/ipin.sym} -200 -570 0 0 {name=p7 lab=pg}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -720 0 0 {name=M3 W=64 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -720 0 0 {name=M4 W=64 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -220 0 0 {name=M1 W=16 L=16 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 0 0 0 {name=M5 W=18 L=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=M6 W=18 L=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -200 0 0 {name=M7 W=16 L=16 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -420 0 0 {name=M3c W=64 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -420 0 0 {name=M4c W=64 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -400 0 0 {name=M7c W=128 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -620 0 0 {name=M3_2 W=64 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -620 0 0 {name=M4_2 W=64 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -120 0 0 {name=M1_2 W=16 L=16 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -20 0 0 {name=M1_3 W=16 L=16 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -100 0 0 {name=M7_2 W=16 L=16 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 0 0 0 {name=M7_3 W=16 L=16 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {Self-cascodes} -300 -1160 0 0 0.3 0.3 {}
T {Each mirror device has a wide device stacked on it with the same gate. The pair acts as
one device of high output resistance, so the mirrors keep their ratio as VS rises, at no
cost in headroom.} -300 -1120 0 0 0.2 0.2 {}
T {Matched devices} -300 -1020 0 0 0.3 0.3 {}
T {The kit's models stop at L = 20 um, so the devices that set ib_reg grow as units in series
and in parallel at their former W/L. One percent of ib_reg moves vs_high by about 33 mV.} -300 -980 0 0 0.2 0.2 {}
T {Core} -300 -880 0 0 0.3 0.3 {}
T {1:1 mirror, two 64/16 in series: W/L 2
keeps weak inversion, 2048 um2 for
matching. A larger vp node holds the
core over-driven too long after a fast
VS ramp, and vdd18 overshoots.} 140 -740 0 0 0.2 0.2 {}
T {W/L 32 times that of M3: holds M3
near 0.12 V of drain voltage} 140 -440 0 0 0.2 0.2 {}
T {three in series, each 3 x 16/16: W/L 1
for weak inversion at 10 nA, 2304 um2
because its mismatch moves vs_high} 140 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l1 lab=p3m}
C {devices/lab_pin.sym} 20 -720 0 1 {name=l2 lab=vs}
C {devices/lab_pin.sym} 20 -620 0 1 {name=l3 lab=vs}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l4 lab=vs}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l6 lab=gnd}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l7 lab=gnd}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l30 lab=gnd}
T {diode, matches M3} 740 -740 0 0 0.2 0.2 {}
T {matches M3c} 740 -440 0 0 0.2 0.2 {}
T {K = 8, loop gain 1/(1 + ln K) near
0.3} 740 -140 0 0 0.2 0.2 {}
T {about 10 MOhm, n Vt ln K over R sets
10 nA; scale by L} 740 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l8 lab=p4m}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l9 lab=ns}
C {devices/lab_pin.sym} 600 -20 0 0 {name=l10 lab=gnd}
C {devices/lab_pin.sym} 620 -720 0 1 {name=l11 lab=vs}
C {devices/lab_pin.sym} 620 -620 0 1 {name=l12 lab=vs}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l13 lab=vs}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l16 lab=gnd}
C {devices/lab_pin.sym} 300 -300 0 0 {name=l17 lab=vn}
T {Sinks} 1000 -880 0 0 0.3 0.3 {}
T {10 nA; 18/16 because the models give
the series stack M1 about 12 % less
current than one device of its W/L} 1240 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l31 lab=gnd}
T {as M5} 1640 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l34 lab=gnd}
T {copy of M1, 10 nA, drawn as M1;
its mismatch moves the VS flags} 2040 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 -200 0 1 {name=l37 lab=gnd}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=l38 lab=gnd}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l39 lab=gnd}
T {W/L 32 times that of M7; ib_reg
feeds the VS flags, which need it
flat with VS} 2040 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 -250 0 1 {name=l24 lab=m7d}
C {devices/lab_pin.sym} 1920 -400 0 1 {name=l25 lab=gnd}
T {Start-up} 2200 -880 0 0 0.3 0.3 {}
T {200 fF couples the VS ramp onto kick} 2440 -420 0 0 0.2 0.2 {}
T {unit copy, clears kick once running,
then carries no current} 2440 -20 0 0 0.2 0.2 {}
T {small, pulls vp low only while kick
is high} 2840 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 -300 0 1 {name=l26 lab=kick}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l27 lab=gnd}
C {devices/lab_pin.sym} 2720 -80 0 1 {name=l28 lab=vp}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l29 lab=gnd}
N -300 -820 20 -820 {lab=vs}
N 20 -820 620 -820 {lab=vs}
N 620 -820 2320 -820 {lab=vs}
N 2320 -820 3000 -820 {lab=vs}
N -300 120 20 120 {lab=gnd}
N 20 120 620 120 {lab=gnd}
N 620 120 1120 120 {lab=gnd}
N 1120 120 1520 120 {lab=gnd}
N 1520 120 1920 120 {lab=gnd}
N 1920 120 2320 120 {lab=gnd}
N 2320 120 2720 120 {lab=gnd}
N 2720 120 3000 120 {lab=gnd}
N 20 -820 20 -750 {lab=vs}
N 20 -690 20 -650 {lab=#net1}
N 20 -590 20 -470 {lab=p3m}
N 20 -470 20 -450 {lab=p3m}
N 20 -390 20 -300 {lab=vn}
N 20 -300 20 -250 {lab=vn}
N 20 -190 20 -150 {lab=#net3}
N 20 -90 20 -50 {lab=#net10}
N 20 10 20 120 {lab=gnd}
N -60 -720 -20 -720 {lab=pg}
N -60 -720 -60 -620 {lab=pg}
N -60 -620 -20 -620 {lab=pg}
N -60 -620 -60 -570 {lab=pg}
N -60 -570 -60 -420 {lab=pg}
N -60 -420 -20 -420 {lab=pg}
N -200 -570 -60 -570 {lab=pg}
N -60 -300 20 -300 {lab=vn}
N -60 -300 -60 -220 {lab=vn}
N -60 -220 -20 -220 {lab=vn}
N -60 -220 -60 -120 {lab=vn}
N -60 -120 -20 -120 {lab=vn}
N -60 -120 -60 -20 {lab=vn}
N -60 -20 -20 -20 {lab=vn}
N 620 -820 620 -750 {lab=vs}
N 620 -690 620 -650 {lab=#net4}
N 620 -590 620 -470 {lab=p4m}
N 620 -470 620 -450 {lab=p4m}
N 620 -390 620 -350 {lab=vp}
N 620 -350 620 -150 {lab=vp}
N 620 -90 620 -70 {lab=ns}
N 620 -70 620 -50 {lab=ns}
N 620 10 620 120 {lab=gnd}
N 560 -720 580 -720 {lab=vp}
N 560 -720 560 -620 {lab=vp}
N 560 -620 580 -620 {lab=vp}
N 560 -620 560 -420 {lab=vp}
N 560 -420 580 -420 {lab=vp}
N 560 -420 560 -350 {lab=vp}
N 560 -350 620 -350 {lab=vp}
N 620 -350 700 -350 {lab=vp}
N 20 -300 300 -300 {lab=vn}
N 300 -300 540 -300 {lab=vn}
N 540 -300 1060 -300 {lab=vn}
N 1060 -300 1460 -300 {lab=vn}
N 1460 -300 1860 -300 {lab=vn}
N 1860 -300 2260 -300 {lab=vn}
N 540 -300 540 -120 {lab=vn}
N 540 -120 580 -120 {lab=vn}
N 1120 30 1120 120 {lab=gnd}
N 1120 -80 1120 -30 {lab=ib_tmr}
N 1120 -80 1200 -80 {lab=ib_tmr}
N 1060 -300 1060 0 {lab=vn}
N 1060 0 1080 0 {lab=vn}
N 1520 30 1520 120 {lab=gnd}
N 1520 -80 1520 -30 {lab=ib_res}
N 1520 -80 1600 -80 {lab=ib_res}
N 1460 -300 1460 0 {lab=vn}
N 1460 0 1480 0 {lab=vn}
N 1920 30 1920 120 {lab=gnd}
N 1920 -170 1920 -130 {lab=#net11}
N 1920 -70 1920 -30 {lab=#net12}
N 1860 -300 1860 -200 {lab=vn}
N 1860 -200 1880 -200 {lab=vn}
N 1860 -200 1860 -100 {lab=vn}
N 1860 -100 1880 -100 {lab=vn}
N 1860 -100 1860 0 {lab=vn}
N 1860 0 1880 0 {lab=vn}
N 1920 -370 1920 -250 {lab=m7d}
N 1920 -250 1920 -230 {lab=m7d}
N 1920 -460 1920 -430 {lab=ib_reg}
N 1920 -460 2000 -460 {lab=ib_reg}
N 1860 -400 1880 -400 {lab=vn}
N 1860 -400 1860 -300 {lab=vn}
N 2320 -820 2320 -430 {lab=vs}
N 2320 -370 2320 -300 {lab=kick}
N 2320 -300 2320 -120 {lab=kick}
N 2320 -120 2320 -30 {lab=kick}
N 2260 -300 2260 0 {lab=vn}
N 2260 0 2280 0 {lab=vn}
N 2320 30 2320 120 {lab=gnd}
N 2320 -120 2640 -120 {lab=kick}
N 2640 -120 2640 0 {lab=kick}
N 2640 0 2680 0 {lab=kick}
N 2720 -80 2720 -30 {lab=vp}
N 2720 30 2720 120 {lab=gnd}
