v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 70 80 70 {}
L 4 -80 -90 -80 70 {}
L 4 80 -90 80 70 {}
B 5 97.5 -52.5 102.5 -47.5 {name=iout dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=ibuf dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=iref dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=en dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=trim4 dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=trim3 dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=trim2 dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=trim1 dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=trim0 dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=vdd dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=vss dir=inout}
L 7 80 -50 100 -50 {}
T {iout} 75 -56 0 1 0.2 0.2 {}
L 7 80 -30 100 -30 {}
T {ibuf} 75 -36 0 1 0.2 0.2 {}
L 7 -100 -50 -80 -50 {}
T {iref} -75 -56 0 0 0.2 0.2 {}
L 7 -100 -30 -80 -30 {}
T {trim4} -75 -36 0 0 0.2 0.2 {}
L 7 -100 -10 -80 -10 {}
T {trim3} -75 -16 0 0 0.2 0.2 {}
L 7 -100 10 -80 10 {}
T {trim2} -75 4 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
T {trim1} -75 24 0 0 0.2 0.2 {}
L 7 -100 50 -80 50 {}
T {trim0} -75 44 0 0 0.2 0.2 {}
L 7 80 -10 100 -10 {}
T {vdd} 75 -16 0 1 0.2 0.2 {}
L 7 80 10 100 10 {}
T {vss} 75 4 0 1 0.2 0.2 {}
L 7 -100 -70 -80 -70 {}
T {en} -75 -76 0 0 0.2 0.2 {}
T {@symname} -80 -100 0 0 0.25 0.25 {}
T {@name} -80 75 0 0 0.2 0.2 {}
