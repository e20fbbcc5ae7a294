v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
sf_vreg.sch
Logic supply, power-on reset and VS flags
------------------------------------------------------------} -900 -1400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -900 -1000 0 1 {name=p1 lab=vs}
C {devices/iopin.sym} -900 -200 0 1 {name=p2 lab=gnd}
C {devices/iopin.sym} -900 -800 0 1 {name=p3 lab=ib_reg}
C {devices/opin.sym} 500 -600 0 0 {name=p4 lab=vdd18}
C {devices/opin.sym} 2560 -650 0 0 {name=p5 lab=rst_n}
C {devices/opin.sym} 2060 -320 0 0 {name=p6 lab=por_n}
C {devices/opin.sym} 460 640 0 0 {name=p7 lab=vs_cal}
C {devices/opin.sym} 460 940 0 0 {name=p8 lab=vs_high}
C {devices/ipin.sym} 3000 -300 0 0 {name=p9 lab=run}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -600 -920 0 0 {name=M1 W=80 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -880 0 0 {name=M2 W=9 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_05v0_nvt.sym} -300 -700 0 0 {name=M3 W=40 L=2 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 100 -700 0 0 {name=M4 W=40 L=2 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -580 0 0 {name=M5 W=0.5 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 -400 0 0 {name=M6 W=1 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -400 0 0 {name=M7 W=1 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 -720 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -500 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=20 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -880 0 0 {name=M8 W=9 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -400 0 0 {name=M9 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -560 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -880 0 0 {name=M10 W=9 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -580 0 0 {name=M11 W=8 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -400 0 0 {name=M12 W=8 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -880 0 0 {name=M13 W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -400 0 0 {name=M14 W=0.42 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -880 0 0 {name=M15 W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 -760 0 1 {name=M16 W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -400 0 0 {name=M17 W=0.42 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 -400 0 1 {name=M18 W=0.42 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -880 0 0 {name=M19 W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -400 0 0 {name=M20 W=0.42 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -880 0 0 {name=M21 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -400 0 0 {name=M22 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 200 0 0 {name=Rhigh_hyst L=2913 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 320 0 0 {name=Rcal_hyst L=3000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 470 0 0 {name=Rtop L=43992 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 760 0 0 {name=Rmid L=21926 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 920 0 0 {name=Rbot L=31169 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -260 200 0 1 {name=Mhigh_hyst W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -260 320 0 1 {name=Mcal_hyst W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {xschem/sf_vsdet.sym} 300 510 0 0 {name=xcal}
C {xschem/sf_vsdet.sym} 300 810 0 0 {name=xhigh}
T {Bias from the reference} -800 -1140 0 0 0.3 0.3 {}
T {receives ib_reg; two 80/20
units in series, W/L 2 as
before, 3200 um2 because its
mismatch moves the VS flags} -540 -800 0 0 0.2 0.2 {}
T {9/4, as the series diode M1 gives one
device about 10 % less current} -160 -970 0 0 0.2 0.2 {}
T {10 nA into the gate stack} -160 -900 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -580 -920 0 1 {name=l1 lab=vs}
C {devices/lab_pin.sym} -280 -880 0 1 {name=l2 lab=vs}
T {Logic supply} -100 -1140 0 0 0.3 0.3 {}
T {diode matched to M4, wide for headroom
at low VS} -200 -690 0 0 0.2 0.2 {}
T {long diode in its own well, with M6 sets
1.8 V} -200 -570 0 0 0.2 0.2 {}
T {diode, also the NMOS bias nb} -200 -390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 -700 0 1 {name=l3 lab=gnd}
C {devices/lab_pin.sym} -280 -640 0 0 {name=l4 lab=stack}
C {devices/lab_pin.sym} -280 -400 0 1 {name=l5 lab=gnd}
C {devices/lab_pin.sym} -280 -500 0 0 {name=l6 lab=nb}
T {follower, size of M3, density
matched at the bleed} 140 -790 0 0 0.2 0.2 {}
T {bleed, copy of M6, sets
the follower density} 140 -360 0 0 0.2 0.2 {}
T {holds vg against VS
coupling through M4 on
fast ramps} -200 -880 0 0 0.2 0.2 {}
T {36 pF for logic edges;
the follower carries the
timer burst} 340 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -200 -790 0 1 {name=l7 lab=vg}
C {devices/lab_pin.sym} -120 -690 0 1 {name=l8 lab=gnd}
C {devices/lab_pin.sym} 120 -700 0 1 {name=l9 lab=gnd}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l10 lab=gnd}
T {Power-on reset} 700 -1140 0 0 0.3 0.3 {}
T {high once ib_reg
flows; 9/4 as M2} 940 -900 0 0 0.2 0.2 {}
T {off-state leakage
holds ref_ok low
without bias} 940 -360 0 0 0.2 0.2 {}
T {against coupling
from fast VS ramps} 960 -520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -880 0 1 {name=l11 lab=vs}
C {devices/lab_pin.sym} 780 -880 0 0 {name=l12 lab=ib_reg}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l13 lab=gnd}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l14 lab=gnd}
C {devices/lab_pin.sym} 880 -650 0 1 {name=l15 lab=ref_ok}
T {long L limits
crowbar on slow
edges} 1240 -900 0 0 0.2 0.2 {}
T {minimum width, long
L} 1240 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 -880 0 1 {name=l16 lab=vs}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l17 lab=gnd}
C {devices/lab_pin.sym} 1120 -700 0 1 {name=l18 lab=ref_bad}
T {NOR of ref_bad
and vdd_low} 1540 -900 0 0 0.2 0.2 {}
T {minimum width,
long L} 1500 -780 0 0 0.2 0.2 {}
T {minimum width,
long L} 1460 -340 0 0 0.2 0.2 {}
T {minimum width,
long L} 1580 -340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -880 0 1 {name=l19 lab=vs}
C {devices/lab_pin.sym} 1420 -820 0 0 {name=l20 lab=nor_mid}
C {devices/lab_pin.sym} 1420 -760 0 0 {name=l21 lab=vs}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l22 lab=gnd}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l23 lab=gnd}
T {10 nA load of the
vdd18 sensor; 9/4 as M2} 1940 -900 0 0 0.2 0.2 {}
T {wide, trips vdd18
near 1.35 V with M12} 1940 -600 0 0 0.2 0.2 {}
T {diode, raises the
trip point of M11} 1940 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -880 0 1 {name=l24 lab=vs}
C {devices/lab_pin.sym} 1780 -880 0 0 {name=l25 lab=ib_reg}
C {devices/lab_pin.sym} 1820 -820 0 1 {name=l26 lab=vdd_low}
C {devices/lab_pin.sym} 1780 -580 0 0 {name=l27 lab=vdd18}
C {devices/lab_pin.sym} 1820 -580 0 1 {name=l28 lab=gnd}
C {devices/lab_pin.sym} 1820 -490 0 1 {name=l29 lab=sense}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l30 lab=gnd}
T {VS-domain inverter,
long L} 2240 -900 0 0 0.2 0.2 {}
T {VS-domain inverter,
long L} 2240 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -880 0 1 {name=l31 lab=vs}
C {devices/lab_pin.sym} 2120 -400 0 1 {name=l32 lab=gnd}
C {devices/lab_pin.sym} 2120 -700 0 1 {name=l33 lab=por}
T {thick oxide, its
gate swings to VS} 2540 -900 0 0 0.2 0.2 {}
T {minimum size} 2540 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 -940 0 1 {name=l34 lab=vdd18}
C {devices/lab_pin.sym} 2420 -880 0 1 {name=l35 lab=vdd18}
C {devices/lab_pin.sym} 2420 -400 0 1 {name=l36 lab=gnd}
T {VS flags} -800 0 0 0 0.3 0.3 {}
T {One divider serves both flags. A flag that trips shorts a segment at the top of the
divider, which raises both taps and gives hysteresis.} -800 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -700 100 0 0 {name=l37 lab=vs}
C {devices/lab_pin.sym} -700 1050 0 0 {name=l38 lab=gnd}
C {devices/lab_pin.sym} -520 200 0 0 {name=l39 lab=gnd}
C {devices/lab_pin.sym} -520 320 0 0 {name=l40 lab=gnd}
C {devices/lab_pin.sym} -520 470 0 0 {name=l41 lab=gnd}
C {devices/lab_pin.sym} -520 760 0 0 {name=l42 lab=gnd}
C {devices/lab_pin.sym} -520 920 0 0 {name=l43 lab=gnd}
T {vs_high hysteresis} -720 170 0 0 0.2 0.2 {}
T {vs_cal hysteresis} -720 290 0 0 0.2 0.2 {}
T {about 91
MOhm in all,
27 nA at VS
2.5 V} -720 420 0 0 0.2 0.2 {}
T {vs_cal rises
near 3.10 V} -720 720 0 0 0.2 0.2 {}
T {vs_high
rises near
5.25 V} -720 880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -500 640 0 0 {name=l44 lab=tap_cal}
C {devices/lab_pin.sym} -500 870 0 0 {name=l45 lab=tap_high}
T {minimum size; trip sits at VS
until the flag trips} -220 130 0 0 0.2 0.2 {}
T {minimum size} -220 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 200 0 0 {name=l46 lab=vs}
C {devices/lab_pin.sym} -280 320 0 0 {name=l47 lab=vs}
C {devices/lab_pin.sym} 220 440 0 0 {name=l48 lab=vs}
C {devices/lab_pin.sym} 220 460 0 0 {name=l49 lab=gnd}
C {devices/lab_pin.sym} 220 480 0 0 {name=l50 lab=vdd18}
C {devices/lab_pin.sym} 220 500 0 0 {name=l51 lab=ib_reg}
C {devices/lab_pin.sym} 220 740 0 0 {name=l52 lab=vs}
C {devices/lab_pin.sym} 220 760 0 0 {name=l53 lab=gnd}
C {devices/lab_pin.sym} 220 780 0 0 {name=l54 lab=vdd18}
C {devices/lab_pin.sym} 220 800 0 0 {name=l55 lab=ib_reg}
C {devices/lab_pin.sym} -40 560 0 1 {name=l56 lab=trip_cal}
C {devices/lab_pin.sym} -40 860 0 1 {name=l57 lab=trip_high}
T {the same detector for both
flags; its threshold moves
little over the corners} 420 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 -400 0 0 {name=M23 W=240 L=2 nf=8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {hysteresis: 30x the diode
once released, about 120 mV
lower, so a flip's droop of
vdd18 does not reset} 1925 -428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 -300 0 0 {name=M24 W=8 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -600 -840 0 0 {name=M1_2 W=80 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 -760 0 0 {name=Rst L=9000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -400 0 0 {name=Mst W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {switch, on while
released} 1925 -328 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1900 -400 0 1 {name=l58 lab=gnd}
C {devices/lab_pin.sym} 1900 -300 0 1 {name=l59 lab=gnd}
C {devices/lab_pin.sym} 1860 -300 0 0 {name=l60 lab=por_n}
C {devices/lab_pin.sym} -580 -840 0 1 {name=l61 lab=vs}
C {devices/lab_pin.sym} 620 -820 0 1 {name=l62 lab=ib_reg}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l63 lab=ref_bad}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l64 lab=gnd}
C {devices/lab_pin.sym} 600 -760 0 0 {name=l65 lab=gnd}
C {devices/lab_pin.sym} 620 -560 0 1 {name=l66 lab=assist}
T {pulls ib_reg down until ref_ok
rises, since the large flag mirror
would slew on 10 nA alone} 650 -800 0 0 0.2 0.2 {}
T {copy of R1, about 10 MOhm,
0.1 to 0.2 uA at VS 2 V} 650 -700 0 0 0.2 0.2 {}
T {off once running} 650 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 -900 0 0 {name=Mls_p W=9 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3120 -870 0 1 {name=lb200 lab=boost_b}
C {devices/lab_pin.sym} 3080 -900 0 0 {name=lb201 lab=ib_reg}
C {devices/lab_pin.sym} 3120 -930 0 1 {name=lb202 lab=vs}
C {devices/lab_pin.sym} 3120 -900 0 1 {name=lb203 lab=vs}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 -700 0 0 {name=Mls_n W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3120 -730 0 1 {name=lb204 lab=boost_b}
C {devices/lab_pin.sym} 3080 -700 0 0 {name=lb205 lab=run}
C {devices/lab_pin.sym} 3120 -670 0 1 {name=lb206 lab=gnd}
C {devices/lab_pin.sym} 3120 -700 0 1 {name=lb207 lab=gnd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 -900 0 0 {name=Mbi_p W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3420 -870 0 1 {name=lb208 lab=bnor}
C {devices/lab_pin.sym} 3380 -900 0 0 {name=lb209 lab=boost_b}
C {devices/lab_pin.sym} 3420 -930 0 1 {name=lb210 lab=vs}
C {devices/lab_pin.sym} 3420 -900 0 1 {name=lb211 lab=vs}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 -700 0 0 {name=Mbi_n W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3420 -730 0 1 {name=lb212 lab=boost}
C {devices/lab_pin.sym} 3380 -700 0 0 {name=lb213 lab=boost_b}
C {devices/lab_pin.sym} 3420 -670 0 1 {name=lb214 lab=gnd}
C {devices/lab_pin.sym} 3420 -700 0 1 {name=lb215 lab=gnd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 -800 0 0 {name=Mbi_p2 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3420 -830 0 1 {name=lb232 lab=bnor}
C {devices/lab_pin.sym} 3380 -800 0 0 {name=lb233 lab=por}
C {devices/lab_pin.sym} 3420 -770 0 1 {name=lb234 lab=boost}
C {devices/lab_pin.sym} 3420 -800 0 1 {name=lb235 lab=vs}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 -560 0 0 {name=Mbi_n2 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3420 -590 0 1 {name=lb236 lab=boost}
C {devices/lab_pin.sym} 3380 -560 0 0 {name=lb237 lab=por}
C {devices/lab_pin.sym} 3420 -530 0 1 {name=lb238 lab=gnd}
C {devices/lab_pin.sym} 3420 -560 0 1 {name=lb239 lab=gnd}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 3700 -900 0 0 {name=M4b W=40 L=1 nf=2 mult=2 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3720 -930 0 1 {name=lb216 lab=vs}
C {devices/lab_pin.sym} 3680 -900 0 0 {name=lb217 lab=vg}
C {devices/lab_pin.sym} 3720 -870 0 1 {name=lb218 lab=fsrc}
C {devices/lab_pin.sym} 3720 -900 0 1 {name=lb219 lab=gnd}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 3700 -700 0 0 {name=Mfsw W=40 L=1 nf=2 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3720 -730 0 1 {name=lb220 lab=fsrc}
C {devices/lab_pin.sym} 3680 -700 0 0 {name=lb221 lab=boost}
C {devices/lab_pin.sym} 3720 -670 0 1 {name=lb222 lab=vdd18}
C {devices/lab_pin.sym} 3720 -700 0 1 {name=lb223 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4000 -900 0 0 {name=Mbvd W=1 L=4 nf=1 mult=4 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 -930 0 1 {name=lb224 lab=vdd18}
C {devices/lab_pin.sym} 3980 -900 0 0 {name=lb225 lab=nb}
C {devices/lab_pin.sym} 4020 -870 0 1 {name=lb226 lab=bvd}
C {devices/lab_pin.sym} 4020 -900 0 1 {name=lb227 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4000 -700 0 0 {name=Mbvd_sw W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 -730 0 1 {name=lb228 lab=bvd}
C {devices/lab_pin.sym} 3980 -700 0 0 {name=lb229 lab=run}
C {devices/lab_pin.sym} 4020 -670 0 1 {name=lb230 lab=gnd}
C {devices/lab_pin.sym} 4020 -700 0 1 {name=lb231 lab=gnd}
T {Run-time boost} 2900 -1140 0 0 0.3 0.3 {}
T {While run is high, M4b joins the follower M4 through
Mfsw and Mbvd adds eight times M7's bleed. M4b has four
times M4's W/L at L 1 um, whose lower threshold gives it
about 20 times M4's current at the same vg, so a timer's
few uA pull vdd18 down by n Vt ln(1 + IL/20 Ib) instead of
n Vt ln(1 + IL/Ib): about 0.1 V higher under load. vg does
not move, so vdd18 does not jump when run falls. Between
flips Mfsw and the bleed are off and draw nothing; the
NOR holds the boost off until the POR has released.
M4b is kept small: its gate loads vg, which ib_reg charges
at start-up, and delays the POR's release.} 2900 -1100 0 0 0.2 0.2 {}
T {run from the logic, vdd18 domain} 2900 -340 0 0 0.2 0.2 {}
T {level shift: pull-up from
ib_reg, some 30 nA, only
while run; short and small,
as its gate loads ib_reg} 3130 -1030 0 0 0.2 0.2 {}
T {VS-domain NOR: boost held off
while the POR holds, before
ib_reg pulls boost_b up} 3430 -1010 0 0 0.2 0.2 {}
T {second follower, same vg,
4 x W/L of M4 at L 1 um} 3730 -990 0 0 0.2 0.2 {}
T {native source switch:
gate at VS when on} 3730 -650 0 0 0.2 0.2 {}
T {8 x M7 bleed} 4030 -990 0 0 0.2 0.2 {}
T {bleed switch} 4030 -650 0 0 0.2 0.2 {}
N -900 -1000 -580 -1000 {lab=vs}
N -580 -1000 -280 -1000 {lab=vs}
N -280 -1000 120 -1000 {lab=vs}
N 120 -1000 820 -1000 {lab=vs}
N 820 -1000 1120 -1000 {lab=vs}
N 1120 -1000 1420 -1000 {lab=vs}
N 1420 -1000 1820 -1000 {lab=vs}
N 1820 -1000 2120 -1000 {lab=vs}
N 2120 -1000 2700 -1000 {lab=vs}
N -900 -200 -280 -200 {lab=gnd}
N -280 -200 120 -200 {lab=gnd}
N 120 -200 300 -200 {lab=gnd}
N 300 -200 620 -200 {lab=gnd}
N 620 -200 820 -200 {lab=gnd}
N 820 -200 940 -200 {lab=gnd}
N 940 -200 1120 -200 {lab=gnd}
N 1120 -200 1420 -200 {lab=gnd}
N 1420 -200 1520 -200 {lab=gnd}
N 1520 -200 1820 -200 {lab=gnd}
N 1820 -200 1900 -200 {lab=gnd}
N 1900 -200 2120 -200 {lab=gnd}
N 2120 -200 2420 -200 {lab=gnd}
N 2420 -200 2700 -200 {lab=gnd}
N -580 -1000 -580 -950 {lab=vs}
N -580 -890 -580 -870 {lab=#net4}
N -280 -1000 -280 -910 {lab=vs}
N -580 -810 -580 -800 {lab=ib_reg}
N 620 -820 620 -790 {lab=ib_reg}
N 620 -730 620 -560 {lab=assist}
N 620 -560 620 -430 {lab=assist}
N 620 -370 620 -200 {lab=gnd}
N -660 -800 -580 -800 {lab=ib_reg}
N -660 -920 -660 -840 {lab=ib_reg}
N -660 -840 -660 -800 {lab=ib_reg}
N -660 -920 -620 -920 {lab=ib_reg}
N -660 -840 -620 -840 {lab=ib_reg}
N -900 -800 -660 -800 {lab=ib_reg}
N -580 -800 -360 -800 {lab=ib_reg}
N -360 -880 -360 -800 {lab=ib_reg}
N -360 -880 -320 -880 {lab=ib_reg}
N -280 -850 -280 -790 {lab=vg}
N -280 -790 -280 -760 {lab=vg}
N -280 -760 -280 -730 {lab=vg}
N -340 -760 -280 -760 {lab=vg}
N -340 -760 -340 -700 {lab=vg}
N -340 -700 -320 -700 {lab=vg}
N -280 -670 -280 -640 {lab=stack}
N -280 -640 -280 -610 {lab=stack}
N -280 -580 -240 -580 {lab=stack}
N -240 -640 -240 -580 {lab=stack}
N -280 -640 -240 -640 {lab=stack}
N -280 -550 -280 -530 {lab=nb}
N -280 -530 -280 -500 {lab=nb}
N -280 -500 -280 -470 {lab=nb}
N -280 -470 -280 -430 {lab=nb}
N -340 -530 -280 -530 {lab=nb}
N -340 -580 -340 -530 {lab=nb}
N -340 -580 -320 -580 {lab=nb}
N -340 -470 -280 -470 {lab=nb}
N -340 -470 -340 -400 {lab=nb}
N -340 -400 -320 -400 {lab=nb}
N -280 -370 -280 -200 {lab=gnd}
N -280 -790 -200 -790 {lab=vg}
N -200 -790 -120 -790 {lab=vg}
N -120 -790 40 -790 {lab=vg}
N 40 -790 40 -700 {lab=vg}
N 40 -700 80 -700 {lab=vg}
N -120 -790 -120 -750 {lab=vg}
N 120 -1000 120 -730 {lab=vs}
N 120 -670 120 -600 {lab=vdd18}
N 120 -600 120 -430 {lab=vdd18}
N 120 -370 120 -200 {lab=gnd}
N -280 -500 40 -500 {lab=nb}
N 40 -500 40 -400 {lab=nb}
N 40 -400 80 -400 {lab=nb}
N 120 -600 300 -600 {lab=vdd18}
N 300 -600 300 -530 {lab=vdd18}
N 300 -470 300 -200 {lab=gnd}
N 300 -600 500 -600 {lab=vdd18}
N 820 -1000 820 -910 {lab=vs}
N 820 -850 820 -650 {lab=ref_ok}
N 820 -650 820 -430 {lab=ref_ok}
N 820 -370 820 -200 {lab=gnd}
N 820 -650 880 -650 {lab=ref_ok}
N 880 -650 940 -650 {lab=ref_ok}
N 940 -650 1060 -650 {lab=ref_ok}
N 940 -650 940 -590 {lab=ref_ok}
N 940 -530 940 -200 {lab=gnd}
N 1120 -1000 1120 -910 {lab=vs}
N 1120 -370 1120 -200 {lab=gnd}
N 1060 -880 1080 -880 {lab=ref_ok}
N 1060 -880 1060 -650 {lab=ref_ok}
N 1060 -650 1060 -400 {lab=ref_ok}
N 1060 -400 1080 -400 {lab=ref_ok}
N 1120 -850 1120 -700 {lab=ref_bad}
N 1120 -700 1120 -650 {lab=ref_bad}
N 1120 -650 1120 -430 {lab=ref_bad}
N 1420 -1000 1420 -910 {lab=vs}
N 1420 -850 1420 -820 {lab=nor_mid}
N 1420 -820 1420 -790 {lab=nor_mid}
N 1420 -730 1420 -600 {lab=por_n}
N 1420 -600 1420 -430 {lab=por_n}
N 1420 -600 1520 -600 {lab=por_n}
N 1520 -600 1520 -520 {lab=por_n}
N 1520 -520 1520 -430 {lab=por_n}
N 1420 -370 1420 -200 {lab=gnd}
N 1520 -370 1520 -200 {lab=gnd}
N 1120 -650 1340 -650 {lab=ref_bad}
N 1340 -880 1380 -880 {lab=ref_bad}
N 1340 -880 1340 -650 {lab=ref_bad}
N 1340 -650 1340 -400 {lab=ref_bad}
N 1340 -400 1380 -400 {lab=ref_bad}
N 1820 -1000 1820 -910 {lab=vs}
N 1820 -850 1820 -820 {lab=vdd_low}
N 1820 -820 1820 -760 {lab=vdd_low}
N 1820 -760 1820 -610 {lab=vdd_low}
N 1820 -550 1820 -490 {lab=sense}
N 1820 -490 1820 -470 {lab=sense}
N 1820 -470 1820 -430 {lab=sense}
N 1760 -470 1820 -470 {lab=sense}
N 1760 -470 1760 -400 {lab=sense}
N 1760 -400 1780 -400 {lab=sense}
N 1820 -370 1820 -200 {lab=gnd}
N 1600 -760 1820 -760 {lab=vdd_low}
N 1460 -760 1600 -760 {lab=vdd_low}
N 1600 -760 1600 -400 {lab=vdd_low}
N 1560 -400 1600 -400 {lab=vdd_low}
N 1520 -520 1980 -520 {lab=por_n}
N 1980 -520 2060 -520 {lab=por_n}
N 1980 -520 1980 -320 {lab=por_n}
N 1980 -320 2060 -320 {lab=por_n}
N 2120 -1000 2120 -910 {lab=vs}
N 2120 -370 2120 -200 {lab=gnd}
N 2060 -880 2080 -880 {lab=por_n}
N 2060 -880 2060 -520 {lab=por_n}
N 2060 -520 2060 -400 {lab=por_n}
N 2060 -400 2080 -400 {lab=por_n}
N 2120 -850 2120 -700 {lab=por}
N 2120 -700 2120 -650 {lab=por}
N 2120 -650 2120 -430 {lab=por}
N 2120 -650 2360 -650 {lab=por}
N 2420 -940 2420 -910 {lab=vdd18}
N 2420 -370 2420 -200 {lab=gnd}
N 2360 -880 2380 -880 {lab=por}
N 2360 -880 2360 -650 {lab=por}
N 2360 -650 2360 -400 {lab=por}
N 2360 -400 2380 -400 {lab=por}
N 2420 -850 2420 -650 {lab=rst_n}
N 2420 -650 2420 -430 {lab=rst_n}
N 2420 -650 2560 -650 {lab=rst_n}
N -700 100 -500 100 {lab=vs}
N -500 100 -280 100 {lab=vs}
N -280 100 -200 100 {lab=vs}
N -700 1050 -500 1050 {lab=gnd}
N -500 1050 -400 1050 {lab=gnd}
N -500 100 -500 170 {lab=vs}
N -500 230 -500 260 {lab=#net1}
N -500 260 -500 290 {lab=#net1}
N -500 350 -500 380 {lab=#net2}
N -500 380 -500 440 {lab=#net2}
N -500 500 -500 540 {lab=tap_cal}
N -500 540 -500 640 {lab=tap_cal}
N -500 640 -500 730 {lab=tap_cal}
N -500 790 -500 840 {lab=tap_high}
N -500 840 -500 870 {lab=tap_high}
N -500 870 -500 890 {lab=tap_high}
N -500 950 -500 1050 {lab=gnd}
N -280 100 -280 170 {lab=vs}
N -280 230 -280 260 {lab=#net1}
N -500 260 -280 260 {lab=#net1}
N -280 260 -280 290 {lab=#net1}
N -280 350 -280 380 {lab=#net2}
N -500 380 -280 380 {lab=#net2}
N 120 520 220 520 {lab=nb}
N -500 540 220 540 {lab=tap_cal}
N -100 560 -40 560 {lab=trip_cal}
N -40 560 220 560 {lab=trip_cal}
N -100 320 -100 560 {lab=trip_cal}
N -240 320 -100 320 {lab=trip_cal}
N 160 580 220 580 {lab=vs_cal}
N 160 580 160 640 {lab=vs_cal}
N 160 640 460 640 {lab=vs_cal}
N 120 820 220 820 {lab=nb}
N -500 840 220 840 {lab=tap_high}
N -160 860 -40 860 {lab=trip_high}
N -40 860 220 860 {lab=trip_high}
N -160 200 -160 860 {lab=trip_high}
N -240 200 -160 200 {lab=trip_high}
N 160 880 220 880 {lab=vs_high}
N 160 880 160 940 {lab=vs_high}
N 160 940 460 940 {lab=vs_high}
N 40 -500 180 -500 {lab=nb}
N 180 -500 180 -100 {lab=nb}
N 120 -100 180 -100 {lab=nb}
N 120 -100 120 520 {lab=nb}
N 120 520 120 820 {lab=nb}
N 1820 -470 1860 -470 {lab=sense}
N 1860 -470 1900 -470 {lab=sense}
N 1900 -470 1900 -430 {lab=sense}
N 1860 -470 1860 -400 {lab=sense}
N 1900 -370 1900 -330 {lab=hyst}
N 1900 -270 1900 -200 {lab=gnd}
