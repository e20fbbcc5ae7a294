v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 60 -100 60 100 {}
L 4 -80 -70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=vs dir=inout}
B 5 -82.5 -52.5 -77.5 -47.5 {name=gnd dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vdd18 dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=ib dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=nb dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=in dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=trip dir=out}
B 5 -82.5 67.5 -77.5 72.5 {name=out dir=out}
T {vs} -55 -74 0 0 0.15 0.15 {}
T {gnd} -55 -54 0 0 0.15 0.15 {}
T {vdd18} -55 -34 0 0 0.15 0.15 {}
T {ib} -55 -14 0 0 0.15 0.15 {}
T {nb} -55 6 0 0 0.15 0.15 {}
T {in} -55 26 0 0 0.15 0.15 {}
T {trip} -55 46 0 0 0.15 0.15 {}
T {out} -55 66 0 0 0.15 0.15 {}
T {@symname} -20 -120 0 0 0.2 0.2 {}
T {@name} 20 105 0 0 0.2 0.2 {}
