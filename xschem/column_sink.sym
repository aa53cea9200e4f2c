v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -35 80 25 {}
T {@symname} -60 -59 0 0 0.3 0.3 {}
T {@name} -60 29 0 0 0.2 0.2 {}
L 4 -100 -15 -80 -15 {}
B 5 -102.5 -17.5 -97.5 -12.5 {name=col dir=inout}
T {col} -76 -21 0 0 0.15 0.15 {}
L 4 100 -15 80 -15 {}
B 5 97.5 -17.5 102.5 -12.5 {name=vddpix dir=inout}
T {vddpix} 76 -21 0 1 0.15 0.15 {}
L 4 -100 5 -80 5 {}
B 5 -102.5 2.5 -97.5 7.5 {name=vss dir=inout}
T {vss} -76 -1 0 0 0.15 0.15 {}
