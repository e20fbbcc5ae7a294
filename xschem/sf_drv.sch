v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
sf_drv.sch
Level shifter and tapered driver of one switch
------------------------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 0 0 0 {name=MPE W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, drives one gate} 85 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l1 lab=vdd18}
C {devices/lab_pin.sym} 60 0 0 1 {name=l2 lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MNE W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum} 385 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 360 30 0 1 {name=l3 lab=gnd}
C {devices/lab_pin.sym} 360 0 0 1 {name=l4 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 0 0 0 {name=MNL1 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {overpowers MPL1 with 1.8
V of drive; no wider,
since its gate kicks xb
below ground when en
falls} 685 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 30 0 1 {name=l5 lab=gnd}
C {devices/lab_pin.sym} 660 0 0 1 {name=l6 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 0 0 0 {name=MNL2 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {overpowers MPL2 with 1.8
V of drive} 985 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 960 30 0 1 {name=l7 lab=gnd}
C {devices/lab_pin.sym} 960 0 0 1 {name=l8 lab=gnd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 0 0 0 {name=MPL1 W=0.5 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak so the 1.8 V side
wins} 1285 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l9 lab=vs}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l10 lab=vs}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 0 0 0 {name=MPL2 W=0.5 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak so the 1.8 V side
wins} 1585 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=l11 lab=vs}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l12 lab=vs}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 0 0 0 {name=MPX W=2 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {12 fF gate to vs: holds
xb within 0.3 V of
ground when en falls,
and pulls xb up with vs
at power-up} 1885 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1860 -30 0 1 {name=l13 lab=vs}
C {devices/lab_pin.sym} 1860 30 0 1 {name=l14 lab=vs}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l15 lab=vs}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2140 0 0 0 {name=MPH W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {POR forces the off state} 2185 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2160 -30 0 1 {name=l16 lab=vs}
C {devices/lab_pin.sym} 2160 0 0 1 {name=l17 lab=vs}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2440 0 0 0 {name=MNH W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {POR forces the off state} 2485 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2460 30 0 1 {name=l18 lab=gnd}
C {devices/lab_pin.sym} 2460 0 0 1 {name=l19 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2740 0 0 0 {name=MNK W=0.5 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {long pull to off with no
bias at all; skews the
latch} 2785 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l20 lab=vs}
C {devices/lab_pin.sym} 2760 30 0 1 {name=l21 lab=gnd}
C {devices/lab_pin.sym} 2760 0 0 1 {name=l22 lab=gnd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3040 0 0 0 {name=MPD1 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {first taper stage} 3085 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3060 -30 0 1 {name=l23 lab=vs}
C {devices/lab_pin.sym} 3060 0 0 1 {name=l24 lab=vs}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3340 0 0 0 {name=MND1 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {first taper stage} 3385 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3360 30 0 1 {name=l25 lab=gnd}
C {devices/lab_pin.sym} 3360 0 0 1 {name=l26 lab=gnd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3640 0 0 0 {name=MPD2 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak on purpose: a 10 to
30 ns turn-on lets the
rectifier low side drain
the charge that the gate
pushes into the pads} 3685 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3660 -30 0 1 {name=l27 lab=vs}
C {devices/lab_pin.sym} 3660 0 0 1 {name=l28 lab=vs}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3940 0 0 0 {name=MND2 W=40 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {turns off faster than on} 3985 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3960 30 0 1 {name=l29 lab=gnd}
C {devices/lab_pin.sym} 3960 0 0 1 {name=l30 lab=gnd}
N 60 30 60 120 {lab=enb}
N 360 -30 360 -120 {lab=enb}
N 920 0 920 -120 {lab=enb}
N 4240 -120 4240 120 {lab=enb}
N -200 -120 360 -120 {lab=enb}
N 360 -120 920 -120 {lab=enb}
N 920 -120 4240 -120 {lab=enb}
N 60 120 4240 120 {lab=enb}
N 20 0 20 -140 {lab=en}
N 320 0 320 -140 {lab=en}
N 620 0 620 -140 {lab=en}
N -200 -140 20 -140 {lab=en}
N 20 -140 320 -140 {lab=en}
N 320 -140 620 -140 {lab=en}
N 660 -30 660 -160 {lab=xb}
N 1260 30 1260 140 {lab=xb}
N 1520 0 1520 -160 {lab=xb}
N 1820 0 1820 -160 {lab=xb}
N 2160 30 2160 140 {lab=xb}
N 4260 -160 4260 140 {lab=xb}
N -200 -160 660 -160 {lab=xb}
N 660 -160 1520 -160 {lab=xb}
N 1520 -160 1820 -160 {lab=xb}
N 1820 -160 4260 -160 {lab=xb}
N 1260 140 2160 140 {lab=xb}
N 2160 140 4260 140 {lab=xb}
N 960 -30 960 -180 {lab=x}
N 1220 0 1220 -180 {lab=x}
N 1560 30 1560 160 {lab=x}
N 2460 -30 2460 -180 {lab=x}
N 2760 -30 2760 -180 {lab=x}
N 3020 0 3020 -180 {lab=x}
N 3320 0 3320 -180 {lab=x}
N 4280 -180 4280 160 {lab=x}
N -200 -180 960 -180 {lab=x}
N 960 -180 1220 -180 {lab=x}
N 1220 -180 2460 -180 {lab=x}
N 2460 -180 2760 -180 {lab=x}
N 2760 -180 3020 -180 {lab=x}
N 3020 -180 3320 -180 {lab=x}
N 3320 -180 4280 -180 {lab=x}
N 1560 160 4280 160 {lab=x}
N 2120 0 2120 -200 {lab=por_n}
N -200 -200 2120 -200 {lab=por_n}
N 2420 0 2420 -220 {lab=por}
N -200 -220 2420 -220 {lab=por}
N 3060 30 3060 180 {lab=y}
N 3360 -30 3360 -240 {lab=y}
N 3620 0 3620 -240 {lab=y}
N 3920 0 3920 -240 {lab=y}
N 4300 -240 4300 180 {lab=y}
N -200 -240 3360 -240 {lab=y}
N 3360 -240 3620 -240 {lab=y}
N 3620 -240 3920 -240 {lab=y}
N 3920 -240 4300 -240 {lab=y}
N 3060 180 4300 180 {lab=y}
N 3660 30 3660 200 {lab=drv}
N 3960 -30 3960 -260 {lab=drv}
N 4320 -260 4320 200 {lab=drv}
N -200 -260 3960 -260 {lab=drv}
N 3960 -260 4320 -260 {lab=drv}
N 3660 200 4320 200 {lab=drv}
C {devices/iopin.sym} -400 -540 0 0 {name=p1 lab=vs}
C {devices/iopin.sym} -400 -520 0 0 {name=p2 lab=vdd18}
C {devices/iopin.sym} -400 -500 0 0 {name=p3 lab=gnd}
C {devices/ipin.sym} -200 -200 0 0 {name=p4 lab=por_n}
C {devices/ipin.sym} -200 -220 0 0 {name=p5 lab=por}
C {devices/ipin.sym} -200 -140 0 0 {name=p6 lab=en}
C {devices/opin.sym} -200 -260 0 1 {name=p7 lab=drv}
C {devices/lab_pin.sym} -200 -180 0 0 {name=l31 lab=x}
C {devices/lab_pin.sym} -200 -120 0 0 {name=l32 lab=enb}
C {devices/lab_pin.sym} -200 -160 0 0 {name=l33 lab=xb}
C {devices/lab_pin.sym} -200 -240 0 0 {name=l34 lab=y}
