v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 60 -20 {}
L 4 -40 80 60 80 {}
L 4 -40 -20 -40 80 {}
L 4 60 -20 60 80 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=c dir=inout}
T {c} -35 -6 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=b dir=inout}
T {b} -35 14 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=e dir=inout}
T {e} -35 34 0 0 0.15 0.15 {}
L 4 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=vss dir=inout}
T {vss} -35 54 0 0 0.15 0.15 {}
T {@symname} -35 85 0 0 0.2 0.2 {}
T {@name} -35 -35 0 0 0.2 0.2 {}
