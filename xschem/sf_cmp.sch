v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
sf_cmp.sch
Self-biased common-gate rectifier comparator
------------------------------------------------------------} -900 -1000 0 0 0.4 0.4 {}
C {devices/iopin.sym} -900 -700 0 1 {name=p1 lab=vs}
C {devices/iopin.sym} -900 100 0 1 {name=p2 lab=gnd}
C {devices/ipin.sym} 760 -650 0 0 {name=p3 lab=vin}
C {devices/opin.sym} 2220 -400 0 0 {name=p4 lab=gate}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -600 0 1 {name=M1 W=2 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -600 0 0 {name=M2 W=2 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -300 0 0 {name=M3 W=5 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -300 0 1 {name=M4 W=10 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_0p35.sym} -20 -200 0 0 {name=R1 L=3800 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -600 0 1 {name=M5 W=20 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -600 0 0 {name=M6 W=20 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -300 0 1 {name=M7 W=10 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -300 0 0 {name=M8 W=12.5 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -300 0 0 {name=M9 W=8 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 -400 0 1 {name=M10 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -640 -600 0 1 {name=M11 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -600 0 1 {name=M12 W=0.42 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} -420 -300 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -600 0 0 {name=M13 W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -460 0 0 {name=M14 W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -460 0 0 {name=M15 W=0.42 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -60 0 0 {name=M16 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -200 0 0 {name=M17 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -140 0 0 {name=M18 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -600 0 0 {name=M19 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -200 0 0 {name=M20 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -600 0 0 {name=M21 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -200 0 0 {name=M22 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {start-up} -700 -820 0 0 0.35 0.35 {}
T {kick into M3 while
st is low} -750 -565 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -660 -600 0 0 {name=l1 lab=vs}
T {bias copy lifts
st, then M11 is
off} -510 -565 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -420 -600 0 0 {name=l2 lab=vs}
T {200 fF holds st
low through a 10
us ramp} -400 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -420 -450 0 1 {name=l3 lab=st}
T {bias loop} -100 -820 0 0 0.35 0.35 {}
T {loop diode, long
for weak inversion} -110 -565 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l4 lab=vs}
T {loop mirror, equal
to M1} 230 -565 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l5 lab=vs}
T {twice M3, so R1
sets the current} -110 -265 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 lab=gnd}
T {loop diode, same
W/L as M7} 230 -265 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l7 lab=gnd}
T {4.2 Mohm, about 8
nA a branch} -150 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l8 lab=pb}
C {devices/lab_pin.sym} 220 -450 0 1 {name=l9 lab=nb}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l10 lab=rs}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l11 lab=gnd}
T {common-gate pair} 500 -820 0 0 0.35 0.35 {}
T {reference side,
large area for a
0.3 mV sigma} 490 -565 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l12 lab=vs}
T {input side,
matched to M5} 830 -565 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l13 lab=vs}
T {reference sink,
matched to M8} 490 -265 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l14 lab=gnd}
T {1.25 times M7,
turn-off about +5
mV} 830 -265 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l15 lab=gnd}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l16 lab=pg}
T {hysteresis switch,
off as soon as s
falls} 930 -365 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l17 lab=gnd}
T {extra sink while
off, turn-on about
+60 mV} 1030 -265 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l18 lab=gnd}
C {devices/lab_pin.sym} 1020 -350 0 1 {name=l19 lab=hy}
T {Schmitt inverter} 1200 -820 0 0 0.35 0.35 {}
T {trips soon after x
leaves ground} 1330 -565 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -600 0 1 {name=l20 lab=vs}
T {series pull-up} 1330 -425 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -460 0 1 {name=l21 lab=vs}
T {long, limits
crowbar current} 1330 -165 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l22 lab=gnd}
T {long, limits
crowbar current} 1330 -25 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=l23 lab=gnd}
T {feedback lowers
the falling
threshold} 1530 -425 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -460 0 1 {name=l24 lab=vs}
T {feedback raises
the rising
threshold} 1530 -105 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -140 0 1 {name=l25 lab=gnd}
C {devices/lab_pin.sym} 1160 -450 0 0 {name=l26 lab=x}
C {devices/lab_pin.sym} 1320 -510 0 1 {name=l27 lab=sp}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l28 lab=gnd}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l29 lab=sn}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l30 lab=vs}
C {devices/lab_pin.sym} 1320 -380 0 1 {name=l31 lab=s}
T {gate driver} 1700 -820 0 0 0.35 0.35 {}
T {buffer inverter,
small load on s} 1830 -565 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=l32 lab=vs}
T {buffer inverter} 1830 -165 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l33 lab=gnd}
T {gate driver, about
60 fF in 10 ns} 2130 -565 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -600 0 1 {name=l34 lab=vs}
T {gate driver, turn-
on edge} 2130 -165 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l35 lab=gnd}
C {devices/lab_pin.sym} 1940 -400 0 1 {name=l36 lab=sb}
N -900 -700 -660 -700 {lab=vs}
N -660 -700 -420 -700 {lab=vs}
N -420 -700 -20 -700 {lab=vs}
N -20 -700 220 -700 {lab=vs}
N 220 -700 580 -700 {lab=vs}
N 580 -700 1320 -700 {lab=vs}
N 1320 -700 1820 -700 {lab=vs}
N 1820 -700 2120 -700 {lab=vs}
N 2120 -700 2300 -700 {lab=vs}
N -900 100 -420 100 {lab=gnd}
N -420 100 -20 100 {lab=gnd}
N -20 100 220 100 {lab=gnd}
N 220 100 580 100 {lab=gnd}
N 580 100 820 100 {lab=gnd}
N 820 100 1020 100 {lab=gnd}
N 1020 100 1320 100 {lab=gnd}
N 1320 100 1820 100 {lab=gnd}
N 1820 100 2120 100 {lab=gnd}
N 2120 100 2300 100 {lab=gnd}
N -660 -700 -660 -630 {lab=vs}
N -420 -700 -420 -630 {lab=vs}
N -420 -570 -420 -540 {lab=st}
N -420 -540 -420 -450 {lab=st}
N -420 -450 -420 -330 {lab=st}
N -420 -270 -420 100 {lab=gnd}
N -580 -540 -420 -540 {lab=st}
N -580 -600 -580 -540 {lab=st}
N -620 -600 -580 -600 {lab=st}
N -660 -570 -660 -360 {lab=nb}
N -660 -360 140 -360 {lab=nb}
N -20 -700 -20 -630 {lab=vs}
N 220 -700 220 -630 {lab=vs}
N 220 -270 220 100 {lab=gnd}
N 20 -600 60 -600 {lab=pb}
N 60 -600 180 -600 {lab=pb}
N -20 -570 -20 -540 {lab=pb}
N -20 -540 -20 -520 {lab=pb}
N -20 -520 -20 -450 {lab=pb}
N -20 -450 -20 -330 {lab=pb}
N -20 -540 60 -540 {lab=pb}
N 60 -600 60 -540 {lab=pb}
N 20 -300 140 -300 {lab=nb}
N 140 -300 180 -300 {lab=nb}
N 220 -570 220 -450 {lab=nb}
N 220 -450 220 -420 {lab=nb}
N 220 -420 220 -360 {lab=nb}
N 220 -360 220 -330 {lab=nb}
N 140 -360 220 -360 {lab=nb}
N 140 -360 140 -300 {lab=nb}
N -20 -270 -20 -250 {lab=rs}
N -20 -250 -20 -230 {lab=rs}
N -20 -170 -20 100 {lab=gnd}
N -340 -520 -20 -520 {lab=pb}
N -340 -600 -340 -520 {lab=pb}
N -380 -600 -340 -600 {lab=pb}
N 580 -700 580 -630 {lab=vs}
N 580 -270 580 100 {lab=gnd}
N 820 -270 820 100 {lab=gnd}
N 620 -600 700 -600 {lab=pg}
N 700 -600 780 -600 {lab=pg}
N 580 -570 580 -540 {lab=pg}
N 580 -540 580 -450 {lab=pg}
N 580 -450 580 -330 {lab=pg}
N 580 -540 700 -540 {lab=pg}
N 700 -600 700 -540 {lab=pg}
N 760 -650 820 -650 {lab=vin}
N 820 -650 820 -630 {lab=vin}
N 820 -570 820 -450 {lab=x}
N 820 -450 820 -330 {lab=x}
N 620 -300 700 -300 {lab=nb}
N 700 -300 780 -300 {lab=nb}
N 220 -420 700 -420 {lab=nb}
N 700 -420 700 -300 {lab=nb}
N 1020 -270 1020 100 {lab=gnd}
N 820 -450 1020 -450 {lab=x}
N 1020 -450 1020 -430 {lab=x}
N 1020 -370 1020 -350 {lab=hy}
N 1020 -350 1020 -330 {lab=hy}
N 700 -420 960 -420 {lab=nb}
N 960 -420 960 -300 {lab=nb}
N 960 -300 980 -300 {lab=nb}
N 1320 -700 1320 -630 {lab=vs}
N 1320 -30 1320 100 {lab=gnd}
N 1020 -450 1160 -450 {lab=x}
N 1160 -450 1240 -450 {lab=x}
N 1240 -600 1280 -600 {lab=x}
N 1240 -600 1240 -460 {lab=x}
N 1240 -460 1240 -450 {lab=x}
N 1240 -450 1240 -200 {lab=x}
N 1240 -200 1240 -60 {lab=x}
N 1240 -60 1280 -60 {lab=x}
N 1240 -460 1280 -460 {lab=x}
N 1240 -200 1280 -200 {lab=x}
N 1320 -570 1320 -530 {lab=sp}
N 1320 -530 1320 -510 {lab=sp}
N 1320 -510 1320 -490 {lab=sp}
N 1320 -530 1520 -530 {lab=sp}
N 1520 -530 1520 -490 {lab=sp}
N 1320 -430 1320 -380 {lab=s}
N 1320 -380 1320 -330 {lab=s}
N 1320 -330 1320 -230 {lab=s}
N 1320 -170 1320 -130 {lab=sn}
N 1320 -130 1320 -110 {lab=sn}
N 1320 -110 1320 -90 {lab=sn}
N 1320 -110 1520 -110 {lab=sn}
N 1320 -330 1440 -330 {lab=s}
N 1440 -460 1480 -460 {lab=s}
N 1440 -460 1440 -330 {lab=s}
N 1440 -330 1440 -140 {lab=s}
N 1440 -140 1480 -140 {lab=s}
N 1100 -330 1320 -330 {lab=s}
N 1100 -400 1100 -330 {lab=s}
N 1060 -400 1100 -400 {lab=s}
N 1820 -700 1820 -630 {lab=vs}
N 1820 -170 1820 100 {lab=gnd}
N 1760 -600 1780 -600 {lab=s}
N 1760 -600 1760 -330 {lab=s}
N 1760 -330 1760 -200 {lab=s}
N 1760 -200 1780 -200 {lab=s}
N 1820 -570 1820 -400 {lab=sb}
N 1820 -400 1820 -230 {lab=sb}
N 1440 -330 1760 -330 {lab=s}
N 2120 -700 2120 -630 {lab=vs}
N 2120 -170 2120 100 {lab=gnd}
N 2060 -600 2080 -600 {lab=sb}
N 2060 -600 2060 -400 {lab=sb}
N 2060 -400 2060 -200 {lab=sb}
N 2060 -200 2080 -200 {lab=sb}
N 2120 -570 2120 -400 {lab=gate}
N 2120 -400 2120 -230 {lab=gate}
N 1820 -400 1940 -400 {lab=sb}
N 1940 -400 2060 -400 {lab=sb}
N 2120 -400 2220 -400 {lab=gate}
