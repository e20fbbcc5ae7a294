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
T {minimum} -70 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=gnd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum} 170 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l3 lab=vdd18}
C {devices/lab_pin.sym} 260 0 0 1 {name=l4 lab=vdd18}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 0 0 0 {name=R1 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
T {about 2 uA from en,
none with en low} 410 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 460 0 0 0 {name=l5 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 0 0 0 {name=M3 W=2 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {unit sink} 650 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 740 30 0 1 {name=l6 lab=gnd}
C {devices/lab_pin.sym} 740 0 0 1 {name=l7 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 0 0 0 {name=M4 W=2 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {unit} 890 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 30 0 1 {name=l8 lab=gnd}
C {devices/lab_pin.sym} 980 0 0 1 {name=l9 lab=gnd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M5 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {unit source, 0.3 V
overdrive fits VS 2.0 V} 1130 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l10 lab=vs}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l11 lab=vs}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 0 0 0 {name=M6 W=2 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {unit} 1370 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l12 lab=gnd}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l13 lab=gnd}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 0 0 0 {name=R2 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
T {as R3 at a third
of the current} 1610 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 -30 0 1 {name=l14 lab=vs}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l15 lab=gnd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 0 0 0 {name=M7 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {unit source} 1850 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l16 lab=vs}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2160 0 0 0 {name=M8 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {unit} 2090 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2180 -30 0 1 {name=l17 lab=vs}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l18 lab=vs}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 0 0 0 {name=M9 W=1 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {an eighth of the sink
W/L, leaves the
mirror one overdrive} 2330 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l19 lab=gnd}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l20 lab=gnd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2640 0 0 0 {name=M10 W=8 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {two units} 2570 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2660 -30 0 1 {name=l21 lab=vs}
C {devices/lab_pin.sym} 2660 0 0 1 {name=l22 lab=vs}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 2880 0 0 0 {name=M11 W=30 L=4 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {half of M20 at half
its current} 2810 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2900 0 0 1 {name=l23 lab=gnd}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 3120 0 0 0 {name=M12 W=30 L=4 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as M11, draws the
same from inn} 3050 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3140 0 0 1 {name=l24 lab=gnd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3360 0 0 0 {name=M13 W=12 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {three units, one of
them to M17} 3290 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3380 -30 0 1 {name=l25 lab=vs}
C {devices/lab_pin.sym} 3380 0 0 1 {name=l26 lab=vs}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 3600 0 0 0 {name=M14 W=60 L=4 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {M22 at three units,
s2 one Vgs above vg} 3530 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l27 lab=gnd}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 3840 0 0 0 {name=M15 W=45 L=4 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {M11 at one and a half
units, with M17 off} 3770 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3860 0 0 1 {name=l28 lab=gnd}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 4080 0 0 0 {name=M16 W=45 L=4 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M15} 4010 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4100 0 0 1 {name=l29 lab=gnd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4320 0 0 0 {name=M17 W=1 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {four times the density
of M25, holds xa and
xb under s2} 4250 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4340 0 0 1 {name=l30 lab=s2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4560 0 0 0 {name=M18 W=2 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {unit sink} 4490 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4580 30 0 1 {name=l31 lab=gnd}
C {devices/lab_pin.sym} 4580 0 0 1 {name=l32 lab=gnd}
C {sky130_fd_pr/res_high_po_0p35.sym} 4800 0 0 0 {name=R3 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
T {degeneration, about
0.25 V against the
sources' mismatch} 4730 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4800 -30 0 1 {name=l33 lab=vs}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l34 lab=gnd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5040 0 0 0 {name=M19 W=12 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {three units, one over
the input for the fold} 4970 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5060 0 0 1 {name=l35 lab=vs}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 5280 0 0 0 {name=M20 W=60 L=4 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {common gate, area
for offset} 5210 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5300 0 0 1 {name=l36 lab=gnd}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 5520 0 0 0 {name=M21 W=60 L=4 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M20} 5450 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5540 0 0 1 {name=l37 lab=gnd}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 5760 0 0 0 {name=M22 W=40 L=4 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cascode, holds ca at
the drain voltage of
M11} 5690 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5780 0 0 1 {name=l38 lab=gnd}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 6000 0 0 0 {name=M23 W=40 L=4 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M22} 5930 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 6020 0 0 1 {name=l39 lab=gnd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6240 0 0 0 {name=M24 W=12 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M19} 6170 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 6260 0 0 1 {name=l40 lab=vs}
C {sky130_fd_pr/res_high_po_0p35.sym} 6480 0 0 0 {name=R4 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
T {matches R3} 6410 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 6480 -30 0 1 {name=l41 lab=vs}
C {devices/lab_pin.sym} 6460 0 0 0 {name=l42 lab=gnd}
C {devices/capa.sym} 6720 0 0 0 {name=C1 value=4f m=1}
T {wire load, about 30 um} 6650 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 6720 30 0 1 {name=l43 lab=gnd}
C {devices/capa.sym} 6960 0 0 0 {name=C2 value=4f m=1}
T {wire load, about 30 um} 6890 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 6960 30 0 1 {name=l44 lab=gnd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7200 0 0 0 {name=M25 W=2 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {fold, L = 2 against
the offset of its
drain voltage} 7130 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 7220 0 0 1 {name=l45 lab=xa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7440 0 0 0 {name=M26 W=2 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M25} 7370 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 7460 0 0 1 {name=l46 lab=xb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7680 0 0 0 {name=M27 W=0.84 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {a fifth of the fold
current, all of it
when y is clamped} 7610 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 7700 30 0 1 {name=l47 lab=gnd}
C {devices/lab_pin.sym} 7700 0 0 1 {name=l48 lab=xa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7920 0 0 0 {name=M28 W=0.84 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M27, holds xb
near its level} 7850 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 7940 30 0 1 {name=l49 lab=gnd}
C {devices/lab_pin.sym} 7940 0 0 1 {name=l50 lab=xb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8160 0 0 0 {name=M29 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cascode} 8090 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 8180 0 0 1 {name=l51 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8400 0 0 0 {name=M30 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cascode} 8330 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 8420 0 0 1 {name=l52 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8640 0 0 0 {name=M31 W=4 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror, area for offset,
its pole near 10 ns} 8570 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 8660 30 0 1 {name=l53 lab=gnd}
C {devices/lab_pin.sym} 8660 0 0 1 {name=l54 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8880 0 0 0 {name=M32 W=4 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M31} 8810 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 8900 30 0 1 {name=l55 lab=gnd}
C {devices/lab_pin.sym} 8900 0 0 1 {name=l56 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9120 0 0 0 {name=M33 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clamp at two Vgs, off
at the trip point} 9050 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 9140 0 0 1 {name=l57 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9360 0 0 0 {name=M34 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clamp} 9290 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 9380 30 0 1 {name=l58 lab=gnd}
C {devices/lab_pin.sym} 9380 0 0 1 {name=l59 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9600 0 0 0 {name=M35 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {floor, one Vgs under
ncas} 9530 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 9620 -30 0 1 {name=l60 lab=vs}
C {devices/lab_pin.sym} 9620 0 0 1 {name=l61 lab=gnd}
C {devices/capa.sym} 9840 0 0 0 {name=C3 value=2f m=1}
T {wire load, about 20 um} 9770 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 9840 30 0 1 {name=l62 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 10080 0 0 0 {name=M36 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {threshold one Vgs,
small for y} 10010 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 10100 30 0 1 {name=l63 lab=gnd}
C {devices/lab_pin.sym} 10100 0 0 1 {name=l64 lab=gnd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 10320 0 0 0 {name=M37 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {unit load} 10250 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 10340 -30 0 1 {name=l65 lab=vs}
C {devices/lab_pin.sym} 10340 0 0 1 {name=l66 lab=vs}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 10560 0 0 0 {name=M38 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {res low with en low} 10490 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 10580 30 0 1 {name=l67 lab=gnd}
C {devices/lab_pin.sym} 10580 0 0 1 {name=l68 lab=gnd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 10800 0 0 0 {name=M39 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {5 V gate, z swings
to VS} 10730 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 10820 -30 0 1 {name=l69 lab=vdd18}
C {devices/lab_pin.sym} 10820 0 0 1 {name=l70 lab=vdd18}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 11040 0 0 0 {name=M40 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {5 V gate, z swings
to VS} 10970 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 11060 30 0 1 {name=l71 lab=gnd}
C {devices/lab_pin.sym} 11060 0 0 1 {name=l72 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 11280 0 0 0 {name=M41 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum} 11210 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 11300 -30 0 1 {name=l73 lab=vdd18}
C {devices/lab_pin.sym} 11300 0 0 1 {name=l74 lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 11520 0 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum} 11450 45 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 11540 30 0 1 {name=l75 lab=gnd}
C {devices/lab_pin.sym} 11540 0 0 1 {name=l76 lab=gnd}
C {devices/lab_pin.sym} -10 -80 0 0 {name=l77 lab=enb}
C {devices/lab_pin.sym} 670 -120 0 0 {name=l78 lab=nbias}
C {devices/lab_pin.sym} 950 -140 0 0 {name=l79 lab=pbias}
C {devices/lab_pin.sym} 1430 -160 0 0 {name=l80 lab=pdeg}
C {devices/lab_pin.sym} 1910 -180 0 0 {name=l81 lab=pd}
C {devices/lab_pin.sym} 2350 -200 0 0 {name=l82 lab=ncas}
C {devices/lab_pin.sym} 2830 -220 0 0 {name=l83 lab=vg}
C {devices/lab_pin.sym} 3550 -240 0 0 {name=l84 lab=s2}
C {devices/lab_pin.sym} 3790 -260 0 0 {name=l85 lab=sg}
C {devices/lab_pin.sym} 4270 -280 0 0 {name=l86 lab=vfp}
C {devices/lab_pin.sym} 5030 -300 0 0 {name=l87 lab=psa}
C {devices/lab_pin.sym} 5270 -320 0 0 {name=l88 lab=ca}
C {devices/lab_pin.sym} 5510 -340 0 0 {name=l89 lab=cb}
C {devices/lab_pin.sym} 5750 -360 0 0 {name=l90 lab=xa}
C {devices/lab_pin.sym} 5990 -380 0 0 {name=l91 lab=xb}
C {devices/lab_pin.sym} 6230 -400 0 0 {name=l92 lab=psb}
C {devices/lab_pin.sym} 8150 -420 0 0 {name=l93 lab=ya}
C {devices/lab_pin.sym} 8390 -440 0 0 {name=l94 lab=y}
C {devices/lab_pin.sym} 8630 -460 0 0 {name=l95 lab=ka}
C {devices/lab_pin.sym} 8870 -480 0 0 {name=l96 lab=kb}
C {devices/lab_pin.sym} 9310 -500 0 0 {name=l97 lab=kk}
C {devices/lab_pin.sym} 10070 -520 0 0 {name=l98 lab=z}
C {devices/lab_pin.sym} 11030 -540 0 0 {name=l99 lab=zb}
N 20 -30 20 -80 {lab=enb}
N 10540 0 10540 -80 {lab=enb}
N -10 -80 20 -80 {lab=enb}
N 20 -80 10540 -80 {lab=enb}
N 10540 -80 11760 -80 {lab=enb}
N 260 30 260 200 {lab=enb}
N 260 200 11760 200 {lab=enb}
N 11760 -80 11760 200 {lab=enb}
N -20 0 -20 -100 {lab=en}
N 220 0 220 -100 {lab=en}
N 480 -30 480 -100 {lab=en}
N -200 -100 -20 -100 {lab=en}
N -20 -100 220 -100 {lab=en}
N 220 -100 480 -100 {lab=en}
N 740 -30 740 -120 {lab=nbias}
N 700 0 700 -120 {lab=nbias}
N 940 0 940 -120 {lab=nbias}
N 1420 0 1420 -120 {lab=nbias}
N 4540 0 4540 -120 {lab=nbias}
N 670 -120 700 -120 {lab=nbias}
N 700 -120 740 -120 {lab=nbias}
N 740 -120 940 -120 {lab=nbias}
N 940 -120 1420 -120 {lab=nbias}
N 1420 -120 4540 -120 {lab=nbias}
N 4540 -120 11800 -120 {lab=nbias}
N 480 30 480 240 {lab=nbias}
N 480 240 11800 240 {lab=nbias}
N 11800 -120 11800 240 {lab=nbias}
N 980 -30 980 -140 {lab=pbias}
N 1180 0 1180 -140 {lab=pbias}
N 2140 0 2140 -140 {lab=pbias}
N 2620 0 2620 -140 {lab=pbias}
N 3340 0 3340 -140 {lab=pbias}
N 10300 0 10300 -140 {lab=pbias}
N 950 -140 980 -140 {lab=pbias}
N 980 -140 1180 -140 {lab=pbias}
N 1180 -140 2140 -140 {lab=pbias}
N 2140 -140 2620 -140 {lab=pbias}
N 2620 -140 3340 -140 {lab=pbias}
N 3340 -140 10300 -140 {lab=pbias}
N 10300 -140 11820 -140 {lab=pbias}
N 1220 30 1220 260 {lab=pbias}
N 1220 260 11820 260 {lab=pbias}
N 11820 -140 11820 260 {lab=pbias}
N 1460 -30 1460 -160 {lab=pdeg}
N 1900 0 1900 -160 {lab=pdeg}
N 5020 0 5020 -160 {lab=pdeg}
N 6220 0 6220 -160 {lab=pdeg}
N 1430 -160 1460 -160 {lab=pdeg}
N 1460 -160 1900 -160 {lab=pdeg}
N 1900 -160 5020 -160 {lab=pdeg}
N 5020 -160 6220 -160 {lab=pdeg}
N 6220 -160 11840 -160 {lab=pdeg}
N 1940 30 1940 280 {lab=pdeg}
N 1940 280 11840 280 {lab=pdeg}
N 11840 -160 11840 280 {lab=pdeg}
N 1940 -30 1940 -180 {lab=pd}
N 1910 -180 1940 -180 {lab=pd}
N 1940 -180 11860 -180 {lab=pd}
N 1680 30 1680 300 {lab=pd}
N 1680 300 11860 300 {lab=pd}
N 11860 -180 11860 300 {lab=pd}
N 2420 -30 2420 -200 {lab=ncas}
N 2380 0 2380 -200 {lab=ncas}
N 8140 0 8140 -200 {lab=ncas}
N 8380 0 8380 -200 {lab=ncas}
N 9580 0 9580 -200 {lab=ncas}
N 2350 -200 2380 -200 {lab=ncas}
N 2380 -200 2420 -200 {lab=ncas}
N 2420 -200 8140 -200 {lab=ncas}
N 8140 -200 8380 -200 {lab=ncas}
N 8380 -200 9580 -200 {lab=ncas}
N 9580 -200 11880 -200 {lab=ncas}
N 2180 30 2180 320 {lab=ncas}
N 2180 320 11880 320 {lab=ncas}
N 11880 -200 11880 320 {lab=ncas}
N 2900 -30 2900 -220 {lab=vg}
N 2860 0 2860 -220 {lab=vg}
N 3140 -30 3140 -220 {lab=vg}
N 3100 0 3100 -220 {lab=vg}
N 5260 0 5260 -220 {lab=vg}
N 5500 0 5500 -220 {lab=vg}
N 2830 -220 2860 -220 {lab=vg}
N 2860 -220 2900 -220 {lab=vg}
N 2900 -220 3100 -220 {lab=vg}
N 3100 -220 3140 -220 {lab=vg}
N 3140 -220 5260 -220 {lab=vg}
N 5260 -220 5500 -220 {lab=vg}
N 5500 -220 11900 -220 {lab=vg}
N 2660 30 2660 340 {lab=vg}
N 2660 340 11900 340 {lab=vg}
N 11900 -220 11900 340 {lab=vg}
N 3620 -30 3620 -240 {lab=s2}
N 3580 0 3580 -240 {lab=s2}
N 4340 -30 4340 -240 {lab=s2}
N 5740 0 5740 -240 {lab=s2}
N 5980 0 5980 -240 {lab=s2}
N 3550 -240 3580 -240 {lab=s2}
N 3580 -240 3620 -240 {lab=s2}
N 3620 -240 4340 -240 {lab=s2}
N 4340 -240 5740 -240 {lab=s2}
N 5740 -240 5980 -240 {lab=s2}
N 5980 -240 11920 -240 {lab=s2}
N 3380 30 3380 360 {lab=s2}
N 3380 360 11920 360 {lab=s2}
N 11920 -240 11920 360 {lab=s2}
N 3860 -30 3860 -260 {lab=sg}
N 3820 0 3820 -260 {lab=sg}
N 4100 -30 4100 -260 {lab=sg}
N 4060 0 4060 -260 {lab=sg}
N 3790 -260 3820 -260 {lab=sg}
N 3820 -260 3860 -260 {lab=sg}
N 3860 -260 4060 -260 {lab=sg}
N 4060 -260 4100 -260 {lab=sg}
N 4100 -260 11940 -260 {lab=sg}
N 3620 30 3620 380 {lab=sg}
N 3620 380 11940 380 {lab=sg}
N 11940 -260 11940 380 {lab=sg}
N 4300 0 4300 -280 {lab=vfp}
N 4580 -30 4580 -280 {lab=vfp}
N 7180 0 7180 -280 {lab=vfp}
N 7420 0 7420 -280 {lab=vfp}
N 7660 0 7660 -280 {lab=vfp}
N 7900 0 7900 -280 {lab=vfp}
N 4270 -280 4300 -280 {lab=vfp}
N 4300 -280 4580 -280 {lab=vfp}
N 4580 -280 7180 -280 {lab=vfp}
N 7180 -280 7420 -280 {lab=vfp}
N 7420 -280 7660 -280 {lab=vfp}
N 7660 -280 7900 -280 {lab=vfp}
N 7900 -280 11960 -280 {lab=vfp}
N 4340 30 4340 400 {lab=vfp}
N 4340 400 11960 400 {lab=vfp}
N 11960 -280 11960 400 {lab=vfp}
N 5060 -30 5060 -300 {lab=psa}
N 5030 -300 5060 -300 {lab=psa}
N 5060 -300 11980 -300 {lab=psa}
N 4800 30 4800 420 {lab=psa}
N 4800 420 11980 420 {lab=psa}
N 11980 -300 11980 420 {lab=psa}
N 5300 -30 5300 -320 {lab=ca}
N 5270 -320 5300 -320 {lab=ca}
N 5300 -320 12000 -320 {lab=ca}
N 5780 30 5780 440 {lab=ca}
N 5780 440 12000 440 {lab=ca}
N 12000 -320 12000 440 {lab=ca}
N 5540 -30 5540 -340 {lab=cb}
N 5510 -340 5540 -340 {lab=cb}
N 5540 -340 12020 -340 {lab=cb}
N 6020 30 6020 460 {lab=cb}
N 6020 460 12020 460 {lab=cb}
N 12020 -340 12020 460 {lab=cb}
N 5780 -30 5780 -360 {lab=xa}
N 6720 -30 6720 -360 {lab=xa}
N 7220 -30 7220 -360 {lab=xa}
N 7700 -30 7700 -360 {lab=xa}
N 5750 -360 5780 -360 {lab=xa}
N 5780 -360 6720 -360 {lab=xa}
N 6720 -360 7220 -360 {lab=xa}
N 7220 -360 7700 -360 {lab=xa}
N 7700 -360 12040 -360 {lab=xa}
N 5060 30 5060 480 {lab=xa}
N 5060 480 12040 480 {lab=xa}
N 12040 -360 12040 480 {lab=xa}
N 6020 -30 6020 -380 {lab=xb}
N 6960 -30 6960 -380 {lab=xb}
N 7460 -30 7460 -380 {lab=xb}
N 7940 -30 7940 -380 {lab=xb}
N 5990 -380 6020 -380 {lab=xb}
N 6020 -380 6960 -380 {lab=xb}
N 6960 -380 7460 -380 {lab=xb}
N 7460 -380 7940 -380 {lab=xb}
N 7940 -380 12060 -380 {lab=xb}
N 6260 30 6260 500 {lab=xb}
N 6260 500 12060 500 {lab=xb}
N 12060 -380 12060 500 {lab=xb}
N 6260 -30 6260 -400 {lab=psb}
N 6230 -400 6260 -400 {lab=psb}
N 6260 -400 12080 -400 {lab=psb}
N 6480 30 6480 520 {lab=psb}
N 6480 520 12080 520 {lab=psb}
N 12080 -400 12080 520 {lab=psb}
N 8180 -30 8180 -420 {lab=ya}
N 8620 0 8620 -420 {lab=ya}
N 8860 0 8860 -420 {lab=ya}
N 8150 -420 8180 -420 {lab=ya}
N 8180 -420 8620 -420 {lab=ya}
N 8620 -420 8860 -420 {lab=ya}
N 8860 -420 12100 -420 {lab=ya}
N 7220 30 7220 540 {lab=ya}
N 7220 540 12100 540 {lab=ya}
N 12100 -420 12100 540 {lab=ya}
N 8420 -30 8420 -440 {lab=y}
N 9140 -30 9140 -440 {lab=y}
N 9100 0 9100 -440 {lab=y}
N 9840 -30 9840 -440 {lab=y}
N 10060 0 10060 -440 {lab=y}
N 8390 -440 8420 -440 {lab=y}
N 8420 -440 9100 -440 {lab=y}
N 9100 -440 9140 -440 {lab=y}
N 9140 -440 9840 -440 {lab=y}
N 9840 -440 10060 -440 {lab=y}
N 10060 -440 12120 -440 {lab=y}
N 7460 30 7460 560 {lab=y}
N 9620 30 9620 560 {lab=y}
N 7460 560 9620 560 {lab=y}
N 9620 560 12120 560 {lab=y}
N 12120 -440 12120 560 {lab=y}
N 8660 -30 8660 -460 {lab=ka}
N 8630 -460 8660 -460 {lab=ka}
N 8660 -460 12140 -460 {lab=ka}
N 8180 30 8180 580 {lab=ka}
N 8180 580 12140 580 {lab=ka}
N 12140 -460 12140 580 {lab=ka}
N 8900 -30 8900 -480 {lab=kb}
N 8870 -480 8900 -480 {lab=kb}
N 8900 -480 12160 -480 {lab=kb}
N 8420 30 8420 600 {lab=kb}
N 8420 600 12160 600 {lab=kb}
N 12160 -480 12160 600 {lab=kb}
N 9380 -30 9380 -500 {lab=kk}
N 9340 0 9340 -500 {lab=kk}
N 9310 -500 9340 -500 {lab=kk}
N 9340 -500 9380 -500 {lab=kk}
N 9380 -500 12180 -500 {lab=kk}
N 9140 30 9140 620 {lab=kk}
N 9140 620 12180 620 {lab=kk}
N 12180 -500 12180 620 {lab=kk}
N 10100 -30 10100 -520 {lab=z}
N 10580 -30 10580 -520 {lab=z}
N 10780 0 10780 -520 {lab=z}
N 11020 0 11020 -520 {lab=z}
N 10070 -520 10100 -520 {lab=z}
N 10100 -520 10580 -520 {lab=z}
N 10580 -520 10780 -520 {lab=z}
N 10780 -520 11020 -520 {lab=z}
N 11020 -520 12200 -520 {lab=z}
N 10340 30 10340 640 {lab=z}
N 10340 640 12200 640 {lab=z}
N 12200 -520 12200 640 {lab=z}
N 11060 -30 11060 -540 {lab=zb}
N 11260 0 11260 -540 {lab=zb}
N 11500 0 11500 -540 {lab=zb}
N 11030 -540 11060 -540 {lab=zb}
N 11060 -540 11260 -540 {lab=zb}
N 11260 -540 11500 -540 {lab=zb}
N 11500 -540 12220 -540 {lab=zb}
N 10820 30 10820 660 {lab=zb}
N 10820 660 12220 660 {lab=zb}
N 12220 -540 12220 660 {lab=zb}
N 11540 -30 11540 -560 {lab=res}
N -200 -560 11540 -560 {lab=res}
N 11540 -560 12240 -560 {lab=res}
N 11300 30 11300 680 {lab=res}
N 11300 680 12240 680 {lab=res}
N 12240 -560 12240 680 {lab=res}
N 2900 30 2900 700 {lab=inp}
N 3860 30 3860 700 {lab=inp}
N 5300 30 5300 700 {lab=inp}
N -200 700 2900 700 {lab=inp}
N 2900 700 3860 700 {lab=inp}
N 3860 700 5300 700 {lab=inp}
N 3140 30 3140 720 {lab=inn}
N 4100 30 4100 720 {lab=inn}
N 5540 30 5540 720 {lab=inn}
N -200 720 3140 720 {lab=inn}
N 3140 720 4100 720 {lab=inn}
N 4100 720 5540 720 {lab=inn}
C {devices/iopin.sym} -400 -900 0 0 {name=p1 lab=vs}
C {devices/iopin.sym} -400 -880 0 0 {name=p2 lab=vdd18}
C {devices/iopin.sym} -400 -860 0 0 {name=p3 lab=gnd}
C {devices/iopin.sym} -400 -840 0 0 {name=p4 lab=ib_res}
C {devices/ipin.sym} -200 -100 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -200 700 0 0 {name=p6 lab=inp}
C {devices/ipin.sym} -200 720 0 0 {name=p7 lab=inn}
C {devices/opin.sym} -200 -560 0 1 {name=p8 lab=res}
T {Enable} -60 -600 0 0 0.4 0.4 {}
T {Bias} 420 -600 0 0 0.4 0.4 {}
T {Replica} 2580 -600 0 0 0.4 0.4 {}
T {Input} 4740 -600 0 0 0.4 0.4 {}
T {Fold} 7140 -600 0 0 0.4 0.4 {}
T {Detector} 10020 -600 0 0 0.4 0.4 {}
T {Output} 10740 -600 0 0 0.4 0.4 {}
T {ib_res is left open. Switching the reference current with en kicked the
reference gate that the timer shares, so the bias is taken from en
through R1 instead.} -200 -800 0 0 0.2 0.2 {}
