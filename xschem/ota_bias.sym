v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -50 80 30 {}
T {@symname} -60 -74 0 0 0.3 0.3 {}
T {@name} -60 34 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vcm dir=inout}
T {vcm} -76 -36 0 0 0.15 0.15 {}
L 4 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vbn dir=inout}
T {vbn} 76 -36 0 1 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vb6 dir=inout}
T {vb6} -76 -16 0 0 0.15 0.15 {}
L 4 100 -10 80 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vb7 dir=inout}
T {vb7} 76 -16 0 1 0.15 0.15 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
T {vdd} -76 4 0 0 0.15 0.15 {}
L 4 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=vss dir=inout}
T {vss} 76 4 0 1 0.15 0.15 {}
