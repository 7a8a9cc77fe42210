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
L 4 -40 40 60 40 {}
L 4 -40 -20 -40 40 {}
L 4 60 -20 60 40 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vdd dir=inout}
T {vdd} -35 -6 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=vss dir=inout}
T {vss} -35 14 0 0 0.15 0.15 {}
T {@symname} -35 45 0 0 0.2 0.2 {}
T {@name} -35 -35 0 0 0.2 0.2 {}
