v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vs dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=gnd dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ib_tmr dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=ib_res dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=ib_reg dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=vp dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=pg dir=in}
T {vs} -55 -66 0 0 0.15 0.15 {}
T {gnd} -55 -46 0 0 0.15 0.15 {}
T {ib_tmr} -55 -26 0 0 0.15 0.15 {}
T {ib_res} -55 -6 0 0 0.15 0.15 {}
T {ib_reg} -55 14 0 0 0.15 0.15 {}
T {vp} -55 34 0 0 0.15 0.15 {}
T {pg} -55 54 0 0 0.15 0.15 {}
T {@symname} -20 -100 0 0 0.2 0.2 {}
T {@name} 20 85 0 0 0.2 0.2 {}
