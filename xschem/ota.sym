v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -75 80 65 {}
T {@symname} -60 -99 0 0 0.3 0.3 {}
T {@name} -60 69 0 0 0.2 0.2 {}
L 4 -100 -55 -80 -55 {}
B 5 -102.5 -57.5 -97.5 -52.5 {name=inp dir=inout}
T {inp} -76 -61 0 0 0.15 0.15 {}
L 4 100 -55 80 -55 {}
B 5 97.5 -57.5 102.5 -52.5 {name=inn dir=inout}
T {inn} 76 -61 0 1 0.15 0.15 {}
L 4 -100 -35 -80 -35 {}
B 5 -102.5 -37.5 -97.5 -32.5 {name=outp dir=inout}
T {outp} -76 -41 0 0 0.15 0.15 {}
L 4 100 -35 80 -35 {}
B 5 97.5 -37.5 102.5 -32.5 {name=outn dir=inout}
T {outn} 76 -41 0 1 0.15 0.15 {}
L 4 -100 -15 -80 -15 {}
B 5 -102.5 -17.5 -97.5 -12.5 {name=cmfbn dir=inout}
T {cmfbn} -76 -21 0 0 0.15 0.15 {}
L 4 100 -15 80 -15 {}
B 5 97.5 -17.5 102.5 -12.5 {name=cmfbp dir=inout}
T {cmfbp} 76 -21 0 1 0.15 0.15 {}
L 4 -100 5 -80 5 {}
B 5 -102.5 2.5 -97.5 7.5 {name=vb6 dir=inout}
T {vb6} -76 -1 0 0 0.15 0.15 {}
L 4 100 5 80 5 {}
B 5 97.5 2.5 102.5 7.5 {name=vb7 dir=inout}
T {vb7} 76 -1 0 1 0.15 0.15 {}
L 4 -100 25 -80 25 {}
B 5 -102.5 22.5 -97.5 27.5 {name=ota_rst dir=inout}
T {ota_rst} -76 19 0 0 0.15 0.15 {}
L 4 100 25 80 25 {}
B 5 97.5 22.5 102.5 27.5 {name=vdd dir=inout}
T {vdd} 76 19 0 1 0.15 0.15 {}
L 4 -100 45 -80 45 {}
B 5 -102.5 42.5 -97.5 47.5 {name=vss dir=inout}
T {vss} -76 39 0 0 0.15 0.15 {}
