v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
sf_rescmp.sch
Residual current sign comparator
------------------------------------------------------------} -200 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -250 0 0 {name=p1 lab=vs}
C {devices/iopin.sym} -200 -230 0 0 {name=p2 lab=vdd18}
C {devices/iopin.sym} -200 -210 0 0 {name=p3 lab=gnd}
C {devices/iopin.sym} -200 -190 0 0 {name=p4 lab=ib_res}
C {devices/ipin.sym} -200 -170 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -200 -150 0 0 {name=p6 lab=inp}
C {devices/ipin.sym} -200 -130 0 0 {name=p7 lab=inn}
C {devices/opin.sym} -200 -110 0 0 {name=p8 lab=res}
T {Bias} 140 140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 lab=enb}
C {devices/lab_pin.sym} 220 230 0 1 {name=l2 lab=gnd}
C {devices/lab_pin.sym} 220 200 0 1 {name=l3 lab=gnd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l4 lab=en}
T {enable inverter} 140 238 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 200 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 230 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} 480 170 0 1 {name=l6 lab=vdd18}
C {devices/lab_pin.sym} 480 200 0 1 {name=l7 lab=vdd18}
C {devices/lab_pin.sym} 440 200 0 0 {name=l8 lab=en}
T {enable inverter} 400 238 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 200 0 0 {name=M3 W=2 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 230 0 1 {name=l9 lab=ib_res}
C {devices/lab_pin.sym} 740 170 0 1 {name=l10 lab=vs}
C {devices/lab_pin.sym} 740 200 0 1 {name=l11 lab=vs}
C {devices/lab_pin.sym} 700 200 0 0 {name=l12 lab=ib_res}
T {reference input, 10 nA} 660 238 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 200 0 0 {name=M4 W=2 L=4 nf=1 mult=20 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l13 lab=feed}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l14 lab=vs}
C {devices/lab_pin.sym} 1000 200 0 1 {name=l15 lab=vs}
C {devices/lab_pin.sym} 960 200 0 0 {name=l16 lab=ib_res}
T {x20 feeder, 200 nA} 920 238 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 200 0 0 {name=M35 W=2 L=4 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l17 lab=en_vs_b}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l18 lab=vs}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l19 lab=vs}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l20 lab=ib_res}
T {20 nA pull-up, flows only while en is high} 1180 238 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 200 0 0 {name=M36 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l21 lab=en_vs_b}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l22 lab=gnd}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l23 lab=gnd}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l24 lab=en}
T {en shifted up to VS, inverted} 1440 238 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 200 0 0 {name=M5 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 230 0 1 {name=l25 lab=nbias}
C {devices/lab_pin.sym} 1780 170 0 1 {name=l26 lab=feed}
C {devices/lab_pin.sym} 1780 200 0 1 {name=l27 lab=vs}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l28 lab=en_vs_b}
T {feeder off between flips, full drive at VS 2 V} 1700 238 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 200 0 0 {name=M6 W=1 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2040 170 0 1 {name=l29 lab=nbias}
C {devices/lab_pin.sym} 2040 230 0 1 {name=l30 lab=gnd}
C {devices/lab_pin.sym} 2040 200 0 1 {name=l31 lab=gnd}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l32 lab=nbias}
T {200 nA diode} 1960 238 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 340 0 0 {name=M7 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 310 0 1 {name=l33 lab=nbias}
C {devices/lab_pin.sym} 220 370 0 1 {name=l34 lab=gnd}
C {devices/lab_pin.sym} 220 340 0 1 {name=l35 lab=gnd}
C {devices/lab_pin.sym} 180 340 0 0 {name=l36 lab=enb}
T {holds the mirror off} 140 378 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 340 0 0 {name=M8 W=1 L=4 nf=1 mult=5 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 310 0 1 {name=l37 lab=pbias}
C {devices/lab_pin.sym} 480 370 0 1 {name=l38 lab=gnd}
C {devices/lab_pin.sym} 480 340 0 1 {name=l39 lab=gnd}
C {devices/lab_pin.sym} 440 340 0 0 {name=l40 lab=nbias}
T {x5 into the VS-side diode} 400 378 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 340 0 0 {name=M9 W=4.0 L=8.0 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 370 0 1 {name=l41 lab=pbias}
C {devices/lab_pin.sym} 740 310 0 1 {name=l42 lab=vs}
C {devices/lab_pin.sym} 740 340 0 1 {name=l43 lab=vs}
C {devices/lab_pin.sym} 700 340 0 0 {name=l44 lab=pbias}
T {1 uA diode on VS} 660 378 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 340 0 0 {name=M26 W=1 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 310 0 1 {name=l45 lab=pcas}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l46 lab=gnd}
C {devices/lab_pin.sym} 1000 340 0 1 {name=l47 lab=gnd}
C {devices/lab_pin.sym} 960 340 0 0 {name=l48 lab=nbias}
T {200 nA for the cascode bias} 920 378 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 340 0 0 {name=M27 W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l49 lab=pcas_m}
C {devices/lab_pin.sym} 1260 310 0 1 {name=l50 lab=vs}
C {devices/lab_pin.sym} 1260 340 0 1 {name=l51 lab=vs}
C {devices/lab_pin.sym} 1220 340 0 0 {name=l52 lab=pcas_m}
T {two diodes: cascode gate near VS - 2 V} 1180 378 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 340 0 0 {name=M28 W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l53 lab=pcas}
C {devices/lab_pin.sym} 1520 310 0 1 {name=l54 lab=pcas_m}
C {devices/lab_pin.sym} 1520 340 0 1 {name=l55 lab=vs}
C {devices/lab_pin.sym} 1480 340 0 0 {name=l56 lab=pcas}
T {two diodes: cascode gate near VS - 2 V} 1440 378 0 0 0.2 0.2 {}
T {Common-gate input pair} 140 420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 480 0 0 {name=M10 W=4.0 L=8.0 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 510 0 1 {name=l57 lab=g2}
C {devices/lab_pin.sym} 220 450 0 1 {name=l58 lab=vs}
C {devices/lab_pin.sym} 220 480 0 1 {name=l59 lab=vs}
C {devices/lab_pin.sym} 180 480 0 0 {name=l60 lab=pbias}
T {1 uA into the diode side} 140 518 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 480 0 0 {name=M11 W=20 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 450 0 1 {name=l61 lab=vg}
C {devices/lab_pin.sym} 480 510 0 1 {name=l62 lab=inp}
C {devices/lab_pin.sym} 480 480 0 1 {name=l63 lab=inp}
C {devices/lab_pin.sym} 440 480 0 0 {name=l64 lab=vg}
T {large area for offset, weak inversion} 400 518 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 720 480 0 0 {name=M33 W=4.0 L=1 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 450 0 1 {name=l65 lab=g2}
C {devices/lab_pin.sym} 740 510 0 1 {name=l66 lab=vg}
C {devices/lab_pin.sym} 740 480 0 1 {name=l67 lab=gnd}
C {devices/lab_pin.sym} 700 480 0 0 {name=l68 lab=g2}
T {native: lifts the cascode gate a little above vg} 660 518 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 980 480 0 0 {name=M34 W=4.0 L=1 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 450 0 1 {name=l69 lab=x}
C {devices/lab_pin.sym} 1000 510 0 1 {name=l70 lab=x2}
C {devices/lab_pin.sym} 1000 480 0 1 {name=l71 lab=gnd}
C {devices/lab_pin.sym} 960 480 0 0 {name=l72 lab=g2}
T {cascode: M12 drain sits at vg, as M11 drain} 920 518 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 480 0 0 {name=M12 W=20 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 450 0 1 {name=l73 lab=x2}
C {devices/lab_pin.sym} 1260 510 0 1 {name=l74 lab=inn}
C {devices/lab_pin.sym} 1260 480 0 1 {name=l75 lab=inn}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l76 lab=vg}
T {large area for offset, weak inversion} 1180 518 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 480 0 0 {name=M13 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l77 lab=vg}
C {devices/lab_pin.sym} 1520 510 0 1 {name=l78 lab=gnd}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l79 lab=gnd}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l80 lab=enb}
T {keeps both inputs off when idle} 1440 518 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 480 0 0 {name=M14 W=2.0 L=2 nf=1 mult=4 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 510 0 1 {name=l81 lab=x}
C {devices/lab_pin.sym} 1780 450 0 1 {name=l82 lab=vs}
C {devices/lab_pin.sym} 1780 480 0 1 {name=l83 lab=vs}
C {devices/lab_pin.sym} 1740 480 0 0 {name=l84 lab=x}
T {x node kept light for speed} 1700 518 0 0 0.2 0.2 {}
T {Current compare and down-shift} 140 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 620 0 0 {name=M15 W=2.0 L=2 nf=1 mult=8 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 650 0 1 {name=l85 lab=y_p}
C {devices/lab_pin.sym} 220 590 0 1 {name=l86 lab=vs}
C {devices/lab_pin.sym} 220 620 0 1 {name=l87 lab=vs}
C {devices/lab_pin.sym} 180 620 0 0 {name=l88 lab=x}
T {M14 x2: 2 uA for speed} 140 658 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 620 0 0 {name=M24 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 650 0 1 {name=l89 lab=y}
C {devices/lab_pin.sym} 480 590 0 1 {name=l90 lab=y_p}
C {devices/lab_pin.sym} 480 620 0 1 {name=l91 lab=vs}
C {devices/lab_pin.sym} 440 620 0 0 {name=l92 lab=pcas}
T {small cascode: keeps y light} 400 658 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 620 0 0 {name=M25 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 590 0 1 {name=l93 lab=y}
C {devices/lab_pin.sym} 740 650 0 1 {name=l94 lab=y_n}
C {devices/lab_pin.sym} 740 620 0 1 {name=l95 lab=gnd}
C {devices/lab_pin.sym} 700 620 0 0 {name=l96 lab=vdd18}
T {small cascode: keeps y light} 660 658 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 620 0 0 {name=M29 W=4.0 L=8.0 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 650 0 1 {name=l97 lab=nref}
C {devices/lab_pin.sym} 1000 590 0 1 {name=l98 lab=vs}
C {devices/lab_pin.sym} 1000 620 0 1 {name=l99 lab=vs}
C {devices/lab_pin.sym} 960 620 0 0 {name=l100 lab=pbias}
T {copy of M10: same path as the input bias} 920 658 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 620 0 0 {name=M32 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 590 0 1 {name=l101 lab=nref}
C {devices/lab_pin.sym} 1260 650 0 1 {name=l102 lab=nref_s}
C {devices/lab_pin.sym} 1260 620 0 1 {name=l103 lab=gnd}
C {devices/lab_pin.sym} 1220 620 0 0 {name=l104 lab=vdd18}
T {half of M25: M30 sees the VDS of M16} 1180 658 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 620 0 0 {name=M30 W=1 L=4 nf=1 mult=5 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 590 0 1 {name=l105 lab=nref_s}
C {devices/lab_pin.sym} 1520 650 0 1 {name=l106 lab=gnd}
C {devices/lab_pin.sym} 1520 620 0 1 {name=l107 lab=gnd}
C {devices/lab_pin.sym} 1480 620 0 0 {name=l108 lab=nref}
T {1 uA diode} 1440 658 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 620 0 0 {name=M16 W=1 L=4 nf=1 mult=10 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 590 0 1 {name=l109 lab=y_n}
C {devices/lab_pin.sym} 1780 650 0 1 {name=l110 lab=gnd}
C {devices/lab_pin.sym} 1780 620 0 1 {name=l111 lab=gnd}
C {devices/lab_pin.sym} 1740 620 0 0 {name=l112 lab=nref}
T {2 uA, balances M15 at zero input} 1700 658 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 620 0 0 {name=M17 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2040 590 0 1 {name=l113 lab=y}
C {devices/lab_pin.sym} 2040 650 0 1 {name=l114 lab=gnd}
C {devices/lab_pin.sym} 2040 620 0 1 {name=l115 lab=gnd}
C {devices/lab_pin.sym} 2000 620 0 0 {name=l116 lab=enb}
T {res held low when idle} 1960 658 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 760 0 0 {name=M31 W=0.42 L=4.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 730 0 1 {name=l117 lab=vs}
C {devices/lab_pin.sym} 220 790 0 1 {name=l118 lab=y}
C {devices/lab_pin.sym} 220 760 0 1 {name=l119 lab=gnd}
C {devices/lab_pin.sym} 180 760 0 0 {name=l120 lab=en}
T {holds y near 0.5 V: keeps M16 out of triode} 140 798 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 760 0 0 {name=M22 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 730 0 1 {name=l121 lab=y}
C {devices/lab_pin.sym} 480 790 0 1 {name=l122 lab=clamp}
C {devices/lab_pin.sym} 480 760 0 1 {name=l123 lab=gnd}
C {devices/lab_pin.sym} 440 760 0 0 {name=l124 lab=y}
T {clamps y below 2 V: short swing} 400 798 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 760 0 0 {name=M23 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 730 0 1 {name=l125 lab=clamp}
C {devices/lab_pin.sym} 740 790 0 1 {name=l126 lab=gnd}
C {devices/lab_pin.sym} 740 760 0 1 {name=l127 lab=gnd}
C {devices/lab_pin.sym} 700 760 0 0 {name=l128 lab=clamp}
T {clamps y below 2 V: short swing} 660 798 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 760 0 0 {name=M18 W=2.0 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 790 0 1 {name=l129 lab=z}
C {devices/lab_pin.sym} 1000 730 0 1 {name=l130 lab=vdd18}
C {devices/lab_pin.sym} 1000 760 0 1 {name=l131 lab=vdd18}
C {devices/lab_pin.sym} 960 760 0 0 {name=l132 lab=y}
T {thick oxide on vdd18, trips near 1 V} 920 798 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 760 0 0 {name=M19 W=0.42 L=1.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 730 0 1 {name=l133 lab=z}
C {devices/lab_pin.sym} 1260 790 0 1 {name=l134 lab=gnd}
C {devices/lab_pin.sym} 1260 760 0 1 {name=l135 lab=gnd}
C {devices/lab_pin.sym} 1220 760 0 0 {name=l136 lab=y}
T {thick oxide on vdd18, trips near 1 V} 1180 798 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 760 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 790 0 1 {name=l137 lab=res}
C {devices/lab_pin.sym} 1520 730 0 1 {name=l138 lab=vdd18}
C {devices/lab_pin.sym} 1520 760 0 1 {name=l139 lab=vdd18}
C {devices/lab_pin.sym} 1480 760 0 0 {name=l140 lab=z}
T {output inverter} 1440 798 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 760 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 730 0 1 {name=l141 lab=res}
C {devices/lab_pin.sym} 1780 790 0 1 {name=l142 lab=gnd}
C {devices/lab_pin.sym} 1780 760 0 1 {name=l143 lab=gnd}
C {devices/lab_pin.sym} 1740 760 0 0 {name=l144 lab=z}
T {output inverter} 1700 798 0 0 0.2 0.2 {}
