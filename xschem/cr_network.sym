v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -95 80 85 {}
T {@symname} -60 -119 0 0 0.3 0.3 {}
T {@name} -60 89 0 0 0.2 0.2 {}
L 4 -100 -75 -80 -75 {}
B 5 -102.5 -77.5 -97.5 -72.5 {name=col dir=inout}
T {col} -76 -81 0 0 0.15 0.15 {}
L 4 100 -75 80 -75 {}
B 5 97.5 -77.5 102.5 -72.5 {name=vcm dir=inout}
T {vcm} 76 -81 0 1 0.15 0.15 {}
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
B 5 -102.5 -17.5 -97.5 -12.5 {name=ota_rst dir=inout}
T {ota_rst} -76 -21 0 0 0.15 0.15 {}
L 4 100 -15 80 -15 {}
B 5 97.5 -17.5 102.5 -12.5 {name=samp_sig_top dir=inout}
T {samp_sig_top} 76 -21 0 1 0.15 0.15 {}
L 4 -100 5 -80 5 {}
B 5 -102.5 2.5 -97.5 7.5 {name=samp_sig dir=inout}
T {samp_sig} -76 -1 0 0 0.15 0.15 {}
L 4 100 5 80 5 {}
B 5 97.5 2.5 102.5 7.5 {name=samp_rst_top dir=inout}
T {samp_rst_top} 76 -1 0 1 0.15 0.15 {}
L 4 -100 25 -80 25 {}
B 5 -102.5 22.5 -97.5 27.5 {name=samp_rst dir=inout}
T {samp_rst} -76 19 0 0 0.15 0.15 {}
L 4 100 25 80 25 {}
B 5 97.5 22.5 102.5 27.5 {name=amp dir=inout}
T {amp} 76 19 0 1 0.15 0.15 {}
L 4 -100 45 -80 45 {}
B 5 -102.5 42.5 -97.5 47.5 {name=vdd dir=inout}
T {vdd} -76 39 0 0 0.15 0.15 {}
L 4 100 45 80 45 {}
B 5 97.5 42.5 102.5 47.5 {name=vddpix dir=inout}
T {vddpix} 76 39 0 1 0.15 0.15 {}
L 4 -100 65 -80 65 {}
B 5 -102.5 62.5 -97.5 67.5 {name=vss dir=inout}
T {vss} -76 59 0 0 0.15 0.15 {}
