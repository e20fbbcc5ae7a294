v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
sf_vsdet.sch
VS level detector against Vgs plus I times R
------------------------------------------------------------} -300 -900 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -560 0 1 {name=p1 lab=vs}
C {devices/iopin.sym} -300 120 0 1 {name=p2 lab=gnd}
C {devices/iopin.sym} 960 -520 0 1 {name=p3 lab=vdd18}
C {devices/ipin.sym} -200 -370 0 0 {name=p4 lab=ib}
C {devices/ipin.sym} 580 -120 0 0 {name=p5 lab=nb}
C {devices/ipin.sym} -200 -120 0 0 {name=p6 lab=in}
C {devices/opin.sym} 300 -180 0 0 {name=p7 lab=trip}
C {devices/opin.sym} 1600 -270 0 0 {name=p8 lab=out}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -480 0 0 {name=Mload W=160 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=Mloadc W=128 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -120 0 0 {name=Min W=32 L=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_0p35.sym} 20 -20 0 0 {name=Rs L=44000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -420 0 0 {name=Mgain W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -120 0 0 {name=Msink W=1 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -420 0 0 {name=Mbp1 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -120 0 0 {name=Mbn1 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -420 0 0 {name=Mbp2 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -120 0 0 {name=Mbn2 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=Mload_2 W=160 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {Threshold} -300 -700 0 0 0.3 0.3 {}
T {twice the current of the diode it
mirrors; two 160/20 units in series,
W/L 4 as before, 6400 um2 because
its mismatch moves the trip} 140 -520 0 0 0.2 0.2 {}
T {self-cascode, W/L 32 times that of
Mload, so the load current stays
flat with VS} 140 -320 0 0 0.2 0.2 {}
T {same current density as the
reference diode, so Vgs tracks it;
large for matching} 140 -140 0 0 0.2 0.2 {}
T {a PTAT drop of 4.9 times R1 of the
reference at twice its current; it
cancels the fall of Vgs with
temperature and process, and was set
by runs at the three corners and at
0 and 70 C} 140 0 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -20 0 0 {name=l1 lab=gnd}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l2 lab=vs}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l3 lab=vs}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l4 lab=gnd}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l11 lab=vs}
T {Gain stage} 600 -700 0 0 0.3 0.3 {}
T {trip only falls to the drop across Rs, near 0.6 V, so a PMOS
stage against a nanoamp sink restores a full swing.} 600 -660 0 0 0.2 0.2 {}
T {small; off while
trip sits at VS} 840 -440 0 0 0.2 0.2 {}
T {copy of the 1/8 nb
diode, 10 nA, drawn
only while tripped} 840 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -420 0 1 {name=l5 lab=vs}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l6 lab=gnd}
T {Buffer to vdd18} 1000 -700 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1120 -420 0 1 {name=l7 lab=vdd18}
C {devices/lab_pin.sym} 1120 -120 0 1 {name=l8 lab=gnd}
T {minimum size; the
VS-level input holds
Mbp1 off} 1240 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -420 0 1 {name=l9 lab=vdd18}
C {devices/lab_pin.sym} 1520 -120 0 1 {name=l10 lab=gnd}
T {minimum size} 1640 -140 0 0 0.2 0.2 {}
N -300 -560 20 -560 {lab=vs}
N 20 -560 720 -560 {lab=vs}
N 720 -560 800 -560 {lab=vs}
N -300 120 20 120 {lab=gnd}
N 20 120 720 120 {lab=gnd}
N 720 120 1120 120 {lab=gnd}
N 1120 120 1520 120 {lab=gnd}
N 1520 120 1600 120 {lab=gnd}
N 960 -520 1120 -520 {lab=vdd18}
N 1120 -520 1520 -520 {lab=vdd18}
N 1520 -520 1600 -520 {lab=vdd18}
N 20 -560 20 -510 {lab=vs}
N 20 -450 20 -430 {lab=#net5}
N 20 -370 20 -330 {lab=#net1}
N 20 -270 20 -220 {lab=trip}
N 20 -220 20 -150 {lab=trip}
N 20 -90 20 -50 {lab=#net2}
N 20 10 20 120 {lab=gnd}
N -60 -480 -20 -480 {lab=ib}
N -60 -480 -60 -400 {lab=ib}
N -60 -400 -20 -400 {lab=ib}
N -60 -400 -60 -370 {lab=ib}
N -60 -370 -60 -300 {lab=ib}
N -60 -300 -20 -300 {lab=ib}
N -200 -370 -60 -370 {lab=ib}
N -200 -120 -20 -120 {lab=in}
N 720 -560 720 -450 {lab=vs}
N 720 -390 720 -270 {lab=#net3}
N 720 -270 720 -150 {lab=#net3}
N 720 -90 720 120 {lab=gnd}
N 20 -220 300 -220 {lab=trip}
N 300 -220 640 -220 {lab=trip}
N 640 -420 640 -220 {lab=trip}
N 640 -420 680 -420 {lab=trip}
N 300 -220 300 -180 {lab=trip}
N 580 -120 680 -120 {lab=nb}
N 1120 -520 1120 -450 {lab=vdd18}
N 1120 -90 1120 120 {lab=gnd}
N 1040 -420 1080 -420 {lab=#net3}
N 1040 -420 1040 -270 {lab=#net3}
N 1040 -270 1040 -120 {lab=#net3}
N 1040 -120 1080 -120 {lab=#net3}
N 1120 -390 1120 -270 {lab=#net4}
N 1120 -270 1120 -150 {lab=#net4}
N 1520 -520 1520 -450 {lab=vdd18}
N 1520 -90 1520 120 {lab=gnd}
N 1440 -420 1480 -420 {lab=#net4}
N 1440 -420 1440 -270 {lab=#net4}
N 1440 -270 1440 -120 {lab=#net4}
N 1440 -120 1480 -120 {lab=#net4}
N 1520 -390 1520 -270 {lab=out}
N 1520 -270 1520 -150 {lab=out}
N 720 -270 1040 -270 {lab=#net3}
N 1120 -270 1440 -270 {lab=#net4}
N 1520 -270 1600 -270 {lab=out}
