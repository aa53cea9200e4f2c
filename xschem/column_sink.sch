v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -1000 -620 520 -620 {}
L 4 -1000 -560 520 -560 {}
T {column_sink   cascoded column current sink} -990 -608 0 0 0.6 0.6 {}
T {reference string} -960 -520 0 0 0.4 0.4 {}
T {mirror gate filter} -80 -300 0 0 0.4 0.4 {}
T {output pair} 240 -340 0 0 0.4 0.4 {}
T {rppd rather than rhigh: rhigh's 25% spread and -2300 ppm/K
gave 5.8 to 17.2 uA over the corners, and 17.2 uA at ff_hot
took the knee that the mirror needs to trade for noise.
rppd holds 7.4 to 12.1 uA.} -960 260 0 0 0.25 0.25 {}
T {The gate node's noise reaches the column as about kT/C over the
two samples, unless the filter corner lies far below 1/(2 pi 340 ns).
A lower corner would slow the power-up, so C1 is large.} -80 260 0 0 0.25 0.25 {}
N -960 -420 -880 -420 {lab=vddpix}
N -880 -420 -880 -330 {lab=vddpix}
N -880 -270 -880 -250 {lab=ref_1}
N -880 -190 -880 -170 {lab=ref_2}
N -880 -110 -880 -90 {lab=ref_3}
N -880 -30 -880 10 {lab=ref_4}
N -880 10 -640 10 {lab=ref_4}
N -640 10 -640 -30 {lab=ref_4}
N -640 -90 -640 -110 {lab=ref_5}
N -640 -170 -640 -190 {lab=ref_6}
N -640 -250 -640 -270 {lab=ref_7}
N -640 -330 -640 -370 {lab=ref_8}
N -640 -370 -400 -370 {lab=ref_8}
N -400 -370 -400 -330 {lab=ref_8}
N -400 -270 -400 -250 {lab=ref_9}
N -400 -190 -400 -170 {lab=bias_c}
N -400 -110 -400 -70 {lab=bias_n}
N -400 -180 -470 -180 {lab=bias_c}
N -470 -180 -470 -40 {lab=bias_c}
N -470 -40 -440 -40 {lab=bias_c}
N -400 -180 200 -180 {lab=bias_c}
N 200 -180 200 -40 {lab=bias_c}
N 200 -40 240 -40 {lab=bias_c}
N -400 -40 -390 -40 {lab=vss}
N -390 -40 -390 10 {lab=vss}
N -390 10 -310 10 {lab=vss}
N -400 -10 -400 70 {lab=ref_mid}
N -400 100 -410 100 {lab=vss}
N -410 100 -410 200 {lab=vss}
N -400 130 -400 200 {lab=vss}
N -400 -90 -260 -90 {lab=bias_n}
N -260 -90 -260 100 {lab=bias_n}
N -260 100 -360 100 {lab=bias_n}
N -260 -90 0 -90 {lab=bias_n}
N 0 -90 0 -70 {lab=bias_n}
N 0 -10 0 70 {lab=bias_f}
N 0 130 0 200 {lab=vss}
N 0 40 220 40 {lab=bias_f}
N 220 40 220 100 {lab=bias_f}
N 220 100 240 100 {lab=bias_f}
N 120 70 120 40 {lab=bias_f}
N 120 130 120 200 {lab=vss}
N 120 -150 120 -180 {lab=bias_c}
N 280 -70 280 -260 {lab=col}
N 280 -260 400 -260 {lab=col}
N 280 -10 280 70 {lab=sink_mid}
N 280 -40 290 -40 {lab=vss}
N 290 -40 290 10 {lab=vss}
N 290 10 370 10 {lab=vss}
N 280 130 280 200 {lab=vss}
N 280 100 290 100 {lab=vss}
N 290 100 290 200 {lab=vss}
N -960 200 290 200 {lab=vss}
C {iopin.sym} -960 -420 0 1 {name=p1 lab=vddpix}
C {iopin.sym} 400 -260 0 0 {name=p2 lab=col}
C {iopin.sym} -960 200 0 1 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} -880 -300 0 0 {name=R1
w=0.5u
l=190u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -880 -220 0 0 {name=R2
w=0.5u
l=190u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -880 -140 0 0 {name=R3
w=0.5u
l=190u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -880 -60 0 0 {name=R4
w=0.5u
l=190u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -640 -60 2 1 {name=R5
w=0.5u
l=190u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -640 -140 2 1 {name=R6
w=0.5u
l=190u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -640 -220 2 1 {name=R7
w=0.5u
l=190u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -640 -300 2 1 {name=R8
w=0.5u
l=190u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -400 -300 0 0 {name=R9
w=0.5u
l=190u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -400 -220 0 0 {name=R10
w=0.5u
l=247u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -400 -140 0 0 {name=R11
w=0.5u
l=133u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_wire.sym} -880 -260 0 0 {name=l1 lab=ref_1}
C {lab_wire.sym} -880 -180 0 0 {name=l2 lab=ref_2}
C {lab_wire.sym} -880 -100 0 0 {name=l3 lab=ref_3}
C {lab_wire.sym} -760 10 0 0 {name=l4 lab=ref_4}
C {lab_wire.sym} -640 -100 0 0 {name=l5 lab=ref_5}
C {lab_wire.sym} -640 -180 0 0 {name=l6 lab=ref_6}
C {lab_wire.sym} -640 -260 0 0 {name=l7 lab=ref_7}
C {lab_wire.sym} -520 -370 0 0 {name=l8 lab=ref_8}
C {lab_wire.sym} -400 -260 0 0 {name=l9 lab=ref_9}
C {lab_wire.sym} -300 -180 0 0 {name=l10 lab=bias_c}
C {lab_wire.sym} -300 -90 0 0 {name=l11 lab=bias_n}
C {lab_wire.sym} -400 40 0 0 {name=l12 lab=ref_mid}
C {lab_wire.sym} 60 40 0 0 {name=l13 lab=bias_f}
C {lab_wire.sym} 280 40 0 0 {name=l14 lab=sink_mid}
T {97 kOhm segments,
about 2.4 uA at tt} -960 -480 0 0 0.2 0.2 {}
T {1.3 segments} -330 -240 0 0 0.2 0.2 {}
T {0.7 segment lifts
the cascode gate} -330 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 -40 0 0 {name=M2
l=1u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 100 0 1 {name=M1
l=4u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -310 10 0 1 {name=l15 lab=vss}
T {cascode, four units of M4} -560 -120 0 0 0.2 0.2 {}
T {mirror unit, 4 um
for low gm/Id} -560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -40 0 0 {name=R12
w=0.5u
l=50u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C1
model=cap_cmim
w=44.7u
l=44.7u
m=1
spiceprefix=X
}
T {150 kOhm filter,
no DC current} -80 -140 0 0 0.2 0.2 {}
T {3 pF, 350 kHz corner,
0.45 us power-up} -80 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 120 100 0 0 {name=CW1
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 120 -120 0 0 {name=CW2
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 120 -90 0 0 {name=l16 lab=vss}
T {wire load,
mirror gate} 140 150 0 0 0.2 0.2 {}
T {wire load,
cascode gate} 140 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -40 0 0 {name=M4
l=1u
w=80u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 100 0 0 {name=M3
l=4u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 370 10 0 1 {name=l17 lab=vss}
T {wide, knee 0.27 V
at ff_hot} 300 -140 0 0 0.2 0.2 {}
T {9.6 uA at gm/Id 9,
knee against noise} 320 130 0 0 0.2 0.2 {}
