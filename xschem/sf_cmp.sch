v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
sf_cmp.sch
Self-biased common-gate rectifier comparator
------------------------------------------------------------} -400 -500 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=vs}
C {devices/iopin.sym} -400 -350 0 0 {name=p2 lab=gnd}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=vin}
C {devices/opin.sym} -400 -290 0 0 {name=p4 lab=gate}
T {bias loop} 20 -400 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -300 0 0 {name=M1 W=2 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l1 lab=vs}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l2 lab=pb}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l3 lab=pb}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l4 lab=vs}
T {loop diode, long for weak inversion} 180 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -300 0 0 {name=M2 W=2 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -330 0 1 {name=l5 lab=vs}
C {devices/lab_pin.sym} 540 -300 0 0 {name=l6 lab=pb}
C {devices/lab_pin.sym} 580 -270 0 1 {name=l7 lab=nb}
C {devices/lab_pin.sym} 580 -300 0 1 {name=l8 lab=vs}
T {loop mirror, equal to M1} 640 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 -300 0 0 {name=M3 W=5 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1040 -330 0 1 {name=l9 lab=nb}
C {devices/lab_pin.sym} 1000 -300 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} 1040 -270 0 1 {name=l11 lab=gnd}
C {devices/lab_pin.sym} 1040 -300 0 1 {name=l12 lab=gnd}
T {loop diode, same W/L as M7} 1100 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 -300 0 0 {name=M4 W=10 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1500 -330 0 1 {name=l13 lab=pb}
C {devices/lab_pin.sym} 1460 -300 0 0 {name=l14 lab=nb}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l15 lab=rs}
C {devices/lab_pin.sym} 1500 -300 0 1 {name=l16 lab=gnd}
T {twice M3, so R1 sets the current} 1560 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -80 0 0 {name=R1 L=3800 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -110 0 1 {name=l17 lab=rs}
C {devices/lab_pin.sym} 100 -50 0 1 {name=l18 lab=gnd}
C {devices/lab_pin.sym} 80 -80 0 0 {name=l19 lab=gnd}
T {4.2 Mohm, about 8 nA a branch} 180 -120 0 0 0.25 0.25 {}
T {common-gate pair} 20 40 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 140 0 0 {name=M5 W=20 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 110 0 1 {name=l20 lab=vs}
C {devices/lab_pin.sym} 80 140 0 0 {name=l21 lab=pg}
C {devices/lab_pin.sym} 120 170 0 1 {name=l22 lab=pg}
C {devices/lab_pin.sym} 120 140 0 1 {name=l23 lab=vs}
T {reference side, large area for a 0.3 mV sigma} 180 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 140 0 0 {name=M6 W=20 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 110 0 1 {name=l24 lab=vin}
C {devices/lab_pin.sym} 540 140 0 0 {name=l25 lab=pg}
C {devices/lab_pin.sym} 580 170 0 1 {name=l26 lab=x}
C {devices/lab_pin.sym} 580 140 0 1 {name=l27 lab=vs}
T {input side, matched to M5} 640 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 140 0 0 {name=M7 W=10 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1040 110 0 1 {name=l28 lab=pg}
C {devices/lab_pin.sym} 1000 140 0 0 {name=l29 lab=nb}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l30 lab=gnd}
C {devices/lab_pin.sym} 1040 140 0 1 {name=l31 lab=gnd}
T {reference sink, matched to M8} 1100 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 140 0 0 {name=M8 W=12.5 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1500 110 0 1 {name=l32 lab=x}
C {devices/lab_pin.sym} 1460 140 0 0 {name=l33 lab=nb}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l34 lab=gnd}
C {devices/lab_pin.sym} 1500 140 0 1 {name=l35 lab=gnd}
T {1.25 times M7, turn-off about +5 mV} 1560 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 360 0 0 {name=M9 W=8 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 330 0 1 {name=l36 lab=hy}
C {devices/lab_pin.sym} 80 360 0 0 {name=l37 lab=nb}
C {devices/lab_pin.sym} 120 390 0 1 {name=l38 lab=gnd}
C {devices/lab_pin.sym} 120 360 0 1 {name=l39 lab=gnd}
T {extra sink while off, turn-on about +60 mV} 180 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 360 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 330 0 1 {name=l40 lab=x}
C {devices/lab_pin.sym} 540 360 0 0 {name=l41 lab=s}
C {devices/lab_pin.sym} 580 390 0 1 {name=l42 lab=hy}
C {devices/lab_pin.sym} 580 360 0 1 {name=l43 lab=gnd}
T {hysteresis switch, off as soon as s falls} 640 320 0 0 0.25 0.25 {}
T {start-up} 20 480 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 580 0 0 {name=M11 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 550 0 1 {name=l44 lab=vs}
C {devices/lab_pin.sym} 80 580 0 0 {name=l45 lab=st}
C {devices/lab_pin.sym} 120 610 0 1 {name=l46 lab=nb}
C {devices/lab_pin.sym} 120 580 0 1 {name=l47 lab=vs}
T {kick into M3 while st is low} 180 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 580 0 0 {name=M12 W=0.42 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 550 0 1 {name=l48 lab=vs}
C {devices/lab_pin.sym} 540 580 0 0 {name=l49 lab=pb}
C {devices/lab_pin.sym} 580 610 0 1 {name=l50 lab=st}
C {devices/lab_pin.sym} 580 580 0 1 {name=l51 lab=vs}
T {bias copy lifts st, then M11 is off} 640 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 580 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 550 0 1 {name=l52 lab=st}
C {devices/lab_pin.sym} 1020 610 0 1 {name=l53 lab=gnd}
T {200 fF holds st low through a 10 us ramp} 1100 540 0 0 0.25 0.25 {}
T {Schmitt inverter} 20 700 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 800 0 0 {name=M13 W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 770 0 1 {name=l54 lab=vs}
C {devices/lab_pin.sym} 80 800 0 0 {name=l55 lab=x}
C {devices/lab_pin.sym} 120 830 0 1 {name=l56 lab=sp}
C {devices/lab_pin.sym} 120 800 0 1 {name=l57 lab=vs}
T {trips soon after x leaves ground} 180 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 800 0 0 {name=M14 W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 770 0 1 {name=l58 lab=sp}
C {devices/lab_pin.sym} 540 800 0 0 {name=l59 lab=x}
C {devices/lab_pin.sym} 580 830 0 1 {name=l60 lab=s}
C {devices/lab_pin.sym} 580 800 0 1 {name=l61 lab=vs}
T {series pull-up} 640 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 800 0 0 {name=M15 W=0.42 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1040 770 0 1 {name=l62 lab=sp}
C {devices/lab_pin.sym} 1000 800 0 0 {name=l63 lab=s}
C {devices/lab_pin.sym} 1040 830 0 1 {name=l64 lab=gnd}
C {devices/lab_pin.sym} 1040 800 0 1 {name=l65 lab=vs}
T {feedback lowers the falling threshold} 1100 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 800 0 0 {name=M16 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1500 770 0 1 {name=l66 lab=sn}
C {devices/lab_pin.sym} 1460 800 0 0 {name=l67 lab=x}
C {devices/lab_pin.sym} 1500 830 0 1 {name=l68 lab=gnd}
C {devices/lab_pin.sym} 1500 800 0 1 {name=l69 lab=gnd}
T {long, limits crowbar current} 1560 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 1020 0 0 {name=M17 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 990 0 1 {name=l70 lab=s}
C {devices/lab_pin.sym} 80 1020 0 0 {name=l71 lab=x}
C {devices/lab_pin.sym} 120 1050 0 1 {name=l72 lab=sn}
C {devices/lab_pin.sym} 120 1020 0 1 {name=l73 lab=gnd}
T {long, limits crowbar current} 180 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 1020 0 0 {name=M18 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 990 0 1 {name=l74 lab=vs}
C {devices/lab_pin.sym} 540 1020 0 0 {name=l75 lab=s}
C {devices/lab_pin.sym} 580 1050 0 1 {name=l76 lab=sn}
C {devices/lab_pin.sym} 580 1020 0 1 {name=l77 lab=gnd}
T {feedback raises the rising threshold} 640 980 0 0 0.25 0.25 {}
T {gate driver} 20 1140 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 1240 0 0 {name=M19 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 1210 0 1 {name=l78 lab=vs}
C {devices/lab_pin.sym} 80 1240 0 0 {name=l79 lab=s}
C {devices/lab_pin.sym} 120 1270 0 1 {name=l80 lab=sb}
C {devices/lab_pin.sym} 120 1240 0 1 {name=l81 lab=vs}
T {buffer inverter, small load on s} 180 1200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 1240 0 0 {name=M20 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 1210 0 1 {name=l82 lab=sb}
C {devices/lab_pin.sym} 540 1240 0 0 {name=l83 lab=s}
C {devices/lab_pin.sym} 580 1270 0 1 {name=l84 lab=gnd}
C {devices/lab_pin.sym} 580 1240 0 1 {name=l85 lab=gnd}
T {buffer inverter} 640 1200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 1240 0 0 {name=M21 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1040 1210 0 1 {name=l86 lab=vs}
C {devices/lab_pin.sym} 1000 1240 0 0 {name=l87 lab=sb}
C {devices/lab_pin.sym} 1040 1270 0 1 {name=l88 lab=gate}
C {devices/lab_pin.sym} 1040 1240 0 1 {name=l89 lab=vs}
T {gate driver, about 60 fF in 10 ns} 1100 1200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 1240 0 0 {name=M22 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1500 1210 0 1 {name=l90 lab=gate}
C {devices/lab_pin.sym} 1460 1240 0 0 {name=l91 lab=sb}
C {devices/lab_pin.sym} 1500 1270 0 1 {name=l92 lab=gnd}
C {devices/lab_pin.sym} 1500 1240 0 1 {name=l93 lab=gnd}
T {gate driver, turn-on edge} 1560 1200 0 0 0.25 0.25 {}
