v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -60 80 60 {}
T {@symname} -60 -84 0 0 0.3 0.3 {}
T {@name} -60 64 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=inout}
T {inp} -76 -46 0 0 0.15 0.15 {}
L 4 100 -40 80 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=inn dir=inout}
T {inn} 76 -46 0 1 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=outp dir=inout}
T {outp} -76 -26 0 0 0.15 0.15 {}
L 4 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=outn dir=inout}
T {outn} 76 -26 0 1 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vcm dir=inout}
T {vcm} -76 -6 0 0 0.15 0.15 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=ota_rst dir=inout}
T {ota_rst} 76 -6 0 1 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vdd dir=inout}
T {vdd} -76 14 0 0 0.15 0.15 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
T {vss} 76 14 0 1 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=cm_sense dir=inout}
T {cm_sense} -76 34 0 0 0.15 0.15 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=cm_input dir=inout}
T {cm_input} 76 34 0 1 0.15 0.15 {}
