v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 20 80 20 {}
L 4 -80 -20 -80 20 {}
L 4 80 -20 80 20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=rep dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=vss dir=inout}
L 7 -100 0 -80 0 {}
T {rep} -75 -6 0 0 0.2 0.2 {}
L 7 80 0 100 0 {}
T {vss} 75 -6 0 1 0.2 0.2 {}
T {@symname} -80 -50 0 0 0.25 0.25 {}
T {@name} -80 25 0 0 0.2 0.2 {}
