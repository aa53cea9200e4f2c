v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -160 -560 1120 -560 {}
L 4 -160 -500 1120 -500 {}
T {level_shifter   core-rail logic to pixel-rail gate drive} -150 -548 0 0 0.6 0.6 {}
T {input inverter, core rail} -100 -470 0 0 0.3 0.3 {}
T {ratioed latch} 560 -470 0 0 0.3 0.3 {}
T {output inverter} 300 -470 0 0 0.3 0.3 {}
T {output inverter} 880 -470 0 0 0.3 0.3 {}
N -120 -420 950 -420 {lab=vddpix}
N -120 -360 30 -360 {lab=vdd}
N -120 0 950 0 {lab=vss}
N -120 -190 -20 -190 {lab=in}
N -20 -260 -20 -120 {lab=in}
N 20 -290 20 -360 {lab=vdd}
N 20 -260 30 -260 {lab=vdd}
N 30 -260 30 -360 {lab=vdd}
N 20 -230 20 -150 {lab=in_b}
N 20 -190 100 -190 {lab=in_b}
N 20 -90 20 0 {lab=vss}
N 20 -120 30 -120 {lab=vss}
N 30 -120 30 0 {lab=vss}
N 360 -290 360 -420 {lab=vddpix}
N 360 -260 350 -260 {lab=vddpix}
N 350 -260 350 -420 {lab=vddpix}
N 360 -230 360 -150 {lab=out}
N 360 -190 240 -190 {lab=out}
N 400 -260 400 -120 {lab=node_a}
N 400 -190 540 -190 {lab=node_a}
N 360 -90 360 0 {lab=vss}
N 360 -120 350 -120 {lab=vss}
N 350 -120 350 0 {lab=vss}
N 540 -290 540 -420 {lab=vddpix}
N 540 -260 530 -260 {lab=vddpix}
N 530 -260 530 -420 {lab=vddpix}
N 540 -230 540 -150 {lab=node_a}
N 540 -90 540 0 {lab=vss}
N 540 -120 550 -120 {lab=vss}
N 550 -120 550 0 {lab=vss}
N 760 -290 760 -420 {lab=vddpix}
N 760 -260 770 -260 {lab=vddpix}
N 770 -260 770 -420 {lab=vddpix}
N 760 -230 760 -150 {lab=node_b}
N 760 -90 760 0 {lab=vss}
N 760 -120 750 -120 {lab=vss}
N 750 -120 750 0 {lab=vss}
N 580 -260 600 -260 {lab=node_b}
N 600 -260 600 -210 {lab=node_b}
N 600 -210 760 -210 {lab=node_b}
N 720 -260 700 -260 {lab=node_a}
N 700 -260 700 -170 {lab=node_a}
N 700 -170 540 -170 {lab=node_a}
N 760 -190 900 -190 {lab=node_b}
N 900 -260 900 -120 {lab=node_b}
N 940 -290 940 -420 {lab=vddpix}
N 940 -260 950 -260 {lab=vddpix}
N 950 -260 950 -420 {lab=vddpix}
N 940 -230 940 -150 {lab=out_b}
N 940 -190 1060 -190 {lab=out_b}
N 940 -90 940 0 {lab=vss}
N 940 -120 950 -120 {lab=vss}
N 950 -120 950 0 {lab=vss}
C {iopin.sym} -120 -420 0 1 {name=p1 lab=vddpix}
C {iopin.sym} -120 -360 0 1 {name=p2 lab=vdd}
C {iopin.sym} -120 -190 0 1 {name=p3 lab=in}
C {iopin.sym} -120 0 0 1 {name=p4 lab=vss}
C {iopin.sym} 240 -190 0 1 {name=p5 lab=out}
C {iopin.sym} 1060 -190 0 0 {name=p6 lab=out_b}
C {lab_pin.sym} 100 -190 0 1 {name=l1 lab=in_b}
C {lab_wire.sym} 480 -190 0 0 {name=l2 lab=node_a}
C {lab_wire.sym} 860 -190 0 0 {name=l3 lab=node_b}
C {lab_pin.sym} 500 -120 0 0 {name=l4 lab=in}
C {lab_pin.sym} 800 -120 0 1 {name=l5 lab=in_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=M2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=M1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -260 0 1 {name=M8
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -120 0 1 {name=M7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -260 0 1 {name=M5
l=1.5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -120 0 0 {name=M3
l=0.45u
w=6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -260 0 0 {name=M6
l=1.5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -120 0 1 {name=M4
l=0.45u
w=6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -260 0 0 {name=M10
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -120 0 0 {name=M9
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {2x NMOS, mid-rail threshold} 100 -300 0 0 0.2 0.2 {}
T {drives 13 fF gate of M4} 100 -70 0 0 0.2 0.2 {}
T {2x NMOS, balanced edge} 220 -320 0 0 0.2 0.2 {}
T {amp gates in 0.3 ns} 220 -60 0 0 0.2 0.2 {}
T {weak pull-up, long L} 560 -330 0 0 0.2 0.2 {}
T {7.5x M5 at ss, -40 C,
1.08 V against 3.63 V} 420 -60 0 0 0.2 0.2 {}
T {mirror of M5} 700 -330 0 0 0.2 0.2 {}
T {mirror of M3} 650 -60 0 0 0.2 0.2 {}
T {mirror of M8} 1000 -300 0 0 0.2 0.2 {}
T {mirror of M7} 1000 -70 0 0 0.2 0.2 {}
