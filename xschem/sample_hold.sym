v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -65 80 75 {}
T {@symname} -60 -89 0 0 0.3 0.3 {}
T {@name} -60 79 0 0 0.2 0.2 {}
L 4 -100 -45 -80 -45 {}
B 5 -102.5 -47.5 -97.5 -42.5 {name=in_p dir=inout}
T {in_p} -76 -51 0 0 0.15 0.15 {}
L 4 100 -45 80 -45 {}
B 5 97.5 -47.5 102.5 -42.5 {name=in_n dir=inout}
T {in_n} 76 -51 0 1 0.15 0.15 {}
L 4 -100 -25 -80 -25 {}
B 5 -102.5 -27.5 -97.5 -22.5 {name=hold_p dir=inout}
T {hold_p} -76 -31 0 0 0.15 0.15 {}
L 4 100 -25 80 -25 {}
B 5 97.5 -27.5 102.5 -22.5 {name=hold_n dir=inout}
T {hold_n} 76 -31 0 1 0.15 0.15 {}
L 4 -100 -5 -80 -5 {}
B 5 -102.5 -7.5 -97.5 -2.5 {name=hold_track dir=inout}
T {hold_track} -76 -11 0 0 0.15 0.15 {}
L 4 100 -5 80 -5 {}
B 5 97.5 -7.5 102.5 -2.5 {name=hold_rst dir=inout}
T {hold_rst} 76 -11 0 1 0.15 0.15 {}
L 4 -100 15 -80 15 {}
B 5 -102.5 12.5 -97.5 17.5 {name=ota_rst dir=inout}
T {ota_rst} -76 9 0 0 0.15 0.15 {}
L 4 100 15 80 15 {}
B 5 97.5 12.5 102.5 17.5 {name=vcm dir=inout}
T {vcm} 76 9 0 1 0.15 0.15 {}
L 4 -100 35 -80 35 {}
B 5 -102.5 32.5 -97.5 37.5 {name=vdd dir=inout}
T {vdd} -76 29 0 0 0.15 0.15 {}
L 4 100 35 80 35 {}
B 5 97.5 32.5 102.5 37.5 {name=vddpix dir=inout}
T {vddpix} 76 29 0 1 0.15 0.15 {}
L 4 -100 55 -80 55 {}
B 5 -102.5 52.5 -97.5 57.5 {name=vss dir=inout}
T {vss} -76 49 0 0 0.15 0.15 {}
