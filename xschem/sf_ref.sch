v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------------\n* sf_ref.sch\n* Nanoamp reference, loop closed\n* ------------------------------------------------------------------------------} -600 -900 0 0 0.3 0.3 {}
C {devices/iopin.sym} -500 -700 0 0 {name=p1 lab=vs}
C {devices/iopin.sym} -500 -680 0 0 {name=p2 lab=gnd}
C {devices/opin.sym} -500 -660 0 0 {name=p3 lab=ib_tmr}
C {devices/opin.sym} -500 -640 0 0 {name=p4 lab=ib_res}
C {devices/opin.sym} -500 -620 0 0 {name=p5 lab=ib_reg}
C {xschem/sf_ref_core.sym} 0 0 0 0 {name=xcore}
C {devices/lab_pin.sym} -80 -60 0 0 {name=l1 lab=vs}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l2 lab=gnd}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l3 lab=ib_tmr}
C {devices/lab_pin.sym} -80 0 0 0 {name=l4 lab=ib_res}
C {devices/lab_pin.sym} -80 20 0 0 {name=l5 lab=ib_reg}
C {devices/lab_pin.sym} -80 40 0 0 {name=l6 lab=vp}
C {devices/lab_pin.sym} -80 60 0 0 {name=l7 lab=vp}
T {The mirror gate pg is a port of the core so that the loop-gain bench can open it.} -300 200 0 0 0.2 0.2 {}
