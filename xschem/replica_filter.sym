v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 -80 30 80 30 {}
L 4 -80 -30 -80 30 {}
L 4 80 -30 80 30 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=in dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=out dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=vss dir=inout}
L 7 -100 -10 -80 -10 {}
T {in} -75 -16 0 0 0.2 0.2 {}
L 7 80 -10 100 -10 {}
T {out} 75 -16 0 1 0.2 0.2 {}
L 7 80 10 100 10 {}
T {vss} 75 4 0 1 0.2 0.2 {}
T {@symname} -80 -60 0 0 0.25 0.25 {}
T {@name} -80 35 0 0 0.2 0.2 {}
