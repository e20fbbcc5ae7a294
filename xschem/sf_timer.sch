v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
sf_timer.sch
Flip step timer, 5-bit current DAC
------------------------------------------------------------} 0 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 0 0 1 {name=p1 lab=vdd18}
C {devices/iopin.sym} 0 800 0 1 {name=p2 lab=gnd}
C {devices/iopin.sym} 720 200 0 0 {name=p3 lab=ib_tmr}
C {devices/ipin.sym} 160 1500 0 0 {name=p4 lab=run}
C {devices/ipin.sym} 1660 500 0 0 {name=p5 lab=half}
C {devices/ipin.sym} 3060 500 0 0 {name=p6 lab=code4}
C {devices/ipin.sym} 2780 500 0 0 {name=p7 lab=code3}
C {devices/ipin.sym} 2500 500 0 0 {name=p8 lab=code2}
C {devices/ipin.sym} 2220 500 0 0 {name=p9 lab=code1}
C {devices/ipin.sym} 1940 500 0 0 {name=p10 lab=code0}
C {devices/opin.sym} 3380 1400 0 0 {name=p11 lab=tick}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=M1 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=M2 W=1 L=1 nf=1 mult=20 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1100 240 0 0 {name=M3 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1100 640 0 0 {name=M4 W=0.5 L=1 nf=1 mult=40 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 900 640 0 0 {name=M5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 340 100 0 1 {name=M60 W=1 L=1 nf=1 mult=10 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 340 240 0 1 {name=M61 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 340 640 0 1 {name=M62 W=5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 540 640 0 1 {name=M63 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1460 640 0 0 {name=M6 W=0.5 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1460 500 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1740 640 0 0 {name=M8 W=0.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1740 500 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2020 640 0 0 {name=M10 W=0.5 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2020 500 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2300 640 0 0 {name=M12 W=0.5 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2300 500 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2580 640 0 0 {name=M14 W=0.5 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2580 500 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2860 640 0 0 {name=M16 W=0.5 L=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2860 500 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3140 640 0 0 {name=M18 W=0.5 L=1 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3140 500 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 4380 640 0 0 {name=M20 W=0.5 L=1 nf=1 mult=40 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 4380 500 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_0p35.sym} 3960 80 0 0 {name=R1 L=212 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 3960 160 0 0 {name=R2 L=212 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 3960 240 0 0 {name=R3 L=212 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 3960 320 0 0 {name=R4 L=212 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 3960 400 0 0 {name=R5 L=212 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 4400 80 0 0 {name=R6 L=212 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 4400 160 0 0 {name=R7 L=212 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 4400 240 0 0 {name=R8 L=212 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 4400 320 0 0 {name=R9 L=212 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 4400 400 0 0 {name=R10 L=212 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4780 380 2 1 {name=C3 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3660 240 2 1 {name=C1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3440 240 0 0 {name=M22 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 5260 640 0 0 {name=M23 W=50 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 5160 500 0 0 {name=M24 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 5400 500 0 1 {name=M25 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 5200 240 0 1 {name=M26 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 5360 240 0 0 {name=M27 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 5640 240 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 5840 240 0 0 {name=M29 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 5840 640 0 0 {name=M30 W=50 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 6080 640 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 700 1300 0 0 {name=M32 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 700 1700 0 0 {name=M33 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 1300 0 0 {name=M34 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1700 0 0 {name=M35 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=M36 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 300 1700 0 0 {name=M37 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2040 1300 0 0 {name=M38 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2040 1420 0 0 {name=M39 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2040 1540 0 0 {name=M40 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1700 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2360 1700 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2040 1700 0 0 {name=M43 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1300 0 0 {name=M44 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1420 0 0 {name=M45 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1700 0 0 {name=M46 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1700 0 0 {name=M47 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 5040 1300 0 0 {name=M48 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5040 1420 0 0 {name=M49 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 5040 1700 0 0 {name=M50 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 5200 1700 0 0 {name=M51 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2940 1300 0 0 {name=M52 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2940 1700 0 0 {name=M53 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3240 1300 0 0 {name=M54 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3240 1700 0 0 {name=M55 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_0p35.sym} 3500 1530 0 0 {name=R11 L=115 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3720 1700 0 0 {name=C2 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3980 1300 0 0 {name=M56 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 3980 1420 0 0 {name=M57 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3980 1580 0 0 {name=M64 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3980 1700 0 0 {name=M65 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 4180 1390 0 0 {name=M66 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 4180 1610 0 0 {name=M67 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4540 1300 0 0 {name=M58 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 4540 1700 0 0 {name=M59 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 1700 0 0 {name=C4 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 1700 0 0 {name=C5 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3860 2150 0 0 {name=M68 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3880 2120 0 1 {name=l155 lab=dl}
C {devices/lab_pin.sym} 3840 2150 0 0 {name=l156 lab=tickb}
C {devices/lab_pin.sym} 3880 2180 0 1 {name=l157 lab=gnd}
C {devices/lab_pin.sym} 3880 2150 0 1 {name=l158 lab=gnd}
T {empties dl while tick is low} 3890 2200 0 0 0.2 0.2 {}
T {Bias} 100 -120 0 0 0.3 0.3 {}
T {reference input,
10 nA} 540 55 0 0 0.2 0.2 {}
T {x20 feeder, 200 nA} 1130 135 0 0 0.2 0.2 {}
T {feeder off between
flips} 1130 275 0 0 0.2 0.2 {}
T {40 base cells of 5 nA} 1130 675 0 0 0.2 0.2 {}
T {holds the mirror off} 930 675 0 0 0.2 0.2 {}
T {x10 feeder, 100 nA} 210 135 0 0 0.2 0.2 {}
T {feeder off between
flips} 210 275 0 0 0.2 0.2 {}
T {own diode: comparator
kicks stay off nb} 190 675 0 0 0.2 0.2 {}
T {holds the comparator
off} 400 675 0 0 0.2 0.2 {}
T {Current DAC} 1360 -120 0 0 0.3 0.3 {}
T {switch, also cascode} 1490 535 0 0 0.2 0.2 {}
T {I0, 4 units, same base
cell} 1490 675 0 0 0.2 0.2 {}
T {switch, also cascode} 1770 535 0 0 0.2 0.2 {}
T {half unit, same base
cell} 1770 675 0 0 0.2 0.2 {}
T {switch, also cascode} 2050 535 0 0 0.2 0.2 {}
T {code0, 1 unit, same
base cell} 2050 675 0 0 0.2 0.2 {}
T {switch, also cascode} 2330 535 0 0 0.2 0.2 {}
T {code1, 2 units, same
base cell} 2330 675 0 0 0.2 0.2 {}
T {switch, also cascode} 2610 535 0 0 0.2 0.2 {}
T {code2, 4 units, same
base cell} 2610 675 0 0 0.2 0.2 {}
T {switch, also cascode} 2890 535 0 0 0.2 0.2 {}
T {code3, 8 units, same
base cell} 2890 675 0 0 0.2 0.2 {}
T {switch, also cascode} 3170 535 0 0 0.2 0.2 {}
T {code4, 16 units, same
base cell} 3170 675 0 0 0.2 0.2 {}
T {Threshold and timing capacitor} 3380 -120 0 0 0.3 0.3 {}
T {string length centres the widths in 3.2 to 12.6 us,
which R x C moves by -24 to +37 %} 3960 -40 0 0 0.2 0.2 {}
T {reset 0.4 V
within 20 ns} 3470 275 0 0 0.2 0.2 {}
T {CT near 1.9 pF:
code 0 at 17.3 us} 3680 285 0 0 0.2 0.2 {}
T {10 x 212 um, 2.0 Mohm: 0.40 V} 4080 72 0 0 0.2 0.2 {}
T {10 x 212 um, 2.0 Mohm: 0.40 V} 4080 152 0 0 0.2 0.2 {}
T {10 x 212 um, 2.0 Mohm: 0.40 V} 4080 232 0 0 0.2 0.2 {}
T {10 x 212 um, 2.0 Mohm: 0.40 V} 4080 312 0 0 0.2 0.2 {}
T {10 x 212 um, 2.0 Mohm: 0.40 V} 4080 392 0 0 0.2 0.2 {}
T {10 x 212 um, 2.0 Mohm: 0.40 V} 4520 72 0 0 0.2 0.2 {}
T {10 x 212 um, 2.0 Mohm: 0.40 V} 4520 152 0 0 0.2 0.2 {}
T {10 x 212 um, 2.0 Mohm: 0.40 V} 4520 232 0 0 0.2 0.2 {}
T {10 x 212 um, 2.0 Mohm: 0.40 V} 4520 312 0 0 0.2 0.2 {}
T {10 x 212 um, 2.0 Mohm: 0.40 V} 4520 392 0 0 0.2 0.2 {}
T {matches the DAC
switches} 4410 535 0 0 0.2 0.2 {}
T {200 nA into R, 40 base
cells} 4410 675 0 0 0.2 0.2 {}
T {soaks kickback from
the input pair} 4910 365 0 0 0.2 0.2 {}
T {Comparator} 5060 -120 0 0 0.3 0.3 {}
T {tail 1 uA for a short
delay} 5290 675 0 0 0.2 0.2 {}
T {input pair} 5190 535 0 0 0.2 0.2 {}
T {mirror load} 5390 275 0 0 0.2 0.2 {}
T {parks o1 high when
idle} 5670 275 0 0 0.2 0.2 {}
T {as M27: o2 stays low
at balance} 5870 275 0 0 0.2 0.2 {}
T {as the tail, so equal
inputs read not
crossed} 5870 675 0 0 0.2 0.2 {}
T {parks o2 low when idle} 6110 675 0 0 0.2 0.2 {}
T {input pair} 5310 535 0 0 0.2 0.2 {}
T {mirror load} 5110 275 0 0 0.2 0.2 {}
T {Tick latch and dead time} 100 1080 0 0 0.3 0.3 {}
T {logic} 330 1335 0 0 0.2 0.2 {}
T {logic} 330 1735 0 0 0.2 0.2 {}
T {logic} 730 1335 0 0 0.2 0.2 {}
T {logic} 730 1735 0 0 0.2 0.2 {}
T {logic} 1030 1335 0 0 0.2 0.2 {}
T {logic} 1030 1735 0 0 0.2 0.2 {}
T {latch} 1430 1335 0 0 0.2 0.2 {}
T {latch} 1430 1455 0 0 0.2 0.2 {}
T {latch} 1430 1735 0 0 0.2 0.2 {}
T {latch} 1590 1735 0 0 0.2 0.2 {}
T {the same on qb} 1800 1745 0 0 0.2 0.2 {}
T {latch, 3-high stack} 2070 1335 0 0 0.2 0.2 {}
T {latch, 3-high stack} 2070 1455 0 0 0.2 0.2 {}
T {latch, 3-high stack} 2070 1575 0 0 0.2 0.2 {}
T {latch} 2230 1735 0 0 0.2 0.2 {}
T {latch} 2390 1735 0 0 0.2 0.2 {}
T {latch} 2070 1735 0 0 0.2 0.2 {}
T {50 fF: a latch node of a few
fF settled set within one
simulator step at trtol 7} 2640 1745 0 0 0.2 0.2 {}
T {logic} 2970 1335 0 0 0.2 0.2 {}
T {logic} 2970 1735 0 0 0.2 0.2 {}
T {drives the logic
buffer} 3270 1335 0 0 0.2 0.2 {}
T {drives the logic
buffer} 3270 1735 0 0 0.2 0.2 {}
T {dead time RC
near 130 ns} 3520 1575 0 0 0.2 0.2 {}
T {dead time RC
near 130 ns} 3740 1745 0 0 0.2 0.2 {}
T {Dead time is a one-shot on tick's rising edge:
M68 empties the RC while tick is low, so dl
charges only after a full rising edge and the
reset loop q, tick, dl, dly has no rest point
half way up vdd18. Latch, Schmitt and the
gates before M68 use standard-Vt PMOS, which
keep their gain at vdd18 1.3 V; the PMOS that
are off between flips stay hvt.} 3300 1900 0 0 0.2 0.2 {}
T {Schmitt} 4010 1335 0 0 0.2 0.2 {}
T {Schmitt} 4010 1455 0 0 0.2 0.2 {}
T {Schmitt} 4010 1615 0 0 0.2 0.2 {}
T {Schmitt} 4010 1735 0 0 0.2 0.2 {}
T {hysteresis, standard Vt:
kept at vdd18 1.3 V} 4210 1425 0 0 0.2 0.2 {}
T {hysteresis} 4210 1645 0 0 0.2 0.2 {}
T {logic} 4570 1335 0 0 0.2 0.2 {}
T {logic} 4570 1735 0 0 0.2 0.2 {}
T {reset from tick: CT holds
until the latch has resolved} 5070 1335 0 0 0.2 0.2 {}
T {reset gate} 5070 1455 0 0 0.2 0.2 {}
T {reset gate} 5070 1735 0 0 0.2 0.2 {}
T {reset gate} 5230 1735 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 100 0 1 {name=l1 lab=vdd18}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l2 lab=vdd18}
C {devices/lab_pin.sym} 1120 240 0 1 {name=l3 lab=vdd18}
C {devices/lab_pin.sym} 1120 640 0 1 {name=l4 lab=gnd}
C {devices/lab_pin.sym} 920 640 0 1 {name=l5 lab=gnd}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l6 lab=feed}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l7 lab=nb}
C {devices/lab_pin.sym} 320 100 0 0 {name=l8 lab=vdd18}
C {devices/lab_pin.sym} 320 240 0 0 {name=l9 lab=vdd18}
C {devices/lab_pin.sym} 320 640 0 0 {name=l10 lab=gnd}
C {devices/lab_pin.sym} 520 640 0 0 {name=l11 lab=gnd}
C {devices/lab_pin.sym} 320 170 0 0 {name=l12 lab=feed_cmp}
C {devices/lab_pin.sym} 320 400 0 0 {name=l13 lab=ncb}
C {devices/lab_pin.sym} 720 300 0 1 {name=l14 lab=runb}
C {devices/lab_pin.sym} 1480 500 0 1 {name=l15 lab=gnd}
C {devices/lab_pin.sym} 1480 640 0 1 {name=l16 lab=gnd}
C {devices/lab_pin.sym} 1480 570 0 1 {name=l17 lab=d_base}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l18 lab=gnd}
C {devices/lab_pin.sym} 1400 500 0 0 {name=l19 lab=vdd18}
C {devices/lab_pin.sym} 1760 500 0 1 {name=l20 lab=gnd}
C {devices/lab_pin.sym} 1760 640 0 1 {name=l21 lab=gnd}
C {devices/lab_pin.sym} 1760 570 0 1 {name=l22 lab=d_half}
C {devices/lab_pin.sym} 1760 700 0 0 {name=l23 lab=gnd}
C {devices/lab_pin.sym} 2040 500 0 1 {name=l24 lab=gnd}
C {devices/lab_pin.sym} 2040 640 0 1 {name=l25 lab=gnd}
C {devices/lab_pin.sym} 2040 570 0 1 {name=l26 lab=d_code0}
C {devices/lab_pin.sym} 2040 700 0 0 {name=l27 lab=gnd}
C {devices/lab_pin.sym} 2320 500 0 1 {name=l28 lab=gnd}
C {devices/lab_pin.sym} 2320 640 0 1 {name=l29 lab=gnd}
C {devices/lab_pin.sym} 2320 570 0 1 {name=l30 lab=d_code1}
C {devices/lab_pin.sym} 2320 700 0 0 {name=l31 lab=gnd}
C {devices/lab_pin.sym} 2600 500 0 1 {name=l32 lab=gnd}
C {devices/lab_pin.sym} 2600 640 0 1 {name=l33 lab=gnd}
C {devices/lab_pin.sym} 2600 570 0 1 {name=l34 lab=d_code2}
C {devices/lab_pin.sym} 2600 700 0 0 {name=l35 lab=gnd}
C {devices/lab_pin.sym} 2880 500 0 1 {name=l36 lab=gnd}
C {devices/lab_pin.sym} 2880 640 0 1 {name=l37 lab=gnd}
C {devices/lab_pin.sym} 2880 570 0 1 {name=l38 lab=d_code3}
C {devices/lab_pin.sym} 2880 700 0 0 {name=l39 lab=gnd}
C {devices/lab_pin.sym} 3160 500 0 1 {name=l40 lab=gnd}
C {devices/lab_pin.sym} 3160 640 0 1 {name=l41 lab=gnd}
C {devices/lab_pin.sym} 3160 570 0 1 {name=l42 lab=d_code4}
C {devices/lab_pin.sym} 3160 700 0 0 {name=l43 lab=gnd}
C {devices/lab_pin.sym} 3460 240 0 1 {name=l44 lab=vdd18}
C {devices/lab_pin.sym} 3380 240 0 0 {name=l45 lab=rstb}
C {devices/lab_pin.sym} 1400 400 0 0 {name=l46 lab=ct}
C {devices/lab_pin.sym} 3940 80 0 0 {name=l47 lab=gnd}
C {devices/lab_pin.sym} 3940 160 0 0 {name=l48 lab=gnd}
C {devices/lab_pin.sym} 3940 240 0 0 {name=l49 lab=gnd}
C {devices/lab_pin.sym} 3940 320 0 0 {name=l50 lab=gnd}
C {devices/lab_pin.sym} 3940 400 0 0 {name=l51 lab=gnd}
C {devices/lab_pin.sym} 4380 80 0 0 {name=l52 lab=gnd}
C {devices/lab_pin.sym} 4380 160 0 0 {name=l53 lab=gnd}
C {devices/lab_pin.sym} 4380 240 0 0 {name=l54 lab=gnd}
C {devices/lab_pin.sym} 4380 320 0 0 {name=l55 lab=gnd}
C {devices/lab_pin.sym} 4380 400 0 0 {name=l56 lab=gnd}
C {devices/lab_pin.sym} 3960 120 0 0 {name=l57 lab=r1}
C {devices/lab_pin.sym} 3960 200 0 0 {name=l58 lab=r2}
C {devices/lab_pin.sym} 3960 280 0 0 {name=l59 lab=r3}
C {devices/lab_pin.sym} 3960 360 0 0 {name=l60 lab=r4}
C {devices/lab_pin.sym} 3960 440 0 0 {name=l61 lab=r5}
C {devices/lab_pin.sym} 4400 120 0 0 {name=l62 lab=r6}
C {devices/lab_pin.sym} 4400 200 0 0 {name=l63 lab=r7}
C {devices/lab_pin.sym} 4400 280 0 0 {name=l64 lab=r8}
C {devices/lab_pin.sym} 4400 360 0 0 {name=l65 lab=r9}
C {devices/lab_pin.sym} 4400 500 0 1 {name=l66 lab=gnd}
C {devices/lab_pin.sym} 4400 640 0 1 {name=l67 lab=gnd}
C {devices/lab_pin.sym} 4400 570 0 1 {name=l68 lab=d_th}
C {devices/lab_pin.sym} 4400 700 0 0 {name=l69 lab=gnd}
C {devices/lab_pin.sym} 4320 500 0 0 {name=l70 lab=vdd18}
C {devices/lab_pin.sym} 4860 450 0 1 {name=l71 lab=vth}
C {devices/lab_pin.sym} 5280 640 0 1 {name=l72 lab=gnd}
C {devices/lab_pin.sym} 5180 500 0 1 {name=l73 lab=gnd}
C {devices/lab_pin.sym} 5380 500 0 0 {name=l74 lab=gnd}
C {devices/lab_pin.sym} 5180 240 0 0 {name=l75 lab=vdd18}
C {devices/lab_pin.sym} 5380 240 0 1 {name=l76 lab=vdd18}
C {devices/lab_pin.sym} 5660 240 0 1 {name=l77 lab=vdd18}
C {devices/lab_pin.sym} 5860 240 0 1 {name=l78 lab=vdd18}
C {devices/lab_pin.sym} 5860 640 0 1 {name=l79 lab=gnd}
C {devices/lab_pin.sym} 6100 640 0 1 {name=l80 lab=gnd}
C {devices/lab_pin.sym} 5180 400 0 0 {name=l81 lab=d1}
C {devices/lab_pin.sym} 5380 420 0 1 {name=l82 lab=o1}
C {devices/lab_pin.sym} 5280 590 0 1 {name=l83 lab=tail}
C {devices/lab_pin.sym} 5100 500 0 0 {name=l84 lab=ct}
C {devices/lab_pin.sym} 5460 500 0 1 {name=l85 lab=vth}
C {devices/lab_pin.sym} 5200 640 0 0 {name=l86 lab=ncb}
C {devices/lab_pin.sym} 5560 240 0 0 {name=l87 lab=run}
C {devices/lab_pin.sym} 6180 560 0 1 {name=l88 lab=o2}
C {devices/lab_pin.sym} 5780 640 0 0 {name=l89 lab=ncb}
C {devices/lab_pin.sym} 6020 640 0 0 {name=l90 lab=runb}
C {devices/lab_pin.sym} 5220 800 0 0 {name=l91 lab=gnd}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l92 lab=vdd18}
C {devices/lab_pin.sym} 320 1700 0 1 {name=l93 lab=gnd}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l94 lab=runb}
C {devices/lab_pin.sym} 720 1300 0 1 {name=l95 lab=vdd18}
C {devices/lab_pin.sym} 720 1700 0 1 {name=l96 lab=gnd}
C {devices/lab_pin.sym} 600 1500 0 0 {name=l97 lab=o2}
C {devices/lab_pin.sym} 1020 1300 0 1 {name=l98 lab=vdd18}
C {devices/lab_pin.sym} 1020 1700 0 1 {name=l99 lab=gnd}
C {devices/lab_pin.sym} 840 1500 0 1 {name=l100 lab=cmpb}
C {devices/lab_pin.sym} 1170 1500 0 1 {name=l101 lab=cmp}
C {devices/lab_pin.sym} 1420 1300 0 1 {name=l102 lab=vdd18}
C {devices/lab_pin.sym} 1420 1420 0 1 {name=l103 lab=vdd18}
C {devices/lab_pin.sym} 1420 1700 0 1 {name=l104 lab=gnd}
C {devices/lab_pin.sym} 1580 1700 0 1 {name=l105 lab=gnd}
C {devices/lab_pin.sym} 1420 1360 0 0 {name=l106 lab=qb_s}
C {devices/lab_pin.sym} 1380 1420 0 0 {name=l107 lab=q}
C {devices/lab_pin.sym} 1540 1700 0 0 {name=l108 lab=q}
C {devices/lab_pin.sym} 1700 1620 0 1 {name=l109 lab=qb}
C {devices/lab_pin.sym} 2060 1300 0 1 {name=l110 lab=vdd18}
C {devices/lab_pin.sym} 2060 1420 0 1 {name=l111 lab=vdd18}
C {devices/lab_pin.sym} 2060 1540 0 1 {name=l112 lab=vdd18}
C {devices/lab_pin.sym} 2220 1700 0 1 {name=l113 lab=gnd}
C {devices/lab_pin.sym} 2380 1700 0 1 {name=l114 lab=gnd}
C {devices/lab_pin.sym} 2060 1700 0 1 {name=l115 lab=gnd}
C {devices/lab_pin.sym} 2060 1360 0 0 {name=l116 lab=q_s1}
C {devices/lab_pin.sym} 2060 1480 0 0 {name=l117 lab=q_s2}
C {devices/lab_pin.sym} 2020 1300 0 0 {name=l118 lab=dly}
C {devices/lab_pin.sym} 2180 1700 0 0 {name=l119 lab=dly}
C {devices/lab_pin.sym} 2020 1420 0 0 {name=l120 lab=runb}
C {devices/lab_pin.sym} 2340 1700 0 0 {name=l121 lab=runb}
C {devices/lab_pin.sym} 2460 1620 0 1 {name=l122 lab=q}
C {devices/lab_pin.sym} 2960 1300 0 1 {name=l123 lab=vdd18}
C {devices/lab_pin.sym} 2960 1700 0 1 {name=l124 lab=gnd}
C {devices/lab_pin.sym} 3260 1300 0 1 {name=l125 lab=vdd18}
C {devices/lab_pin.sym} 3260 1700 0 1 {name=l126 lab=gnd}
C {devices/lab_pin.sym} 3080 1500 0 1 {name=l127 lab=tickb}
C {devices/lab_pin.sym} 3480 1530 0 0 {name=l128 lab=gnd}
C {devices/lab_pin.sym} 3820 1620 0 1 {name=l129 lab=dl}
C {devices/lab_pin.sym} 4000 1300 0 1 {name=l130 lab=vdd18}
C {devices/lab_pin.sym} 4000 1420 0 1 {name=l131 lab=vdd18}
C {devices/lab_pin.sym} 4000 1580 0 1 {name=l132 lab=gnd}
C {devices/lab_pin.sym} 4000 1700 0 1 {name=l133 lab=gnd}
C {devices/lab_pin.sym} 4200 1390 0 1 {name=l134 lab=vdd18}
C {devices/lab_pin.sym} 4200 1610 0 1 {name=l135 lab=gnd}
C {devices/lab_pin.sym} 4100 1360 0 1 {name=l136 lab=st_p}
C {devices/lab_pin.sym} 4200 1450 0 1 {name=l137 lab=gnd}
C {devices/lab_pin.sym} 4100 1640 0 1 {name=l138 lab=st_n}
C {devices/lab_pin.sym} 4200 1550 0 1 {name=l139 lab=vdd18}
C {devices/lab_pin.sym} 4560 1300 0 1 {name=l140 lab=vdd18}
C {devices/lab_pin.sym} 4560 1700 0 1 {name=l141 lab=gnd}
C {devices/lab_pin.sym} 4280 1500 0 1 {name=l142 lab=dlb}
C {devices/lab_pin.sym} 4660 1500 0 1 {name=l143 lab=dly}
C {devices/lab_pin.sym} 5060 1300 0 1 {name=l144 lab=vdd18}
C {devices/lab_pin.sym} 5060 1420 0 1 {name=l145 lab=vdd18}
C {devices/lab_pin.sym} 5060 1700 0 1 {name=l146 lab=gnd}
C {devices/lab_pin.sym} 5220 1700 0 1 {name=l147 lab=gnd}
C {devices/lab_pin.sym} 5060 1360 0 0 {name=l148 lab=rstb_s}
C {devices/lab_pin.sym} 5020 1420 0 0 {name=l149 lab=runb}
C {devices/lab_pin.sym} 5180 1700 0 0 {name=l150 lab=runb}
C {devices/lab_pin.sym} 4880 1500 0 0 {name=l151 lab=tick}
C {devices/lab_pin.sym} 5320 1620 0 1 {name=l152 lab=rstb}
C {devices/lab_pin.sym} 60 1200 0 0 {name=l153 lab=vdd18}
C {devices/lab_pin.sym} 60 1800 0 0 {name=l154 lab=gnd}
N 720 0 720 70 {lab=vdd18}
N 720 130 720 160 {lab=ib_tmr}
N 680 100 660 100 {lab=ib_tmr}
N 660 100 660 160 {lab=ib_tmr}
N 1120 0 1120 70 {lab=vdd18}
N 1120 130 1120 170 {lab=feed}
N 1120 170 1120 210 {lab=feed}
N 1080 100 1040 100 {lab=ib_tmr}
N 1040 100 1040 160 {lab=ib_tmr}
N 1120 270 1120 400 {lab=nb}
N 1120 400 1120 560 {lab=nb}
N 1120 560 1120 610 {lab=nb}
N 1080 640 1060 640 {lab=nb}
N 1060 640 1060 560 {lab=nb}
N 1060 560 1120 560 {lab=nb}
N 920 610 920 560 {lab=nb}
N 920 560 1060 560 {lab=nb}
N 1120 670 1120 800 {lab=gnd}
N 920 670 920 800 {lab=gnd}
N 860 240 860 640 {lab=runb}
N 860 640 880 640 {lab=runb}
N 320 0 320 70 {lab=vdd18}
N 320 130 320 170 {lab=feed_cmp}
N 320 170 320 210 {lab=feed_cmp}
N 360 100 400 100 {lab=ib_tmr}
N 400 100 400 160 {lab=ib_tmr}
N 320 270 320 400 {lab=ncb}
N 320 400 320 560 {lab=ncb}
N 320 560 320 610 {lab=ncb}
N 360 640 380 640 {lab=ncb}
N 380 640 380 560 {lab=ncb}
N 380 560 320 560 {lab=ncb}
N 520 610 520 560 {lab=ncb}
N 520 560 380 560 {lab=ncb}
N 320 670 320 800 {lab=gnd}
N 520 670 520 800 {lab=gnd}
N 580 240 580 640 {lab=runb}
N 580 640 560 640 {lab=runb}
N 400 160 660 160 {lab=ib_tmr}
N 660 160 720 160 {lab=ib_tmr}
N 720 160 1040 160 {lab=ib_tmr}
N 720 160 720 200 {lab=ib_tmr}
N 360 240 580 240 {lab=runb}
N 580 240 720 240 {lab=runb}
N 720 240 860 240 {lab=runb}
N 860 240 1080 240 {lab=runb}
N 720 240 720 300 {lab=runb}
N 1120 560 1380 560 {lab=nb}
N 1380 560 1380 740 {lab=nb}
N 1380 740 1420 740 {lab=nb}
N 1480 470 1480 400 {lab=ct}
N 1480 530 1480 570 {lab=d_base}
N 1480 570 1480 610 {lab=d_base}
N 1480 670 1480 700 {lab=gnd}
N 1440 640 1420 640 {lab=nb}
N 1420 640 1420 740 {lab=nb}
N 1440 500 1400 500 {lab=vdd18}
N 1760 470 1760 400 {lab=ct}
N 1760 530 1760 570 {lab=d_half}
N 1760 570 1760 610 {lab=d_half}
N 1760 670 1760 700 {lab=gnd}
N 1720 640 1700 640 {lab=nb}
N 1700 640 1700 740 {lab=nb}
N 1720 500 1660 500 {lab=half}
N 2040 470 2040 400 {lab=ct}
N 2040 530 2040 570 {lab=d_code0}
N 2040 570 2040 610 {lab=d_code0}
N 2040 670 2040 700 {lab=gnd}
N 2000 640 1980 640 {lab=nb}
N 1980 640 1980 740 {lab=nb}
N 2000 500 1940 500 {lab=code0}
N 2320 470 2320 400 {lab=ct}
N 2320 530 2320 570 {lab=d_code1}
N 2320 570 2320 610 {lab=d_code1}
N 2320 670 2320 700 {lab=gnd}
N 2280 640 2260 640 {lab=nb}
N 2260 640 2260 740 {lab=nb}
N 2280 500 2220 500 {lab=code1}
N 2600 470 2600 400 {lab=ct}
N 2600 530 2600 570 {lab=d_code2}
N 2600 570 2600 610 {lab=d_code2}
N 2600 670 2600 700 {lab=gnd}
N 2560 640 2540 640 {lab=nb}
N 2540 640 2540 740 {lab=nb}
N 2560 500 2500 500 {lab=code2}
N 2880 470 2880 400 {lab=ct}
N 2880 530 2880 570 {lab=d_code3}
N 2880 570 2880 610 {lab=d_code3}
N 2880 670 2880 700 {lab=gnd}
N 2840 640 2820 640 {lab=nb}
N 2820 640 2820 740 {lab=nb}
N 2840 500 2780 500 {lab=code3}
N 3160 470 3160 400 {lab=ct}
N 3160 530 3160 570 {lab=d_code4}
N 3160 570 3160 610 {lab=d_code4}
N 3160 670 3160 700 {lab=gnd}
N 3120 640 3100 640 {lab=nb}
N 3100 640 3100 740 {lab=nb}
N 3120 500 3060 500 {lab=code4}
N 1420 740 1700 740 {lab=nb}
N 1700 740 1980 740 {lab=nb}
N 1980 740 2260 740 {lab=nb}
N 2260 740 2540 740 {lab=nb}
N 2540 740 2820 740 {lab=nb}
N 2820 740 3100 740 {lab=nb}
N 3460 0 3460 210 {lab=vdd18}
N 3460 270 3460 400 {lab=ct}
N 3420 240 3380 240 {lab=rstb}
N 3660 0 3660 210 {lab=vdd18}
N 3660 270 3660 400 {lab=ct}
N 1400 400 1480 400 {lab=ct}
N 1480 400 1760 400 {lab=ct}
N 1760 400 2040 400 {lab=ct}
N 2040 400 2320 400 {lab=ct}
N 2320 400 2600 400 {lab=ct}
N 2600 400 2880 400 {lab=ct}
N 2880 400 3160 400 {lab=ct}
N 3160 400 3460 400 {lab=ct}
N 3460 400 3660 400 {lab=ct}
N 3960 0 3960 50 {lab=vdd18}
N 3960 110 3960 120 {lab=r1}
N 3960 120 3960 130 {lab=r1}
N 3960 190 3960 200 {lab=r2}
N 3960 200 3960 210 {lab=r2}
N 3960 270 3960 280 {lab=r3}
N 3960 280 3960 290 {lab=r3}
N 3960 350 3960 360 {lab=r4}
N 3960 360 3960 370 {lab=r4}
N 3960 430 3960 440 {lab=r5}
N 3960 440 3960 450 {lab=r5}
N 3960 450 4300 450 {lab=r5}
N 4300 450 4300 20 {lab=r5}
N 4300 20 4400 20 {lab=r5}
N 4400 20 4400 50 {lab=r5}
N 4400 110 4400 120 {lab=r6}
N 4400 120 4400 130 {lab=r6}
N 4400 190 4400 200 {lab=r7}
N 4400 200 4400 210 {lab=r7}
N 4400 270 4400 280 {lab=r8}
N 4400 280 4400 290 {lab=r8}
N 4400 350 4400 360 {lab=r9}
N 4400 360 4400 370 {lab=r9}
N 4400 470 4400 450 {lab=vth}
N 4400 530 4400 570 {lab=d_th}
N 4400 570 4400 610 {lab=d_th}
N 4400 670 4400 700 {lab=gnd}
N 4360 640 4340 640 {lab=nb}
N 4340 640 4340 740 {lab=nb}
N 4360 500 4320 500 {lab=vdd18}
N 4400 430 4400 450 {lab=vth}
N 3100 740 4340 740 {lab=nb}
N 4780 0 4780 350 {lab=vdd18}
N 4780 410 4780 450 {lab=vth}
N 4780 450 4400 450 {lab=vth}
N 4780 450 4860 450 {lab=vth}
N 5180 0 5180 210 {lab=vdd18}
N 5380 0 5380 210 {lab=vdd18}
N 5660 0 5660 210 {lab=vdd18}
N 5860 0 5860 210 {lab=vdd18}
N 5220 240 5280 240 {lab=d1}
N 5280 240 5340 240 {lab=d1}
N 5280 240 5280 320 {lab=d1}
N 5280 320 5180 320 {lab=d1}
N 5180 270 5180 320 {lab=d1}
N 5180 320 5180 400 {lab=d1}
N 5180 400 5180 470 {lab=d1}
N 5380 270 5380 380 {lab=o1}
N 5380 380 5380 420 {lab=o1}
N 5380 420 5380 470 {lab=o1}
N 5380 380 5660 380 {lab=o1}
N 5660 380 5780 380 {lab=o1}
N 5780 380 5780 240 {lab=o1}
N 5780 240 5820 240 {lab=o1}
N 5660 270 5660 380 {lab=o1}
N 5180 530 5180 570 {lab=tail}
N 5180 570 5280 570 {lab=tail}
N 5280 570 5380 570 {lab=tail}
N 5380 570 5380 530 {lab=tail}
N 5280 570 5280 590 {lab=tail}
N 5280 590 5280 610 {lab=tail}
N 5280 670 5280 800 {lab=gnd}
N 5140 500 5100 500 {lab=ct}
N 5420 500 5460 500 {lab=vth}
N 5240 640 5200 640 {lab=ncb}
N 5620 240 5560 240 {lab=run}
N 5860 270 5860 560 {lab=o2}
N 5860 560 5860 610 {lab=o2}
N 6100 610 6100 560 {lab=o2}
N 6100 560 5860 560 {lab=o2}
N 6100 560 6180 560 {lab=o2}
N 5820 640 5780 640 {lab=ncb}
N 6060 640 6020 640 {lab=runb}
N 5860 670 5860 800 {lab=gnd}
N 6100 670 6100 800 {lab=gnd}
N 5220 800 5280 800 {lab=gnd}
N 5280 800 5860 800 {lab=gnd}
N 5860 800 6100 800 {lab=gnd}
N 0 0 320 0 {lab=vdd18}
N 320 0 720 0 {lab=vdd18}
N 720 0 1120 0 {lab=vdd18}
N 1120 0 3460 0 {lab=vdd18}
N 3460 0 3660 0 {lab=vdd18}
N 3660 0 3960 0 {lab=vdd18}
N 3960 0 4780 0 {lab=vdd18}
N 4780 0 5180 0 {lab=vdd18}
N 5180 0 5380 0 {lab=vdd18}
N 5380 0 5660 0 {lab=vdd18}
N 5660 0 5860 0 {lab=vdd18}
N 0 800 320 800 {lab=gnd}
N 320 800 520 800 {lab=gnd}
N 520 800 920 800 {lab=gnd}
N 920 800 1120 800 {lab=gnd}
N 320 1200 320 1270 {lab=vdd18}
N 320 1730 320 1800 {lab=gnd}
N 280 1300 260 1300 {lab=run}
N 260 1300 260 1500 {lab=run}
N 260 1500 260 1700 {lab=run}
N 260 1700 280 1700 {lab=run}
N 320 1330 320 1500 {lab=runb}
N 320 1500 320 1670 {lab=runb}
N 160 1500 260 1500 {lab=run}
N 320 1500 420 1500 {lab=runb}
N 720 1200 720 1270 {lab=vdd18}
N 720 1730 720 1800 {lab=gnd}
N 680 1300 660 1300 {lab=o2}
N 660 1300 660 1500 {lab=o2}
N 660 1500 660 1700 {lab=o2}
N 660 1700 680 1700 {lab=o2}
N 720 1330 720 1500 {lab=cmpb}
N 720 1500 720 1670 {lab=cmpb}
N 600 1500 660 1500 {lab=o2}
N 1020 1200 1020 1270 {lab=vdd18}
N 1020 1730 1020 1800 {lab=gnd}
N 980 1300 960 1300 {lab=cmpb}
N 960 1300 960 1500 {lab=cmpb}
N 960 1500 960 1700 {lab=cmpb}
N 960 1700 980 1700 {lab=cmpb}
N 1020 1330 1020 1500 {lab=cmp}
N 1020 1500 1020 1670 {lab=cmp}
N 720 1500 840 1500 {lab=cmpb}
N 840 1500 960 1500 {lab=cmpb}
N 1020 1500 1170 1500 {lab=cmp}
N 1170 1500 1320 1500 {lab=cmp}
N 1420 1200 1420 1270 {lab=vdd18}
N 1420 1330 1420 1360 {lab=qb_s}
N 1420 1360 1420 1390 {lab=qb_s}
N 1420 1450 1420 1620 {lab=qb}
N 1420 1620 1420 1670 {lab=qb}
N 1420 1620 1580 1620 {lab=qb}
N 1420 1730 1420 1800 {lab=gnd}
N 1580 1620 1580 1670 {lab=qb}
N 1580 1730 1580 1800 {lab=gnd}
N 1380 1300 1320 1300 {lab=cmp}
N 1320 1300 1320 1500 {lab=cmp}
N 1320 1500 1320 1700 {lab=cmp}
N 1320 1700 1380 1700 {lab=cmp}
N 1580 1620 1700 1620 {lab=qb}
N 1700 1620 1780 1620 {lab=qb}
N 1780 1620 2000 1620 {lab=qb}
N 1780 1620 1780 1670 {lab=qb}
N 1780 1730 1780 1800 {lab=gnd}
N 2060 1200 2060 1270 {lab=vdd18}
N 2060 1330 2060 1360 {lab=q_s1}
N 2060 1360 2060 1390 {lab=q_s1}
N 2060 1450 2060 1480 {lab=q_s2}
N 2060 1480 2060 1510 {lab=q_s2}
N 2060 1570 2060 1620 {lab=q}
N 2060 1620 2060 1670 {lab=q}
N 2060 1620 2220 1620 {lab=q}
N 2220 1620 2380 1620 {lab=q}
N 2060 1730 2060 1800 {lab=gnd}
N 2220 1620 2220 1670 {lab=q}
N 2220 1730 2220 1800 {lab=gnd}
N 2380 1620 2380 1670 {lab=q}
N 2380 1730 2380 1800 {lab=gnd}
N 2020 1540 2000 1540 {lab=qb}
N 2000 1540 2000 1620 {lab=qb}
N 2000 1620 2000 1700 {lab=qb}
N 2000 1700 2020 1700 {lab=qb}
N 2380 1620 2460 1620 {lab=q}
N 2460 1620 2620 1620 {lab=q}
N 2620 1620 2900 1620 {lab=q}
N 2620 1620 2620 1670 {lab=q}
N 2620 1730 2620 1800 {lab=gnd}
N 2960 1200 2960 1270 {lab=vdd18}
N 2960 1730 2960 1800 {lab=gnd}
N 2920 1300 2900 1300 {lab=q}
N 2900 1300 2900 1500 {lab=q}
N 2900 1500 2900 1620 {lab=q}
N 2900 1620 2900 1700 {lab=q}
N 2900 1700 2920 1700 {lab=q}
N 2960 1330 2960 1500 {lab=tickb}
N 2960 1500 2960 1670 {lab=tickb}
N 3260 1200 3260 1270 {lab=vdd18}
N 3260 1730 3260 1800 {lab=gnd}
N 3220 1300 3200 1300 {lab=tickb}
N 3200 1300 3200 1500 {lab=tickb}
N 3200 1500 3200 1700 {lab=tickb}
N 3200 1700 3220 1700 {lab=tickb}
N 3260 1330 3260 1500 {lab=tick}
N 3260 1500 3260 1670 {lab=tick}
N 2960 1500 3080 1500 {lab=tickb}
N 3080 1500 3200 1500 {lab=tickb}
N 3260 1500 3380 1500 {lab=tick}
N 3380 1500 3500 1500 {lab=tick}
N 3380 1500 3380 1400 {lab=tick}
N 3500 1560 3500 1620 {lab=dl}
N 3500 1620 3720 1620 {lab=dl}
N 3720 1620 3820 1620 {lab=dl}
N 3820 1620 3920 1620 {lab=dl}
N 3720 1620 3720 1670 {lab=dl}
N 3720 1730 3720 1800 {lab=gnd}
N 4000 1200 4000 1270 {lab=vdd18}
N 4000 1330 4000 1360 {lab=st_p}
N 4000 1360 4000 1390 {lab=st_p}
N 4000 1360 4100 1360 {lab=st_p}
N 4100 1360 4200 1360 {lab=st_p}
N 4200 1420 4200 1450 {lab=gnd}
N 4000 1450 4000 1500 {lab=dlb}
N 4000 1500 4000 1550 {lab=dlb}
N 4000 1610 4000 1640 {lab=st_n}
N 4000 1640 4000 1670 {lab=st_n}
N 4000 1640 4100 1640 {lab=st_n}
N 4100 1640 4200 1640 {lab=st_n}
N 4200 1580 4200 1550 {lab=vdd18}
N 4000 1730 4000 1800 {lab=gnd}
N 3960 1300 3920 1300 {lab=dl}
N 3920 1300 3920 1420 {lab=dl}
N 3920 1420 3920 1580 {lab=dl}
N 3920 1580 3920 1620 {lab=dl}
N 3920 1620 3920 1700 {lab=dl}
N 3920 1700 3960 1700 {lab=dl}
N 3960 1420 3920 1420 {lab=dl}
N 3960 1580 3920 1580 {lab=dl}
N 4160 1390 4120 1390 {lab=dlb}
N 4120 1390 4120 1500 {lab=dlb}
N 4120 1500 4120 1610 {lab=dlb}
N 4120 1610 4160 1610 {lab=dlb}
N 4000 1500 4120 1500 {lab=dlb}
N 4560 1200 4560 1270 {lab=vdd18}
N 4560 1730 4560 1800 {lab=gnd}
N 4520 1300 4500 1300 {lab=dlb}
N 4500 1300 4500 1500 {lab=dlb}
N 4500 1500 4500 1700 {lab=dlb}
N 4500 1700 4520 1700 {lab=dlb}
N 4560 1330 4560 1500 {lab=dly}
N 4560 1500 4560 1670 {lab=dly}
N 4120 1500 4280 1500 {lab=dlb}
N 4280 1500 4500 1500 {lab=dlb}
N 4560 1500 4660 1500 {lab=dly}
N 5060 1200 5060 1270 {lab=vdd18}
N 5060 1330 5060 1360 {lab=rstb_s}
N 5060 1360 5060 1390 {lab=rstb_s}
N 5060 1450 5060 1620 {lab=rstb}
N 5060 1620 5060 1670 {lab=rstb}
N 5060 1620 5220 1620 {lab=rstb}
N 5060 1730 5060 1800 {lab=gnd}
N 5220 1620 5220 1670 {lab=rstb}
N 5220 1730 5220 1800 {lab=gnd}
N 5020 1300 4960 1300 {lab=tick}
N 4960 1300 4960 1500 {lab=tick}
N 4960 1500 4960 1700 {lab=tick}
N 4960 1700 5020 1700 {lab=tick}
N 4880 1500 4960 1500 {lab=tick}
N 5220 1620 5320 1620 {lab=rstb}
N 60 1200 320 1200 {lab=vdd18}
N 320 1200 720 1200 {lab=vdd18}
N 720 1200 1020 1200 {lab=vdd18}
N 1020 1200 1420 1200 {lab=vdd18}
N 1420 1200 2060 1200 {lab=vdd18}
N 2060 1200 2960 1200 {lab=vdd18}
N 2960 1200 3260 1200 {lab=vdd18}
N 3260 1200 4000 1200 {lab=vdd18}
N 4000 1200 4560 1200 {lab=vdd18}
N 4560 1200 5060 1200 {lab=vdd18}
N 60 1800 320 1800 {lab=gnd}
N 320 1800 720 1800 {lab=gnd}
N 720 1800 1020 1800 {lab=gnd}
N 1020 1800 1420 1800 {lab=gnd}
N 1420 1800 1580 1800 {lab=gnd}
N 1580 1800 1780 1800 {lab=gnd}
N 1780 1800 2060 1800 {lab=gnd}
N 2060 1800 2220 1800 {lab=gnd}
N 2220 1800 2380 1800 {lab=gnd}
N 2380 1800 2620 1800 {lab=gnd}
N 2620 1800 2960 1800 {lab=gnd}
N 2960 1800 3260 1800 {lab=gnd}
N 3260 1800 3720 1800 {lab=gnd}
N 3720 1800 4000 1800 {lab=gnd}
N 4000 1800 4560 1800 {lab=gnd}
N 4560 1800 5060 1800 {lab=gnd}
N 5060 1800 5220 1800 {lab=gnd}
