v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 7 -80 -40 -60 -40 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 0 -60 0 {}
L 7 -80 20 -60 20 {}
L 7 80 0 60 0 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vdd dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=inp dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=ibias dir=inout}
T {vdd} -55 -46 0 0 0.12 0.12 {}
T {vss} -55 -26 0 0 0.12 0.12 {}
T {inp} -55 -6 0 0 0.12 0.12 {}
T {inn} -55 14 0 0 0.12 0.12 {}
T {out} 35 -6 0 0 0.12 0.12 {}
T {ibias} -55 34 0 0 0.12 0.12 {}
T {@name} -20 -80 0 0 0.2 0.2 {}
