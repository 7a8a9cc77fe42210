v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=inout}
L 7 -100 -40 -80 -40 {}
T {inp} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=inout}
L 7 -100 -20 -80 -20 {}
T {inn} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=out dir=inout}
L 7 80 -30 100 -30 {}
T {out} 75 -36 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ibias dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=en dir=inout}
L 7 -100 40 -80 40 {}
T {ibias} -75 34 0 0 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=vdd dir=inout}
L 7 80 30 100 30 {}
T {vdd} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=vss dir=inout}
L 7 80 50 100 50 {}
T {vss} 75 44 0 1 0.2 0.2 {}
L 7 -100 60 -80 60 {}
T {en} -75 54 0 0 0.2 0.2 {}
T {@symname} -80 -100 0 0 0.25 0.25 {}
T {@name} -80 75 0 0 0.2 0.2 {}
