v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------------\n* sf_vreg.sch\n* Logic supply, power-on reset and VS flags\n* ------------------------------------------------------------------------------} -600 -900 0 0 0.3 0.3 {}
C {devices/iopin.sym} -700 -900 0 0 {name=p1 lab=vs}
C {devices/iopin.sym} -700 -880 0 0 {name=p2 lab=gnd}
C {devices/iopin.sym} -700 -860 0 0 {name=p3 lab=ib_reg}
C {devices/opin.sym} -700 -840 0 0 {name=p4 lab=vdd18}
C {devices/opin.sym} -700 -820 0 0 {name=p5 lab=rst_n}
C {devices/opin.sym} -700 -800 0 0 {name=p6 lab=por_n}
C {devices/opin.sym} -700 -780 0 0 {name=p7 lab=vs_cal}
C {devices/opin.sym} -700 -760 0 0 {name=p8 lab=vs_high}
T {Bias from the reference} -600 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 -600 0 0 {name=M1 W=32 L=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -480 -630 0 1 {name=l1 lab=vs}
C {devices/lab_pin.sym} -520 -600 0 0 {name=l2 lab=ib_reg}
C {devices/lab_pin.sym} -480 -570 0 1 {name=l3 lab=ib_reg}
C {devices/lab_pin.sym} -480 -600 0 1 {name=l4 lab=vs}
T {receives ib_reg; large, as its mismatch moves the VS flags} -440 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -600 0 0 {name=M2 W=8 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 -630 0 1 {name=l5 lab=vs}
C {devices/lab_pin.sym} -120 -600 0 0 {name=l6 lab=ib_reg}
C {devices/lab_pin.sym} -80 -570 0 1 {name=l7 lab=vg}
C {devices/lab_pin.sym} -80 -600 0 1 {name=l8 lab=vs}
T {10 nA into the gate stack} -40 -620 0 0 0.2 0.2 {}
T {Logic supply} -600 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} -100 -350 0 0 {name=M3 W=40 L=2 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 -380 0 1 {name=l9 lab=vg}
C {devices/lab_pin.sym} -120 -350 0 0 {name=l10 lab=vg}
C {devices/lab_pin.sym} -80 -320 0 1 {name=l11 lab=stack}
C {devices/lab_pin.sym} -80 -350 0 1 {name=l12 lab=gnd}
T {diode matched to M4, wide for headroom at low VS} -40 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 300 -350 0 0 {name=M4 W=40 L=2 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l13 lab=vs}
C {devices/lab_pin.sym} 280 -350 0 0 {name=l14 lab=vg}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l15 lab=vdd18}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l16 lab=gnd}
T {follower, size of M3, density matched at the bleed} 360 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -200 0 0 {name=M5 W=0.5 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 -230 0 1 {name=l17 lab=stack}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l18 lab=nb}
C {devices/lab_pin.sym} -80 -170 0 1 {name=l19 lab=nb}
C {devices/lab_pin.sym} -80 -200 0 1 {name=l20 lab=stack}
T {long diode in its own well, with M6 sets 1.8 V} -40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 -50 0 0 {name=M6 W=1 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 -80 0 1 {name=l21 lab=nb}
C {devices/lab_pin.sym} -120 -50 0 0 {name=l22 lab=nb}
C {devices/lab_pin.sym} -80 -20 0 1 {name=l23 lab=gnd}
C {devices/lab_pin.sym} -80 -50 0 1 {name=l24 lab=gnd}
T {diode, also the NMOS bias nb} -40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -50 0 0 {name=M7 W=1 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l25 lab=vdd18}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l26 lab=nb}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l27 lab=gnd}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l28 lab=gnd}
T {bleed, copy of M6, sets the follower density} 360 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -250 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 100 -280 0 1 {name=l29 lab=vg}
C {devices/lab_pin.sym} 100 -220 0 1 {name=l30 lab=gnd}
T {holds vg against VS coupling through M4 on fast ramps} 140 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=20 spiceprefix=X}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l31 lab=vdd18}
C {devices/lab_pin.sym} 600 -70 0 1 {name=l32 lab=gnd}
T {36 pF for logic edges; the follower carries the timer burst} 640 -120 0 0 0.2 0.2 {}
T {Power-on reset} -600 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 200 0 0 {name=M8 W=8 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -480 170 0 1 {name=l33 lab=vs}
C {devices/lab_pin.sym} -520 200 0 0 {name=l34 lab=ib_reg}
C {devices/lab_pin.sym} -480 230 0 1 {name=l35 lab=ref_ok}
C {devices/lab_pin.sym} -480 200 0 1 {name=l36 lab=vs}
T {high once ib_reg flows} -440 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -500 350 0 0 {name=M9 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -480 320 0 1 {name=l37 lab=ref_ok}
C {devices/lab_pin.sym} -520 350 0 0 {name=l38 lab=gnd}
C {devices/lab_pin.sym} -480 380 0 1 {name=l39 lab=gnd}
C {devices/lab_pin.sym} -480 350 0 1 {name=l40 lab=gnd}
T {off-state leakage holds ref_ok low without bias} -440 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 350 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 320 0 1 {name=l41 lab=ref_ok}
C {devices/lab_pin.sym} -300 380 0 1 {name=l42 lab=gnd}
T {against coupling from fast VS ramps} -260 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 200 0 0 {name=M10 W=8 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 170 0 1 {name=l43 lab=vs}
C {devices/lab_pin.sym} -120 200 0 0 {name=l44 lab=ib_reg}
C {devices/lab_pin.sym} -80 230 0 1 {name=l45 lab=vdd_low}
C {devices/lab_pin.sym} -80 200 0 1 {name=l46 lab=vs}
T {10 nA load of the vdd18 sensor} -40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 350 0 0 {name=M11 W=8 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 320 0 1 {name=l47 lab=vdd_low}
C {devices/lab_pin.sym} -120 350 0 0 {name=l48 lab=vdd18}
C {devices/lab_pin.sym} -80 380 0 1 {name=l49 lab=sense}
C {devices/lab_pin.sym} -80 350 0 1 {name=l50 lab=gnd}
T {wide, trips vdd18 near 1.35 V with M12} -40 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 500 0 0 {name=M12 W=8 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 470 0 1 {name=l51 lab=sense}
C {devices/lab_pin.sym} -120 500 0 0 {name=l52 lab=sense}
C {devices/lab_pin.sym} -80 530 0 1 {name=l53 lab=gnd}
C {devices/lab_pin.sym} -80 500 0 1 {name=l54 lab=gnd}
T {diode, raises the trip point of M11} -40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 200 0 0 {name=M13 W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 170 0 1 {name=l55 lab=vs}
C {devices/lab_pin.sym} 280 200 0 0 {name=l56 lab=ref_ok}
C {devices/lab_pin.sym} 320 230 0 1 {name=l57 lab=ref_bad}
C {devices/lab_pin.sym} 320 200 0 1 {name=l58 lab=vs}
T {long L limits crowbar on slow edges} 360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 350 0 0 {name=M14 W=0.42 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 320 0 1 {name=l59 lab=ref_bad}
C {devices/lab_pin.sym} 280 350 0 0 {name=l60 lab=ref_ok}
C {devices/lab_pin.sym} 320 380 0 1 {name=l61 lab=gnd}
C {devices/lab_pin.sym} 320 350 0 1 {name=l62 lab=gnd}
T {minimum width, long L} 360 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 150 0 0 {name=M15 W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 120 0 1 {name=l63 lab=vs}
C {devices/lab_pin.sym} 580 150 0 0 {name=l64 lab=ref_bad}
C {devices/lab_pin.sym} 620 180 0 1 {name=l65 lab=nor_mid}
C {devices/lab_pin.sym} 620 150 0 1 {name=l66 lab=vs}
T {NOR of ref_bad and vdd_low} 660 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 250 0 0 {name=M16 W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 220 0 1 {name=l67 lab=nor_mid}
C {devices/lab_pin.sym} 580 250 0 0 {name=l68 lab=vdd_low}
C {devices/lab_pin.sym} 620 280 0 1 {name=l69 lab=por_n}
C {devices/lab_pin.sym} 620 250 0 1 {name=l70 lab=vs}
T {minimum width, long L} 660 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 400 0 0 {name=M17 W=0.42 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 370 0 1 {name=l71 lab=por_n}
C {devices/lab_pin.sym} 580 400 0 0 {name=l72 lab=ref_bad}
C {devices/lab_pin.sym} 620 430 0 1 {name=l73 lab=gnd}
C {devices/lab_pin.sym} 620 400 0 1 {name=l74 lab=gnd}
T {minimum width, long L} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 400 0 0 {name=M18 W=0.42 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 370 0 1 {name=l75 lab=por_n}
C {devices/lab_pin.sym} 780 400 0 0 {name=l76 lab=vdd_low}
C {devices/lab_pin.sym} 820 430 0 1 {name=l77 lab=gnd}
C {devices/lab_pin.sym} 820 400 0 1 {name=l78 lab=gnd}
T {minimum width, long L} 860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 200 0 0 {name=M19 W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l79 lab=vs}
C {devices/lab_pin.sym} 980 200 0 0 {name=l80 lab=por_n}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l81 lab=por}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l82 lab=vs}
T {VS-domain inverter, long L} 1060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 350 0 0 {name=M20 W=0.42 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l83 lab=por}
C {devices/lab_pin.sym} 980 350 0 0 {name=l84 lab=por_n}
C {devices/lab_pin.sym} 1020 380 0 1 {name=l85 lab=gnd}
C {devices/lab_pin.sym} 1020 350 0 1 {name=l86 lab=gnd}
T {VS-domain inverter, long L} 1060 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 200 0 0 {name=M21 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l87 lab=vdd18}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l88 lab=por}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l89 lab=rst_n}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l90 lab=vdd18}
T {thick oxide, its gate swings to VS} 1360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 350 0 0 {name=M22 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 320 0 1 {name=l91 lab=rst_n}
C {devices/lab_pin.sym} 1280 350 0 0 {name=l92 lab=por}
C {devices/lab_pin.sym} 1320 380 0 1 {name=l93 lab=gnd}
C {devices/lab_pin.sym} 1320 350 0 1 {name=l94 lab=gnd}
T {minimum size} 1360 330 0 0 0.2 0.2 {}
T {VS flags} -600 620 0 0 0.3 0.3 {}
T {One divider serves both flags. A flag that trips shorts a segment at the top of the divider, which raises both taps and gives hysteresis.} -600 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 750 0 0 {name=Rhigh_hyst L=2913 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -520 750 0 0 {name=l201 lab=gnd}
T {vs_high hysteresis} -460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 850 0 0 {name=Rcal_hyst L=3000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -520 850 0 0 {name=l202 lab=gnd}
T {vs_cal hysteresis} -460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 950 0 0 {name=Rtop L=49302 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -520 950 0 0 {name=l203 lab=gnd}
T {about 91 MOhm in all, 27 nA at VS 2.5 V} -460 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 1050 0 0 {name=Rmid L=19745 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -520 1050 0 0 {name=l204 lab=gnd}
T {vs_cal rises near 3.05 V} -460 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 1150 0 0 {name=Rbot L=28040 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -520 1150 0 0 {name=l205 lab=gnd}
T {vs_high rises near 5.25 V} -460 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -500 720 0 1 {name=l206 lab=vs}
N -500 780 -500 820 {lab=hyst_a}
N -500 880 -500 920 {lab=hyst_b}
N -500 980 -500 1020 {lab=tap_cal}
N -500 1080 -500 1120 {lab=tap_high}
C {devices/lab_pin.sym} -500 1180 0 1 {name=l207 lab=gnd}
C {devices/lab_pin.sym} -500 1000 0 1 {name=l208 lab=tap_cal}
C {devices/lab_pin.sym} -500 1100 0 1 {name=l209 lab=tap_high}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -180 750 0 0 {name=Mhigh_hyst W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -500 720 -160 720 {lab=vs}
N -500 780 -160 780 {lab=hyst_a}
C {devices/lab_pin.sym} -160 750 0 1 {name=l210 lab=vs}
C {devices/lab_pin.sym} -200 750 0 0 {name=l211 lab=trip_high}
T {minimum size; trip sits at VS until the flag trips} -120 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -180 850 0 0 {name=Mcal_hyst W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -500 820 -160 820 {lab=hyst_a}
N -500 880 -160 880 {lab=hyst_b}
C {devices/lab_pin.sym} -160 850 0 1 {name=l212 lab=vs}
C {devices/lab_pin.sym} -200 850 0 0 {name=l213 lab=trip_cal}
T {minimum size} -120 840 0 0 0.2 0.2 {}
C {xschem/sf_vsdet.sym} 400 850 0 0 {name=xcal}
C {devices/lab_pin.sym} 320 780 0 0 {name=l214 lab=vs}
C {devices/lab_pin.sym} 320 800 0 0 {name=l215 lab=gnd}
C {devices/lab_pin.sym} 320 820 0 0 {name=l216 lab=vdd18}
C {devices/lab_pin.sym} 320 840 0 0 {name=l217 lab=ib_reg}
C {devices/lab_pin.sym} 320 860 0 0 {name=l218 lab=nb}
C {devices/lab_pin.sym} 320 880 0 0 {name=l219 lab=tap_cal}
C {devices/lab_pin.sym} 320 900 0 0 {name=l220 lab=trip_cal}
C {devices/lab_pin.sym} 320 920 0 0 {name=l221 lab=vs_cal}
C {xschem/sf_vsdet.sym} 400 1150 0 0 {name=xhigh}
C {devices/lab_pin.sym} 320 1080 0 0 {name=l222 lab=vs}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l223 lab=gnd}
C {devices/lab_pin.sym} 320 1120 0 0 {name=l224 lab=vdd18}
C {devices/lab_pin.sym} 320 1140 0 0 {name=l225 lab=ib_reg}
C {devices/lab_pin.sym} 320 1160 0 0 {name=l226 lab=nb}
C {devices/lab_pin.sym} 320 1180 0 0 {name=l227 lab=tap_high}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l228 lab=trip_high}
C {devices/lab_pin.sym} 320 1220 0 0 {name=l229 lab=vs_high}
T {the same detector for both flags; its threshold moves little over the corners} 500 820 0 0 0.2 0.2 {}
