v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
sf_rectsw.sch
Rectifier pass switch, low side and off shifter
------------------------------------------------------------} -400 -500 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=vs}
C {devices/iopin.sym} -400 -350 0 0 {name=p2 lab=gnd}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=pz}
C {devices/ipin.sym} -400 -290 0 0 {name=p4 lab=pz_other}
C {devices/ipin.sym} -400 -260 0 0 {name=p5 lab=gate}
C {devices/iopin.sym} -400 -230 0 0 {name=p6 lab=vdd18}
C {devices/opin.sym} -400 -200 0 0 {name=p7 lab=off}
T {pass switch and low side} 20 -400 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -300 0 0 {name=M1 W=20 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l1 lab=vs}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l2 lab=gate}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l3 lab=mid}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l4 lab=vs}
T {0.4 kohm at VS 2.5 V, a small share of the 3.3 kohm} 180 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 -300 0 0 {name=R1 L=11.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 -330 0 1 {name=l5 lab=pz}
C {devices/lab_pin.sym} 560 -270 0 1 {name=l6 lab=mid}
C {devices/lab_pin.sym} 540 -300 0 0 {name=l7 lab=gnd}
T {3.1 kohm keeps the pass resistance flat over VS} 640 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 -300 0 0 {name=M2 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1040 -330 0 1 {name=l8 lab=pz}
C {devices/lab_pin.sym} 1000 -300 0 0 {name=l9 lab=pz_other}
C {devices/lab_pin.sym} 1040 -270 0 1 {name=l10 lab=gnd}
C {devices/lab_pin.sym} 1040 -300 0 1 {name=l11 lab=gnd}
T {carries the 40 uA peak at tens of mV} 1100 -340 0 0 0.25 0.25 {}
T {down-shifter} 20 -180 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -80 0 0 {name=M3 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -110 0 1 {name=l12 lab=gate}
C {devices/lab_pin.sym} 80 -80 0 0 {name=l13 lab=vdd18}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l14 lab=dn}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l15 lab=gnd}
T {thick-oxide pass, overpowers the keeper} 180 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -80 0 0 {name=M4 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -110 0 1 {name=l16 lab=vdd18}
C {devices/lab_pin.sym} 540 -80 0 0 {name=l17 lab=off}
C {devices/lab_pin.sym} 580 -50 0 1 {name=l18 lab=dn}
C {devices/lab_pin.sym} 580 -80 0 1 {name=l19 lab=vdd18}
T {weak keeper restores dn to vdd18} 640 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -80 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1040 -110 0 1 {name=l20 lab=vdd18}
C {devices/lab_pin.sym} 1000 -80 0 0 {name=l21 lab=dn}
C {devices/lab_pin.sym} 1040 -50 0 1 {name=l22 lab=off}
C {devices/lab_pin.sym} 1040 -80 0 1 {name=l23 lab=vdd18}
T {output inverter} 1100 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -80 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1500 -110 0 1 {name=l24 lab=off}
C {devices/lab_pin.sym} 1460 -80 0 0 {name=l25 lab=dn}
C {devices/lab_pin.sym} 1500 -50 0 1 {name=l26 lab=gnd}
C {devices/lab_pin.sym} 1500 -80 0 1 {name=l27 lab=gnd}
T {output inverter} 1560 -120 0 0 0.25 0.25 {}
