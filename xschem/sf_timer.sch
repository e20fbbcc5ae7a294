v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
sf_timer.sch
Flip step timer, 5-bit current DAC
------------------------------------------------------------} -200 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -250 0 0 {name=p1 lab=vdd18}
C {devices/iopin.sym} -200 -230 0 0 {name=p2 lab=gnd}
C {devices/iopin.sym} -200 -210 0 0 {name=p3 lab=ib_tmr}
C {devices/ipin.sym} -200 -190 0 0 {name=p4 lab=run}
C {devices/ipin.sym} -200 -170 0 0 {name=p5 lab=half}
C {devices/ipin.sym} -200 -150 0 0 {name=p6 lab=code4}
C {devices/ipin.sym} -200 -130 0 0 {name=p7 lab=code3}
C {devices/ipin.sym} -200 -110 0 0 {name=p8 lab=code2}
C {devices/ipin.sym} -200 -90 0 0 {name=p9 lab=code1}
C {devices/ipin.sym} -200 -70 0 0 {name=p10 lab=code0}
C {devices/opin.sym} -200 -50 0 0 {name=p11 lab=tick}
T {Bias} 140 140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M1 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 230 0 1 {name=l1 lab=ib_tmr}
C {devices/lab_pin.sym} 220 170 0 1 {name=l2 lab=vdd18}
C {devices/lab_pin.sym} 220 200 0 1 {name=l3 lab=vdd18}
C {devices/lab_pin.sym} 180 200 0 0 {name=l4 lab=ib_tmr}
T {reference input, 10 nA} 140 238 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 200 0 0 {name=M2 W=1 L=1 nf=1 mult=20 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 230 0 1 {name=l5 lab=feed}
C {devices/lab_pin.sym} 480 170 0 1 {name=l6 lab=vdd18}
C {devices/lab_pin.sym} 480 200 0 1 {name=l7 lab=vdd18}
C {devices/lab_pin.sym} 440 200 0 0 {name=l8 lab=ib_tmr}
T {x20 feeder, 200 nA} 400 238 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=M3 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 230 0 1 {name=l9 lab=nb}
C {devices/lab_pin.sym} 740 170 0 1 {name=l10 lab=feed}
C {devices/lab_pin.sym} 740 200 0 1 {name=l11 lab=vdd18}
C {devices/lab_pin.sym} 700 200 0 0 {name=l12 lab=runb}
T {feeder off between flips} 660 238 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=M4 W=0.5 L=1 nf=1 mult=40 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l13 lab=nb}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l14 lab=gnd}
C {devices/lab_pin.sym} 1000 200 0 1 {name=l15 lab=gnd}
C {devices/lab_pin.sym} 960 200 0 0 {name=l16 lab=nb}
T {40 base cells of 5 nA} 920 238 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=M5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l17 lab=nb}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l18 lab=gnd}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l19 lab=gnd}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l20 lab=runb}
T {holds the mirror off} 1180 238 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=M60 W=1 L=1 nf=1 mult=10 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l21 lab=feed_cmp}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l22 lab=vdd18}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l23 lab=vdd18}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l24 lab=ib_tmr}
T {x10 feeder, 100 nA} 1440 238 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 200 0 0 {name=M61 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 230 0 1 {name=l25 lab=ncb}
C {devices/lab_pin.sym} 1780 170 0 1 {name=l26 lab=feed_cmp}
C {devices/lab_pin.sym} 1780 200 0 1 {name=l27 lab=vdd18}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l28 lab=runb}
T {feeder off between flips} 1700 238 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 200 0 0 {name=M62 W=5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2040 170 0 1 {name=l29 lab=ncb}
C {devices/lab_pin.sym} 2040 230 0 1 {name=l30 lab=gnd}
C {devices/lab_pin.sym} 2040 200 0 1 {name=l31 lab=gnd}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l32 lab=ncb}
T {own diode: comparator kicks stay off nb} 1960 238 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 340 0 0 {name=M63 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 310 0 1 {name=l33 lab=ncb}
C {devices/lab_pin.sym} 220 370 0 1 {name=l34 lab=gnd}
C {devices/lab_pin.sym} 220 340 0 1 {name=l35 lab=gnd}
C {devices/lab_pin.sym} 180 340 0 0 {name=l36 lab=runb}
T {holds the comparator off} 140 378 0 0 0.2 0.2 {}
T {Current DAC} 140 420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=M6 W=0.5 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 450 0 1 {name=l37 lab=d_base}
C {devices/lab_pin.sym} 220 510 0 1 {name=l38 lab=gnd}
C {devices/lab_pin.sym} 220 480 0 1 {name=l39 lab=gnd}
C {devices/lab_pin.sym} 180 480 0 0 {name=l40 lab=nb}
T {I0, 4 units, same base cell} 140 518 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 480 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 450 0 1 {name=l41 lab=ct}
C {devices/lab_pin.sym} 480 510 0 1 {name=l42 lab=d_base}
C {devices/lab_pin.sym} 480 480 0 1 {name=l43 lab=gnd}
C {devices/lab_pin.sym} 440 480 0 0 {name=l44 lab=vdd18}
T {switch, also cascode} 400 518 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 480 0 0 {name=M8 W=0.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 450 0 1 {name=l45 lab=d_half}
C {devices/lab_pin.sym} 740 510 0 1 {name=l46 lab=gnd}
C {devices/lab_pin.sym} 740 480 0 1 {name=l47 lab=gnd}
C {devices/lab_pin.sym} 700 480 0 0 {name=l48 lab=nb}
T {half unit, same base cell} 660 518 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 480 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 450 0 1 {name=l49 lab=ct}
C {devices/lab_pin.sym} 1000 510 0 1 {name=l50 lab=d_half}
C {devices/lab_pin.sym} 1000 480 0 1 {name=l51 lab=gnd}
C {devices/lab_pin.sym} 960 480 0 0 {name=l52 lab=half}
T {switch, also cascode} 920 518 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 480 0 0 {name=M10 W=0.5 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 450 0 1 {name=l53 lab=d_code0}
C {devices/lab_pin.sym} 1260 510 0 1 {name=l54 lab=gnd}
C {devices/lab_pin.sym} 1260 480 0 1 {name=l55 lab=gnd}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l56 lab=nb}
T {code0, 1 unit, same base cell} 1180 518 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 480 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l57 lab=ct}
C {devices/lab_pin.sym} 1520 510 0 1 {name=l58 lab=d_code0}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l59 lab=gnd}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l60 lab=code0}
T {switch, also cascode} 1440 518 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 480 0 0 {name=M12 W=0.5 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 450 0 1 {name=l61 lab=d_code1}
C {devices/lab_pin.sym} 1780 510 0 1 {name=l62 lab=gnd}
C {devices/lab_pin.sym} 1780 480 0 1 {name=l63 lab=gnd}
C {devices/lab_pin.sym} 1740 480 0 0 {name=l64 lab=nb}
T {code1, 2 units, same base cell} 1700 518 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 480 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2040 450 0 1 {name=l65 lab=ct}
C {devices/lab_pin.sym} 2040 510 0 1 {name=l66 lab=d_code1}
C {devices/lab_pin.sym} 2040 480 0 1 {name=l67 lab=gnd}
C {devices/lab_pin.sym} 2000 480 0 0 {name=l68 lab=code1}
T {switch, also cascode} 1960 518 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 620 0 0 {name=M14 W=0.5 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 590 0 1 {name=l69 lab=d_code2}
C {devices/lab_pin.sym} 220 650 0 1 {name=l70 lab=gnd}
C {devices/lab_pin.sym} 220 620 0 1 {name=l71 lab=gnd}
C {devices/lab_pin.sym} 180 620 0 0 {name=l72 lab=nb}
T {code2, 4 units, same base cell} 140 658 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 620 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 590 0 1 {name=l73 lab=ct}
C {devices/lab_pin.sym} 480 650 0 1 {name=l74 lab=d_code2}
C {devices/lab_pin.sym} 480 620 0 1 {name=l75 lab=gnd}
C {devices/lab_pin.sym} 440 620 0 0 {name=l76 lab=code2}
T {switch, also cascode} 400 658 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 620 0 0 {name=M16 W=0.5 L=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 590 0 1 {name=l77 lab=d_code3}
C {devices/lab_pin.sym} 740 650 0 1 {name=l78 lab=gnd}
C {devices/lab_pin.sym} 740 620 0 1 {name=l79 lab=gnd}
C {devices/lab_pin.sym} 700 620 0 0 {name=l80 lab=nb}
T {code3, 8 units, same base cell} 660 658 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 620 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 590 0 1 {name=l81 lab=ct}
C {devices/lab_pin.sym} 1000 650 0 1 {name=l82 lab=d_code3}
C {devices/lab_pin.sym} 1000 620 0 1 {name=l83 lab=gnd}
C {devices/lab_pin.sym} 960 620 0 0 {name=l84 lab=code3}
T {switch, also cascode} 920 658 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 620 0 0 {name=M18 W=0.5 L=1 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 590 0 1 {name=l85 lab=d_code4}
C {devices/lab_pin.sym} 1260 650 0 1 {name=l86 lab=gnd}
C {devices/lab_pin.sym} 1260 620 0 1 {name=l87 lab=gnd}
C {devices/lab_pin.sym} 1220 620 0 0 {name=l88 lab=nb}
T {code4, 16 units, same base cell} 1180 658 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 620 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 590 0 1 {name=l89 lab=ct}
C {devices/lab_pin.sym} 1520 650 0 1 {name=l90 lab=d_code4}
C {devices/lab_pin.sym} 1520 620 0 1 {name=l91 lab=gnd}
C {devices/lab_pin.sym} 1480 620 0 0 {name=l92 lab=code4}
T {switch, also cascode} 1440 658 0 0 0.2 0.2 {}
T {Threshold and timing capacitor} 140 700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 760 0 0 {name=M20 W=0.5 L=1 nf=1 mult=40 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 730 0 1 {name=l93 lab=d_th}
C {devices/lab_pin.sym} 220 790 0 1 {name=l94 lab=gnd}
C {devices/lab_pin.sym} 220 760 0 1 {name=l95 lab=gnd}
C {devices/lab_pin.sym} 180 760 0 0 {name=l96 lab=nb}
T {200 nA into R, 40 base cells} 140 798 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 760 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 730 0 1 {name=l97 lab=vth}
C {devices/lab_pin.sym} 480 790 0 1 {name=l98 lab=d_th}
C {devices/lab_pin.sym} 480 760 0 1 {name=l99 lab=gnd}
C {devices/lab_pin.sym} 440 760 0 0 {name=l100 lab=vdd18}
T {matches the DAC switches} 400 798 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 760 0 0 {name=R1 L=225 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 730 0 1 {name=l101 lab=vdd18}
C {devices/lab_pin.sym} 720 790 0 1 {name=l102 lab=r1}
C {devices/lab_pin.sym} 700 760 0 0 {name=l103 lab=gnd}
T {10 x 225 um, 2.5 Mohm: 0.5 V} 660 798 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 760 0 0 {name=R2 L=225 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 730 0 1 {name=l104 lab=r1}
C {devices/lab_pin.sym} 980 790 0 1 {name=l105 lab=r2}
C {devices/lab_pin.sym} 960 760 0 0 {name=l106 lab=gnd}
T {10 x 225 um, 2.5 Mohm: 0.5 V} 920 798 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 760 0 0 {name=R3 L=225 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 730 0 1 {name=l107 lab=r2}
C {devices/lab_pin.sym} 1240 790 0 1 {name=l108 lab=r3}
C {devices/lab_pin.sym} 1220 760 0 0 {name=l109 lab=gnd}
T {10 x 225 um, 2.5 Mohm: 0.5 V} 1180 798 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 760 0 0 {name=R4 L=225 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 730 0 1 {name=l110 lab=r3}
C {devices/lab_pin.sym} 1500 790 0 1 {name=l111 lab=r4}
C {devices/lab_pin.sym} 1480 760 0 0 {name=l112 lab=gnd}
T {10 x 225 um, 2.5 Mohm: 0.5 V} 1440 798 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 760 0 0 {name=R5 L=225 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 730 0 1 {name=l113 lab=r4}
C {devices/lab_pin.sym} 1760 790 0 1 {name=l114 lab=r5}
C {devices/lab_pin.sym} 1740 760 0 0 {name=l115 lab=gnd}
T {10 x 225 um, 2.5 Mohm: 0.5 V} 1700 798 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2020 760 0 0 {name=R6 L=225 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l116 lab=r5}
C {devices/lab_pin.sym} 2020 790 0 1 {name=l117 lab=r6}
C {devices/lab_pin.sym} 2000 760 0 0 {name=l118 lab=gnd}
T {10 x 225 um, 2.5 Mohm: 0.5 V} 1960 798 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 900 0 0 {name=R7 L=225 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 870 0 1 {name=l119 lab=r6}
C {devices/lab_pin.sym} 200 930 0 1 {name=l120 lab=r7}
C {devices/lab_pin.sym} 180 900 0 0 {name=l121 lab=gnd}
T {10 x 225 um, 2.5 Mohm: 0.5 V} 140 938 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 900 0 0 {name=R8 L=225 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 870 0 1 {name=l122 lab=r7}
C {devices/lab_pin.sym} 460 930 0 1 {name=l123 lab=r8}
C {devices/lab_pin.sym} 440 900 0 0 {name=l124 lab=gnd}
T {10 x 225 um, 2.5 Mohm: 0.5 V} 400 938 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 900 0 0 {name=R9 L=225 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 870 0 1 {name=l125 lab=r8}
C {devices/lab_pin.sym} 720 930 0 1 {name=l126 lab=r9}
C {devices/lab_pin.sym} 700 900 0 0 {name=l127 lab=gnd}
T {10 x 225 um, 2.5 Mohm: 0.5 V} 660 938 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 900 0 0 {name=R10 L=225 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 870 0 1 {name=l128 lab=r9}
C {devices/lab_pin.sym} 980 930 0 1 {name=l129 lab=vth}
C {devices/lab_pin.sym} 960 900 0 0 {name=l130 lab=gnd}
T {10 x 225 um, 2.5 Mohm: 0.5 V} 920 938 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 900 0 0 {name=C3 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 870 0 1 {name=l131 lab=vth}
C {devices/lab_pin.sym} 1240 930 0 1 {name=l132 lab=vdd18}
T {soaks kickback from the input pair} 1180 938 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 900 0 0 {name=C1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 870 0 1 {name=l133 lab=ct}
C {devices/lab_pin.sym} 1500 930 0 1 {name=l134 lab=vdd18}
T {CT near 1.9 pF: code 0 at 18.3 us} 1440 938 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 900 0 0 {name=M22 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 930 0 1 {name=l135 lab=ct}
C {devices/lab_pin.sym} 1780 870 0 1 {name=l136 lab=vdd18}
C {devices/lab_pin.sym} 1780 900 0 1 {name=l137 lab=vdd18}
C {devices/lab_pin.sym} 1740 900 0 0 {name=l138 lab=rstb}
T {reset 0.5 V within 20 ns} 1700 938 0 0 0.2 0.2 {}
T {Comparator} 140 980 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1040 0 0 {name=M23 W=50 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l139 lab=tail}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l140 lab=gnd}
C {devices/lab_pin.sym} 220 1040 0 1 {name=l141 lab=gnd}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l142 lab=ncb}
T {tail 1 uA for a short delay} 140 1078 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1040 0 0 {name=M24 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 1010 0 1 {name=l143 lab=d1}
C {devices/lab_pin.sym} 480 1070 0 1 {name=l144 lab=tail}
C {devices/lab_pin.sym} 480 1040 0 1 {name=l145 lab=gnd}
C {devices/lab_pin.sym} 440 1040 0 0 {name=l146 lab=ct}
T {input pair} 400 1078 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1040 0 0 {name=M25 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1010 0 1 {name=l147 lab=o1}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l148 lab=tail}
C {devices/lab_pin.sym} 740 1040 0 1 {name=l149 lab=gnd}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l150 lab=vth}
T {input pair} 660 1078 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1040 0 0 {name=M26 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 1070 0 1 {name=l151 lab=d1}
C {devices/lab_pin.sym} 1000 1010 0 1 {name=l152 lab=vdd18}
C {devices/lab_pin.sym} 1000 1040 0 1 {name=l153 lab=vdd18}
C {devices/lab_pin.sym} 960 1040 0 0 {name=l154 lab=d1}
T {mirror load} 920 1078 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1040 0 0 {name=M27 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 1070 0 1 {name=l155 lab=o1}
C {devices/lab_pin.sym} 1260 1010 0 1 {name=l156 lab=vdd18}
C {devices/lab_pin.sym} 1260 1040 0 1 {name=l157 lab=vdd18}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l158 lab=d1}
T {mirror load} 1180 1078 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1040 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l159 lab=o1}
C {devices/lab_pin.sym} 1520 1010 0 1 {name=l160 lab=vdd18}
C {devices/lab_pin.sym} 1520 1040 0 1 {name=l161 lab=vdd18}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l162 lab=run}
T {parks o1 high when idle} 1440 1078 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1040 0 0 {name=M29 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 1070 0 1 {name=l163 lab=o2}
C {devices/lab_pin.sym} 1780 1010 0 1 {name=l164 lab=vdd18}
C {devices/lab_pin.sym} 1780 1040 0 1 {name=l165 lab=vdd18}
C {devices/lab_pin.sym} 1740 1040 0 0 {name=l166 lab=o1}
T {as M27: o2 stays low at balance} 1700 1078 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1040 0 0 {name=M30 W=50 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2040 1010 0 1 {name=l167 lab=o2}
C {devices/lab_pin.sym} 2040 1070 0 1 {name=l168 lab=gnd}
C {devices/lab_pin.sym} 2040 1040 0 1 {name=l169 lab=gnd}
C {devices/lab_pin.sym} 2000 1040 0 0 {name=l170 lab=ncb}
T {as the tail, so equal inputs read not crossed} 1960 1078 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1180 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1150 0 1 {name=l171 lab=o2}
C {devices/lab_pin.sym} 220 1210 0 1 {name=l172 lab=gnd}
C {devices/lab_pin.sym} 220 1180 0 1 {name=l173 lab=gnd}
C {devices/lab_pin.sym} 180 1180 0 0 {name=l174 lab=runb}
T {parks o2 low when idle} 140 1218 0 0 0.2 0.2 {}
T {Tick latch and dead time} 140 1260 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 1320 0 0 {name=M32 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1350 0 1 {name=l175 lab=cmpb}
C {devices/lab_pin.sym} 220 1290 0 1 {name=l176 lab=vdd18}
C {devices/lab_pin.sym} 220 1320 0 1 {name=l177 lab=vdd18}
C {devices/lab_pin.sym} 180 1320 0 0 {name=l178 lab=o2}
T {logic} 140 1358 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1320 0 0 {name=M33 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 1290 0 1 {name=l179 lab=cmpb}
C {devices/lab_pin.sym} 480 1350 0 1 {name=l180 lab=gnd}
C {devices/lab_pin.sym} 480 1320 0 1 {name=l181 lab=gnd}
C {devices/lab_pin.sym} 440 1320 0 0 {name=l182 lab=o2}
T {logic} 400 1358 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 1320 0 0 {name=M34 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1350 0 1 {name=l183 lab=cmp}
C {devices/lab_pin.sym} 740 1290 0 1 {name=l184 lab=vdd18}
C {devices/lab_pin.sym} 740 1320 0 1 {name=l185 lab=vdd18}
C {devices/lab_pin.sym} 700 1320 0 0 {name=l186 lab=cmpb}
T {logic} 660 1358 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1320 0 0 {name=M35 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 1290 0 1 {name=l187 lab=cmp}
C {devices/lab_pin.sym} 1000 1350 0 1 {name=l188 lab=gnd}
C {devices/lab_pin.sym} 1000 1320 0 1 {name=l189 lab=gnd}
C {devices/lab_pin.sym} 960 1320 0 0 {name=l190 lab=cmpb}
T {logic} 920 1358 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 1320 0 0 {name=M36 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 1350 0 1 {name=l191 lab=runb}
C {devices/lab_pin.sym} 1260 1290 0 1 {name=l192 lab=vdd18}
C {devices/lab_pin.sym} 1260 1320 0 1 {name=l193 lab=vdd18}
C {devices/lab_pin.sym} 1220 1320 0 0 {name=l194 lab=run}
T {logic} 1180 1358 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1320 0 0 {name=M37 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1290 0 1 {name=l195 lab=runb}
C {devices/lab_pin.sym} 1520 1350 0 1 {name=l196 lab=gnd}
C {devices/lab_pin.sym} 1520 1320 0 1 {name=l197 lab=gnd}
C {devices/lab_pin.sym} 1480 1320 0 0 {name=l198 lab=run}
T {logic} 1440 1358 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1760 1320 0 0 {name=M38 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 1350 0 1 {name=l199 lab=q_s1}
C {devices/lab_pin.sym} 1780 1290 0 1 {name=l200 lab=vdd18}
C {devices/lab_pin.sym} 1780 1320 0 1 {name=l201 lab=vdd18}
C {devices/lab_pin.sym} 1740 1320 0 0 {name=l202 lab=dly}
T {latch, 3-high stack} 1700 1358 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2020 1320 0 0 {name=M39 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2040 1350 0 1 {name=l203 lab=q_s2}
C {devices/lab_pin.sym} 2040 1290 0 1 {name=l204 lab=q_s1}
C {devices/lab_pin.sym} 2040 1320 0 1 {name=l205 lab=vdd18}
C {devices/lab_pin.sym} 2000 1320 0 0 {name=l206 lab=runb}
T {latch, 3-high stack} 1960 1358 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 1460 0 0 {name=M40 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1490 0 1 {name=l207 lab=q}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l208 lab=q_s2}
C {devices/lab_pin.sym} 220 1460 0 1 {name=l209 lab=vdd18}
C {devices/lab_pin.sym} 180 1460 0 0 {name=l210 lab=qb}
T {latch, 3-high stack} 140 1498 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1460 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 1430 0 1 {name=l211 lab=q}
C {devices/lab_pin.sym} 480 1490 0 1 {name=l212 lab=gnd}
C {devices/lab_pin.sym} 480 1460 0 1 {name=l213 lab=gnd}
C {devices/lab_pin.sym} 440 1460 0 0 {name=l214 lab=dly}
T {latch} 400 1498 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1460 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1430 0 1 {name=l215 lab=q}
C {devices/lab_pin.sym} 740 1490 0 1 {name=l216 lab=gnd}
C {devices/lab_pin.sym} 740 1460 0 1 {name=l217 lab=gnd}
C {devices/lab_pin.sym} 700 1460 0 0 {name=l218 lab=runb}
T {latch} 660 1498 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1460 0 0 {name=M43 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 1430 0 1 {name=l219 lab=q}
C {devices/lab_pin.sym} 1000 1490 0 1 {name=l220 lab=gnd}
C {devices/lab_pin.sym} 1000 1460 0 1 {name=l221 lab=gnd}
C {devices/lab_pin.sym} 960 1460 0 0 {name=l222 lab=qb}
T {latch} 920 1498 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 1460 0 0 {name=M44 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 1490 0 1 {name=l223 lab=qb_s}
C {devices/lab_pin.sym} 1260 1430 0 1 {name=l224 lab=vdd18}
C {devices/lab_pin.sym} 1260 1460 0 1 {name=l225 lab=vdd18}
C {devices/lab_pin.sym} 1220 1460 0 0 {name=l226 lab=cmp}
T {latch} 1180 1498 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 1460 0 0 {name=M45 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1490 0 1 {name=l227 lab=qb}
C {devices/lab_pin.sym} 1520 1430 0 1 {name=l228 lab=qb_s}
C {devices/lab_pin.sym} 1520 1460 0 1 {name=l229 lab=vdd18}
C {devices/lab_pin.sym} 1480 1460 0 0 {name=l230 lab=q}
T {latch} 1440 1498 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1460 0 0 {name=M46 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 1430 0 1 {name=l231 lab=qb}
C {devices/lab_pin.sym} 1780 1490 0 1 {name=l232 lab=gnd}
C {devices/lab_pin.sym} 1780 1460 0 1 {name=l233 lab=gnd}
C {devices/lab_pin.sym} 1740 1460 0 0 {name=l234 lab=cmp}
T {latch} 1700 1498 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1460 0 0 {name=M47 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2040 1430 0 1 {name=l235 lab=qb}
C {devices/lab_pin.sym} 2040 1490 0 1 {name=l236 lab=gnd}
C {devices/lab_pin.sym} 2040 1460 0 1 {name=l237 lab=gnd}
C {devices/lab_pin.sym} 2000 1460 0 0 {name=l238 lab=q}
T {latch} 1960 1498 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 1600 0 0 {name=M48 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1630 0 1 {name=l239 lab=rstb_s}
C {devices/lab_pin.sym} 220 1570 0 1 {name=l240 lab=vdd18}
C {devices/lab_pin.sym} 220 1600 0 1 {name=l241 lab=vdd18}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l242 lab=tick}
T {reset from tick: CT holds until the latch has resolved} 140 1638 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 1600 0 0 {name=M49 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 1630 0 1 {name=l243 lab=rstb}
C {devices/lab_pin.sym} 480 1570 0 1 {name=l244 lab=rstb_s}
C {devices/lab_pin.sym} 480 1600 0 1 {name=l245 lab=vdd18}
C {devices/lab_pin.sym} 440 1600 0 0 {name=l246 lab=runb}
T {reset gate} 400 1638 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1600 0 0 {name=M50 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1570 0 1 {name=l247 lab=rstb}
C {devices/lab_pin.sym} 740 1630 0 1 {name=l248 lab=gnd}
C {devices/lab_pin.sym} 740 1600 0 1 {name=l249 lab=gnd}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l250 lab=tick}
T {reset gate} 660 1638 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1600 0 0 {name=M51 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 1570 0 1 {name=l251 lab=rstb}
C {devices/lab_pin.sym} 1000 1630 0 1 {name=l252 lab=gnd}
C {devices/lab_pin.sym} 1000 1600 0 1 {name=l253 lab=gnd}
C {devices/lab_pin.sym} 960 1600 0 0 {name=l254 lab=runb}
T {reset gate} 920 1638 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 1600 0 0 {name=M52 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 1630 0 1 {name=l255 lab=tickb}
C {devices/lab_pin.sym} 1260 1570 0 1 {name=l256 lab=vdd18}
C {devices/lab_pin.sym} 1260 1600 0 1 {name=l257 lab=vdd18}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l258 lab=q}
T {logic} 1180 1638 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1600 0 0 {name=M53 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1570 0 1 {name=l259 lab=tickb}
C {devices/lab_pin.sym} 1520 1630 0 1 {name=l260 lab=gnd}
C {devices/lab_pin.sym} 1520 1600 0 1 {name=l261 lab=gnd}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l262 lab=q}
T {logic} 1440 1638 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1760 1600 0 0 {name=M54 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 1630 0 1 {name=l263 lab=tick}
C {devices/lab_pin.sym} 1780 1570 0 1 {name=l264 lab=vdd18}
C {devices/lab_pin.sym} 1780 1600 0 1 {name=l265 lab=vdd18}
C {devices/lab_pin.sym} 1740 1600 0 0 {name=l266 lab=tickb}
T {drives the logic buffer} 1700 1638 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1600 0 0 {name=M55 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2040 1570 0 1 {name=l267 lab=tick}
C {devices/lab_pin.sym} 2040 1630 0 1 {name=l268 lab=gnd}
C {devices/lab_pin.sym} 2040 1600 0 1 {name=l269 lab=gnd}
C {devices/lab_pin.sym} 2000 1600 0 0 {name=l270 lab=tickb}
T {drives the logic buffer} 1960 1638 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1740 0 0 {name=R11 L=115 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1710 0 1 {name=l271 lab=tick}
C {devices/lab_pin.sym} 200 1770 0 1 {name=l272 lab=dl}
C {devices/lab_pin.sym} 180 1740 0 0 {name=l273 lab=gnd}
T {dead time RC near 130 ns} 140 1778 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1740 0 0 {name=C2 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1710 0 1 {name=l274 lab=dl}
C {devices/lab_pin.sym} 460 1770 0 1 {name=l275 lab=gnd}
T {dead time RC near 130 ns} 400 1778 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 1740 0 0 {name=M56 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1770 0 1 {name=l276 lab=st_p}
C {devices/lab_pin.sym} 740 1710 0 1 {name=l277 lab=vdd18}
C {devices/lab_pin.sym} 740 1740 0 1 {name=l278 lab=vdd18}
C {devices/lab_pin.sym} 700 1740 0 0 {name=l279 lab=dl}
T {Schmitt} 660 1778 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 980 1740 0 0 {name=M57 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 1770 0 1 {name=l280 lab=dlb}
C {devices/lab_pin.sym} 1000 1710 0 1 {name=l281 lab=st_p}
C {devices/lab_pin.sym} 1000 1740 0 1 {name=l282 lab=vdd18}
C {devices/lab_pin.sym} 960 1740 0 0 {name=l283 lab=dl}
T {Schmitt} 920 1778 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1740 0 0 {name=M64 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 1710 0 1 {name=l284 lab=dlb}
C {devices/lab_pin.sym} 1260 1770 0 1 {name=l285 lab=st_n}
C {devices/lab_pin.sym} 1260 1740 0 1 {name=l286 lab=gnd}
C {devices/lab_pin.sym} 1220 1740 0 0 {name=l287 lab=dl}
T {Schmitt} 1180 1778 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1740 0 0 {name=M65 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1710 0 1 {name=l288 lab=st_n}
C {devices/lab_pin.sym} 1520 1770 0 1 {name=l289 lab=gnd}
C {devices/lab_pin.sym} 1520 1740 0 1 {name=l290 lab=gnd}
C {devices/lab_pin.sym} 1480 1740 0 0 {name=l291 lab=dl}
T {Schmitt} 1440 1778 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1760 1740 0 0 {name=M66 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 1770 0 1 {name=l292 lab=gnd}
C {devices/lab_pin.sym} 1780 1710 0 1 {name=l293 lab=st_p}
C {devices/lab_pin.sym} 1780 1740 0 1 {name=l294 lab=vdd18}
C {devices/lab_pin.sym} 1740 1740 0 0 {name=l295 lab=dlb}
T {hysteresis} 1700 1778 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1740 0 0 {name=M67 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2040 1710 0 1 {name=l296 lab=vdd18}
C {devices/lab_pin.sym} 2040 1770 0 1 {name=l297 lab=st_n}
C {devices/lab_pin.sym} 2040 1740 0 1 {name=l298 lab=gnd}
C {devices/lab_pin.sym} 2000 1740 0 0 {name=l299 lab=dlb}
T {hysteresis} 1960 1778 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 1880 0 0 {name=M58 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1910 0 1 {name=l300 lab=dly}
C {devices/lab_pin.sym} 220 1850 0 1 {name=l301 lab=vdd18}
C {devices/lab_pin.sym} 220 1880 0 1 {name=l302 lab=vdd18}
C {devices/lab_pin.sym} 180 1880 0 0 {name=l303 lab=dlb}
T {logic} 140 1918 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1880 0 0 {name=M59 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 1850 0 1 {name=l304 lab=dly}
C {devices/lab_pin.sym} 480 1910 0 1 {name=l305 lab=gnd}
C {devices/lab_pin.sym} 480 1880 0 1 {name=l306 lab=gnd}
C {devices/lab_pin.sym} 440 1880 0 0 {name=l307 lab=dlb}
T {logic} 400 1918 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2020 0 0 {name=C4 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1990 0 1 {name=l400 lab=q}
C {devices/lab_pin.sym} 200 2050 0 1 {name=l401 lab=gnd}
T {50 fF: a flip's droop of vdd18 strands charge} 140 2058 0 0 0.2 0.2 {}
T {in the pull-up stacks, which can set q} 140 2078 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 2020 0 0 {name=C5 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1990 0 1 {name=l402 lab=qb}
C {devices/lab_pin.sym} 460 2050 0 1 {name=l403 lab=gnd}
T {the same on qb} 400 2058 0 0 0.2 0.2 {}
