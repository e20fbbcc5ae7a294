v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
sf_rescmp.sch
Residual current sign comparator
------------------------------------------------------------} -200 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1 lab=gnd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=gnd}
T {minimum} -70 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 0 0 1 {name=l3 lab=vdd18}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l4 lab=vdd18}
T {minimum} 170 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 0 0 0 {name=M3 W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 0 0 1 {name=l5 lab=vs}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l6 lab=vs}
T {takes the 10 nA
reference} 410 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 0 0 0 {name=M4 W=1 L=2 nf=1 mult=10 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 0 0 1 {name=l7 lab=vs}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l8 lab=vs}
T {x10 feeder, a x100
kicks the 10 nA node} 650 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 0 0 0 {name=M5 W=1 L=2 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 0 0 1 {name=l9 lab=vs}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l10 lab=vs}
T {20 nA pull-up of the
VS enable} 890 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=M6 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l11 lab=gnd}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l12 lab=gnd}
T {en to the VS domain} 1130 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 0 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l13 lab=vs}
T {cuts the feeder with
en low} 1370 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 0 0 0 {name=M8 W=1 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l14 lab=gnd}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l15 lab=gnd}
T {100 nA diode} 1610 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 0 0 0 {name=M9 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l16 lab=gnd}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l17 lab=gnd}
T {holds the mirrors off
with en low} 1850 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2160 0 0 0 {name=M13 W=1 L=2 nf=1 mult=10 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l18 lab=gnd}
C {devices/lab_pin.sym} 2180 30 0 1 {name=l19 lab=gnd}
T {x10 to the 1 uA unit} 2090 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=M14 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l20 lab=vs}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l21 lab=vs}
T {1 uA unit, 0.3 V
overdrive fits VS 2.0
V} 2330 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2640 0 0 0 {name=M15 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2660 0 0 1 {name=l22 lab=vs}
C {devices/lab_pin.sym} 2660 -30 0 1 {name=l23 lab=vs}
T {1 uA unit} 2570 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2880 0 0 0 {name=M16 W=2 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2900 0 0 1 {name=l24 lab=gnd}
C {devices/lab_pin.sym} 2900 30 0 1 {name=l25 lab=gnd}
T {1 uA sink unit} 2810 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3120 0 0 0 {name=M17 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3140 0 0 1 {name=l26 lab=vs}
C {devices/lab_pin.sym} 3140 -30 0 1 {name=l27 lab=vs}
T {1 uA unit} 3050 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3360 0 0 0 {name=M18 W=1 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3380 0 0 1 {name=l28 lab=gnd}
C {devices/lab_pin.sym} 3380 30 0 1 {name=l29 lab=gnd}
T {a quarter of the sink
W/L, so the cascode
leaves the sink one
overdrive} 3290 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 0 0 0 {name=M20 W=4 L=4 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l30 lab=vs}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l31 lab=vs}
T {2 uA into the
reference side} 3530 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 3840 0 0 0 {name=M21 W=20 L=4 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3860 0 0 1 {name=l32 lab=gnd}
T {native, sets the
cascode gate one Vgs
above vg} 3770 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 4080 0 0 0 {name=M22 W=20 L=4 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4100 0 0 1 {name=l33 lab=gnd}
T {native diode, a gate
only 0.1 to 0.6 V
above inp} 4010 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 4320 0 0 0 {name=M23 W=20 L=4 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4340 0 0 1 {name=l34 lab=gnd}
T {matches M22, Vds held
equal by M24} 4250 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 4560 0 0 0 {name=M24 W=20 L=4 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4580 0 0 1 {name=l35 lab=gnd}
T {cascode, holds c at vg
so the natives' DIBL
cancels} 4490 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 0 0 0 {name=M25 W=4 L=4 nf=1 mult=3 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4820 0 0 1 {name=l36 lab=vs}
C {devices/lab_pin.sym} 4820 -30 0 1 {name=l37 lab=vs}
T {3 uA, 1 uA above the
input for the fold} 4730 45 0 0 0.15 0.15 {}
C {devices/capa.sym} 5040 0 0 0 {name=C1 value=4f m=1}
C {devices/lab_pin.sym} 5040 30 0 1 {name=l38 lab=gnd}
T {wire load, about 30 um} 4970 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5280 0 0 0 {name=M26 W=4 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5300 0 0 1 {name=l39 lab=x2}
T {common gate, body on
its source against
body effect} 5210 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5520 0 0 0 {name=M27 W=4 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5540 0 0 1 {name=l40 lab=gnd}
T {cascode keeps the
sink's capacitance off
y} 5450 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5760 0 0 0 {name=M28 W=2 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5780 0 0 1 {name=l41 lab=gnd}
C {devices/lab_pin.sym} 5780 30 0 1 {name=l42 lab=gnd}
T {1 uA sink} 5690 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6000 0 0 0 {name=M29 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6020 0 0 1 {name=l43 lab=gnd}
T {clamp at two Vgs,
twice the detector's
threshold} 5930 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6240 0 0 0 {name=M30 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6260 0 0 1 {name=l44 lab=gnd}
C {devices/lab_pin.sym} 6260 30 0 1 {name=l45 lab=gnd}
T {clamp, keeps x2 from
slewing to VS} 6170 45 0 0 0.15 0.15 {}
C {devices/capa.sym} 6480 0 0 0 {name=C2 value=2f m=1}
C {devices/lab_pin.sym} 6480 30 0 1 {name=l46 lab=gnd}
T {wire load, about 20 um} 6410 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6720 0 0 0 {name=M31 W=4 L=4 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6740 0 0 1 {name=l47 lab=vs}
C {devices/lab_pin.sym} 6740 -30 0 1 {name=l48 lab=vs}
T {1 uA to the natives, 1
uA to M36} 6650 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 6960 0 0 0 {name=M32 W=5 L=4 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6980 0 0 1 {name=l49 lab=gnd}
T {two native Vgs, as g2} 6890 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 7200 0 0 0 {name=M33 W=5 L=4 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 7220 0 0 1 {name=l50 lab=gnd}
T {same current density
as M22} 7130 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 7440 0 0 0 {name=M34 W=5 L=4 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 7460 0 0 1 {name=l51 lab=gnd}
T {draws the same from
inn} 7370 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 7680 0 0 0 {name=M35 W=5 L=4 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 7700 0 0 1 {name=l52 lab=gnd}
T {same current density
as M23} 7610 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7920 0 0 0 {name=M36 W=4 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 7940 0 0 1 {name=l53 lab=s}
T {replica of M26, puts
x2 at s} 7850 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8160 0 0 0 {name=M37 W=2 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 8180 0 0 1 {name=l54 lab=gnd}
C {devices/lab_pin.sym} 8180 30 0 1 {name=l55 lab=gnd}
T {1 uA, as in M26} 8090 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8400 0 0 0 {name=M38 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 8420 0 0 1 {name=l56 lab=gnd}
C {devices/lab_pin.sym} 8420 30 0 1 {name=l57 lab=gnd}
T {threshold one Vgs, y
swings rail to clamp} 8330 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8640 0 0 0 {name=M39 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 8660 0 0 1 {name=l58 lab=vs}
C {devices/lab_pin.sym} 8660 -30 0 1 {name=l59 lab=vs}
T {1 uA load} 8570 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8880 0 0 0 {name=M40 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 8900 0 0 1 {name=l60 lab=gnd}
C {devices/lab_pin.sym} 8900 30 0 1 {name=l61 lab=gnd}
T {res low with en low} 8810 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9120 0 0 0 {name=M41 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 9140 0 0 1 {name=l62 lab=vdd18}
C {devices/lab_pin.sym} 9140 -30 0 1 {name=l63 lab=vdd18}
T {5 V gate, z swings to
VS} 9050 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9360 0 0 0 {name=M42 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 9380 0 0 1 {name=l64 lab=gnd}
C {devices/lab_pin.sym} 9380 30 0 1 {name=l65 lab=gnd}
T {5 V gate, z swings to
VS} 9290 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 9600 0 0 0 {name=M43 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 9620 0 0 1 {name=l66 lab=vdd18}
C {devices/lab_pin.sym} 9620 -30 0 1 {name=l67 lab=vdd18}
T {minimum} 9530 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 9840 0 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 9860 0 0 1 {name=l68 lab=gnd}
C {devices/lab_pin.sym} 9860 30 0 1 {name=l69 lab=gnd}
T {minimum} 9770 45 0 0 0.15 0.15 {}
N -20 0 -20 -80 {lab=en}
N 220 0 220 -80 {lab=en}
N 1180 0 1180 -80 {lab=en}
N -200 -80 -20 -80 {lab=en}
N -20 -80 220 -80 {lab=en}
N 220 -80 1180 -80 {lab=en}
N 9940 -100 9940 200 {lab=enb}
C {devices/lab_pin.sym} -10 -100 0 0 {name=l70 lab=enb}
N 20 -30 20 -100 {lab=enb}
N 1900 0 1900 -100 {lab=enb}
N 8860 0 8860 -100 {lab=enb}
N -10 -100 20 -100 {lab=enb}
N 20 -100 1900 -100 {lab=enb}
N 1900 -100 8860 -100 {lab=enb}
N 8860 -100 9940 -100 {lab=enb}
N 260 30 260 200 {lab=enb}
N 260 200 9940 200 {lab=enb}
N 9960 -120 9960 220 {lab=ib_res}
N 460 0 460 -120 {lab=ib_res}
N 700 0 700 -120 {lab=ib_res}
N 940 0 940 -120 {lab=ib_res}
N -200 -120 460 -120 {lab=ib_res}
N 460 -120 700 -120 {lab=ib_res}
N 700 -120 940 -120 {lab=ib_res}
N 940 -120 9960 -120 {lab=ib_res}
N 500 30 500 220 {lab=ib_res}
N 500 220 9960 220 {lab=ib_res}
N 9980 -140 9980 240 {lab=feed}
C {devices/lab_pin.sym} 1430 -140 0 0 {name=l71 lab=feed}
N 1460 -30 1460 -140 {lab=feed}
N 1430 -140 1460 -140 {lab=feed}
N 1460 -140 9980 -140 {lab=feed}
N 740 30 740 240 {lab=feed}
N 740 240 9980 240 {lab=feed}
N 10000 -160 10000 260 {lab=en_vs_b}
C {devices/lab_pin.sym} 1190 -160 0 0 {name=l72 lab=en_vs_b}
N 1220 -30 1220 -160 {lab=en_vs_b}
N 1420 0 1420 -160 {lab=en_vs_b}
N 1190 -160 1220 -160 {lab=en_vs_b}
N 1220 -160 1420 -160 {lab=en_vs_b}
N 1420 -160 10000 -160 {lab=en_vs_b}
N 980 30 980 260 {lab=en_vs_b}
N 980 260 10000 260 {lab=en_vs_b}
N 10020 -180 10020 280 {lab=n0}
C {devices/lab_pin.sym} 1630 -180 0 0 {name=l73 lab=n0}
N 1700 -30 1700 -180 {lab=n0}
N 1660 0 1660 -180 {lab=n0}
N 1940 -30 1940 -180 {lab=n0}
N 2140 0 2140 -180 {lab=n0}
N 1630 -180 1660 -180 {lab=n0}
N 1660 -180 1700 -180 {lab=n0}
N 1700 -180 1940 -180 {lab=n0}
N 1940 -180 2140 -180 {lab=n0}
N 2140 -180 10020 -180 {lab=n0}
N 1460 30 1460 280 {lab=n0}
N 1460 280 10020 280 {lab=n0}
N 10040 -200 10040 300 {lab=pbias}
C {devices/lab_pin.sym} 2150 -200 0 0 {name=l74 lab=pbias}
N 2180 -30 2180 -200 {lab=pbias}
N 2380 0 2380 -200 {lab=pbias}
N 2620 0 2620 -200 {lab=pbias}
N 3100 0 3100 -200 {lab=pbias}
N 3580 0 3580 -200 {lab=pbias}
N 4780 0 4780 -200 {lab=pbias}
N 6700 0 6700 -200 {lab=pbias}
N 8620 0 8620 -200 {lab=pbias}
N 2150 -200 2180 -200 {lab=pbias}
N 2180 -200 2380 -200 {lab=pbias}
N 2380 -200 2620 -200 {lab=pbias}
N 2620 -200 3100 -200 {lab=pbias}
N 3100 -200 3580 -200 {lab=pbias}
N 3580 -200 4780 -200 {lab=pbias}
N 4780 -200 6700 -200 {lab=pbias}
N 6700 -200 8620 -200 {lab=pbias}
N 8620 -200 10040 -200 {lab=pbias}
N 2420 30 2420 300 {lab=pbias}
N 2420 300 10040 300 {lab=pbias}
N 10060 -220 10060 320 {lab=nbias}
C {devices/lab_pin.sym} 2830 -220 0 0 {name=l75 lab=nbias}
N 2900 -30 2900 -220 {lab=nbias}
N 2860 0 2860 -220 {lab=nbias}
N 5740 0 5740 -220 {lab=nbias}
N 8140 0 8140 -220 {lab=nbias}
N 2830 -220 2860 -220 {lab=nbias}
N 2860 -220 2900 -220 {lab=nbias}
N 2900 -220 5740 -220 {lab=nbias}
N 5740 -220 8140 -220 {lab=nbias}
N 8140 -220 10060 -220 {lab=nbias}
N 2660 30 2660 320 {lab=nbias}
N 2660 320 10060 320 {lab=nbias}
N 10080 -240 10080 340 {lab=ncas}
C {devices/lab_pin.sym} 3310 -240 0 0 {name=l76 lab=ncas}
N 3380 -30 3380 -240 {lab=ncas}
N 3340 0 3340 -240 {lab=ncas}
N 5500 0 5500 -240 {lab=ncas}
N 3310 -240 3340 -240 {lab=ncas}
N 3340 -240 3380 -240 {lab=ncas}
N 3380 -240 5500 -240 {lab=ncas}
N 5500 -240 10080 -240 {lab=ncas}
N 3140 30 3140 340 {lab=ncas}
N 3140 340 10080 340 {lab=ncas}
N 10100 -260 10100 360 {lab=g2}
C {devices/lab_pin.sym} 3790 -260 0 0 {name=l77 lab=g2}
N 3860 -30 3860 -260 {lab=g2}
N 3820 0 3820 -260 {lab=g2}
N 4540 0 4540 -260 {lab=g2}
N 3790 -260 3820 -260 {lab=g2}
N 3820 -260 3860 -260 {lab=g2}
N 3860 -260 4540 -260 {lab=g2}
N 4540 -260 10100 -260 {lab=g2}
N 3620 30 3620 360 {lab=g2}
N 3620 360 10100 360 {lab=g2}
N 10120 -280 10120 380 {lab=vg}
C {devices/lab_pin.sym} 4030 -280 0 0 {name=l78 lab=vg}
N 4100 -30 4100 -280 {lab=vg}
N 4060 0 4060 -280 {lab=vg}
N 4300 0 4300 -280 {lab=vg}
N 4030 -280 4060 -280 {lab=vg}
N 4060 -280 4100 -280 {lab=vg}
N 4100 -280 4300 -280 {lab=vg}
N 4300 -280 10120 -280 {lab=vg}
N 3860 30 3860 380 {lab=vg}
N 3860 380 10120 380 {lab=vg}
N 4100 30 4100 400 {lab=inp}
N 7220 30 7220 400 {lab=inp}
N -200 400 4100 400 {lab=inp}
N 4100 400 7220 400 {lab=inp}
N 10140 -300 10140 420 {lab=c}
C {devices/lab_pin.sym} 4310 -300 0 0 {name=l79 lab=c}
N 4340 -30 4340 -300 {lab=c}
N 4310 -300 4340 -300 {lab=c}
N 4340 -300 10140 -300 {lab=c}
N 4580 30 4580 420 {lab=c}
N 4580 420 10140 420 {lab=c}
N 4340 30 4340 440 {lab=inn}
N 7700 30 7700 440 {lab=inn}
N -200 440 4340 440 {lab=inn}
N 4340 440 7700 440 {lab=inn}
N 10160 -320 10160 460 {lab=x2}
C {devices/lab_pin.sym} 4550 -320 0 0 {name=l80 lab=x2}
N 4580 -30 4580 -320 {lab=x2}
N 5040 -30 5040 -320 {lab=x2}
N 5300 -30 5300 -320 {lab=x2}
N 4550 -320 4580 -320 {lab=x2}
N 4580 -320 5040 -320 {lab=x2}
N 5040 -320 5300 -320 {lab=x2}
N 5300 -320 10160 -320 {lab=x2}
N 4820 30 4820 460 {lab=x2}
N 4820 460 10160 460 {lab=x2}
N 10180 -340 10180 480 {lab=vfp}
C {devices/lab_pin.sym} 5230 -340 0 0 {name=l81 lab=vfp}
N 5260 0 5260 -340 {lab=vfp}
N 7900 0 7900 -340 {lab=vfp}
N 8180 -30 8180 -340 {lab=vfp}
N 5230 -340 5260 -340 {lab=vfp}
N 5260 -340 7900 -340 {lab=vfp}
N 7900 -340 8180 -340 {lab=vfp}
N 8180 -340 10180 -340 {lab=vfp}
N 7940 30 7940 480 {lab=vfp}
N 7940 480 10180 480 {lab=vfp}
N 10200 -360 10200 500 {lab=y}
C {devices/lab_pin.sym} 5510 -360 0 0 {name=l82 lab=y}
N 5540 -30 5540 -360 {lab=y}
N 6020 -30 6020 -360 {lab=y}
N 5980 0 5980 -360 {lab=y}
N 6480 -30 6480 -360 {lab=y}
N 8380 0 8380 -360 {lab=y}
N 5510 -360 5540 -360 {lab=y}
N 5540 -360 5980 -360 {lab=y}
N 5980 -360 6020 -360 {lab=y}
N 6020 -360 6480 -360 {lab=y}
N 6480 -360 8380 -360 {lab=y}
N 8380 -360 10200 -360 {lab=y}
N 5300 30 5300 500 {lab=y}
N 5300 500 10200 500 {lab=y}
N 10220 -380 10220 520 {lab=ys}
C {devices/lab_pin.sym} 5750 -380 0 0 {name=l83 lab=ys}
N 5780 -30 5780 -380 {lab=ys}
N 5750 -380 5780 -380 {lab=ys}
N 5780 -380 10220 -380 {lab=ys}
N 5540 30 5540 520 {lab=ys}
N 5540 520 10220 520 {lab=ys}
N 10240 -400 10240 540 {lab=k}
C {devices/lab_pin.sym} 6190 -400 0 0 {name=l84 lab=k}
N 6260 -30 6260 -400 {lab=k}
N 6220 0 6220 -400 {lab=k}
N 6190 -400 6220 -400 {lab=k}
N 6220 -400 6260 -400 {lab=k}
N 6260 -400 10240 -400 {lab=k}
N 6020 30 6020 540 {lab=k}
N 6020 540 10240 540 {lab=k}
N 10260 -420 10260 560 {lab=s}
C {devices/lab_pin.sym} 6910 -420 0 0 {name=l85 lab=s}
N 6980 -30 6980 -420 {lab=s}
N 6940 0 6940 -420 {lab=s}
N 7460 -30 7460 -420 {lab=s}
N 7420 0 7420 -420 {lab=s}
N 7940 -30 7940 -420 {lab=s}
N 6910 -420 6940 -420 {lab=s}
N 6940 -420 6980 -420 {lab=s}
N 6980 -420 7420 -420 {lab=s}
N 7420 -420 7460 -420 {lab=s}
N 7460 -420 7940 -420 {lab=s}
N 7940 -420 10260 -420 {lab=s}
N 6740 30 6740 560 {lab=s}
N 6740 560 10260 560 {lab=s}
N 10280 -440 10280 580 {lab=sa}
C {devices/lab_pin.sym} 7150 -440 0 0 {name=l86 lab=sa}
N 7220 -30 7220 -440 {lab=sa}
N 7180 0 7180 -440 {lab=sa}
N 7150 -440 7180 -440 {lab=sa}
N 7180 -440 7220 -440 {lab=sa}
N 7220 -440 10280 -440 {lab=sa}
N 6980 30 6980 580 {lab=sa}
N 6980 580 10280 580 {lab=sa}
N 10300 -460 10300 600 {lab=sb}
C {devices/lab_pin.sym} 7630 -460 0 0 {name=l87 lab=sb}
N 7700 -30 7700 -460 {lab=sb}
N 7660 0 7660 -460 {lab=sb}
N 7630 -460 7660 -460 {lab=sb}
N 7660 -460 7700 -460 {lab=sb}
N 7700 -460 10300 -460 {lab=sb}
N 7460 30 7460 600 {lab=sb}
N 7460 600 10300 600 {lab=sb}
N 10320 -480 10320 620 {lab=z}
C {devices/lab_pin.sym} 8390 -480 0 0 {name=l88 lab=z}
N 8420 -30 8420 -480 {lab=z}
N 8900 -30 8900 -480 {lab=z}
N 9100 0 9100 -480 {lab=z}
N 9340 0 9340 -480 {lab=z}
N 8390 -480 8420 -480 {lab=z}
N 8420 -480 8900 -480 {lab=z}
N 8900 -480 9100 -480 {lab=z}
N 9100 -480 9340 -480 {lab=z}
N 9340 -480 10320 -480 {lab=z}
N 8660 30 8660 620 {lab=z}
N 8660 620 10320 620 {lab=z}
N 10340 -500 10340 640 {lab=zb}
C {devices/lab_pin.sym} 9350 -500 0 0 {name=l89 lab=zb}
N 9380 -30 9380 -500 {lab=zb}
N 9580 0 9580 -500 {lab=zb}
N 9820 0 9820 -500 {lab=zb}
N 9350 -500 9380 -500 {lab=zb}
N 9380 -500 9580 -500 {lab=zb}
N 9580 -500 9820 -500 {lab=zb}
N 9820 -500 10340 -500 {lab=zb}
N 9140 30 9140 640 {lab=zb}
N 9140 640 10340 640 {lab=zb}
N 10360 -520 10360 660 {lab=res}
N 9860 -30 9860 -520 {lab=res}
N -200 -520 9860 -520 {lab=res}
N 9860 -520 10360 -520 {lab=res}
N 9620 30 9620 660 {lab=res}
N 9620 660 10360 660 {lab=res}
C {devices/iopin.sym} -400 -900 0 0 {name=p1 lab=vs}
C {devices/iopin.sym} -400 -880 0 0 {name=p2 lab=vdd18}
C {devices/iopin.sym} -400 -860 0 0 {name=p3 lab=gnd}
C {devices/iopin.sym} -200 -120 0 0 {name=p4 lab=ib_res}
C {devices/ipin.sym} -200 -80 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -200 400 0 0 {name=p6 lab=inp}
C {devices/ipin.sym} -200 440 0 0 {name=p7 lab=inn}
C {devices/opin.sym} -200 -520 0 1 {name=p8 lab=res}
T {Enable} -60 -600 0 0 0.4 0.4 {}
T {Bias} 420 -600 0 0 0.4 0.4 {}
T {Input} 3540 -600 0 0 0.4 0.4 {}
T {Fold} 5220 -600 0 0 0.4 0.4 {}
T {Replica} 6660 -600 0 0 0.4 0.4 {}
T {Detector} 8340 -600 0 0 0.4 0.4 {}
T {Output} 9060 -600 0 0 0.4 0.4 {}
