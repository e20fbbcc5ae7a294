v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 60 80 60 {}
L 4 -80 -80 -80 60 {}
L 4 80 -80 80 60 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 -60 100 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vs dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vdd18 dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=gnd dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=por_n dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=por dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=en dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=drv dir=out}
T {vs} -75 -66 0 0 0.15 0.15 {}
T {vdd18} -75 -46 0 0 0.15 0.15 {}
T {gnd} -75 -26 0 0 0.15 0.15 {}
T {por_n} -75 -6 0 0 0.15 0.15 {}
T {por} -75 14 0 0 0.15 0.15 {}
T {en} -75 34 0 0 0.15 0.15 {}
T {drv} 75 -66 0 1 0.15 0.15 {}
T {@symname} -40 -100 0 0 0.2 0.2 {}
T {@name} -20 65 0 0 0.2 0.2 {}
