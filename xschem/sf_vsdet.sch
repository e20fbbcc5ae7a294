v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------------\n* sf_vsdet.sch\n* VS level detector against Vgs plus I times R\n* ------------------------------------------------------------------------------} -600 -900 0 0 0.3 0.3 {}
C {devices/iopin.sym} -500 -700 0 0 {name=p1 lab=vs}
C {devices/iopin.sym} -500 -680 0 0 {name=p2 lab=gnd}
C {devices/iopin.sym} -500 -660 0 0 {name=p3 lab=vdd18}
C {devices/ipin.sym} -500 -640 0 0 {name=p4 lab=ib}
C {devices/ipin.sym} -500 -620 0 0 {name=p5 lab=nb}
C {devices/ipin.sym} -500 -600 0 0 {name=p6 lab=in}
C {devices/opin.sym} -500 -580 0 0 {name=p7 lab=trip}
C {devices/opin.sym} -500 -560 0 0 {name=p8 lab=out}
T {Threshold} -400 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=Mload W=64 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=vs}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l2 lab=vs}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 lab=ib}
T {twice the reference current from the 32/16 diode it mirrors; large for matching} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=Mloadc W=128 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vs}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l5 lab=ib}
N 20 -370 20 -330 {lab=load_mid}
T {self-cascode, W/L 32 times that of Mload, so the load current stays flat with VS} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -150 0 0 {name=Min W=32 L=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l6 lab=gnd}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l7 lab=in}
T {same current density as the reference diode, so Vgs tracks it; large for matching} 60 -170 0 0 0.2 0.2 {}
N 20 -270 20 -225 {lab=trip}
N 20 -225 20 -180 {lab=trip}
C {devices/lab_pin.sym} 20 -225 0 1 {name=l8 lab=trip}
C {sky130_fd_pr/res_high_po_0p35.sym} 20 -50 0 0 {name=Rs L=37000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l9 lab=gnd}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l10 lab=gnd}
N 20 -120 20 -80 {lab=src}
T {a PTAT drop of 4.1 times R1 of the reference at twice its current; it cancels the fall of Vgs with temperature and process, and was set by runs at the three corners} 60 -70 0 0 0.2 0.2 {}
T {Gain stage} 500 -540 0 0 0.3 0.3 {}
T {trip only falls to the drop across Rs, near 0.6 V, so a PMOS stage against a nanoamp sink restores a full swing.} 500 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 0 0 {name=Mgain W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l11 lab=vs}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l12 lab=vs}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l13 lab=trip}
T {small; off while trip sits at VS} 660 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -250 0 0 {name=Msink W=1 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l14 lab=gnd}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l15 lab=gnd}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l16 lab=nb}
T {copy of the 1/8 nb diode, 10 nA, drawn only while tripped} 660 -270 0 0 0.2 0.2 {}
N 620 -370 620 -325 {lab=high_vs}
N 620 -325 620 -280 {lab=high_vs}
T {Buffer to vdd18} 1000 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -400 0 0 {name=Mbp1 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l17 lab=vdd18}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l18 lab=vdd18}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -250 0 0 {name=Mbn1 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -220 0 1 {name=l19 lab=gnd}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l20 lab=gnd}
T {minimum size; the VS-level input holds Mbp1 off} 1160 -340 0 0 0.2 0.2 {}
N 620 -325 1080 -325 {lab=high_vs}
N 1080 -400 1080 -325 {lab=high_vs}
N 1080 -325 1080 -250 {lab=high_vs}
N 1120 -370 1120 -325 {lab=high_n}
N 1120 -325 1120 -280 {lab=high_n}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -400 0 0 {name=Mbp2 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l21 lab=vdd18}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l22 lab=vdd18}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -250 0 0 {name=Mbn2 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -220 0 1 {name=l23 lab=gnd}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l24 lab=gnd}
T {minimum size} 1460 -340 0 0 0.2 0.2 {}
N 1120 -325 1380 -325 {lab=high_n}
N 1380 -400 1380 -325 {lab=high_n}
N 1380 -325 1380 -250 {lab=high_n}
N 1420 -370 1420 -325 {lab=out}
N 1420 -325 1420 -280 {lab=out}
C {devices/lab_pin.sym} 1420 -325 0 1 {name=l25 lab=out}
