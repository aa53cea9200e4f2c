v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -700 -740 1700 -740 {}
L 4 -700 -680 1700 -680 {}
T {cmfb.sch  output common-mode sense and level shifters} -680 -728 0 0 0.5 0.5 {}
T {averaging} -640 -540 0 0 0.3 0.3 {}
T {up shifter, cmfbp rises with the output common mode} 220 -640 0 0 0.3 0.3 {}
T {down shifter, cmfbn rises with the output common mode} 880 -640 0 0 0.3 0.3 {}
T {R1 and R2 are vector instances of fifty rhigh segments each,
interleaved in the layout. C1 and C2 bypass the segments'
capacitance to the substrate, which slows a common-mode step.} -640 -100 0 0 0.25 0.25 {}
T {averaging node out as cm_sense and back
as cm_input, joined by the level above,
so that a testbench can cut the loop there} -60 -360 0 0 0.2 0.2 {}

N -640 -460 -160 -460 {lab=outp}
N -160 -460 -160 -410 {lab=outp}
N -160 -350 -160 -300 {lab=cm_sense}
N -160 -300 -60 -300 {lab=cm_sense}
N -160 -300 -160 -250 {lab=cm_sense}
N 120 -300 220 -300 {lab=cm_input}
N -160 -190 -160 -140 {lab=outn}
N -640 -140 -160 -140 {lab=outn}

N 200 -560 1540 -560 {lab=vdd}
N 200 0 1540 0 {lab=vss}

N 260 -560 260 -490 {lab=vdd}
N 260 -490 260 -460 {lab=vdd}
N 220 -460 220 -410 {lab=xu}
N 220 -410 260 -410 {lab=xu}
N 260 -430 260 -330 {lab=xu}
N 580 -560 580 -490 {lab=vdd}
N 580 -490 580 -460 {lab=vdd}
N 620 -460 620 -410 {lab=cmfbp}
N 580 -410 680 -410 {lab=cmfbp}
N 580 -430 580 -330 {lab=cmfbp}
N 260 -300 580 -300 {lab=vss}
N 260 -270 260 -210 {lab=su}
N 580 -270 580 -210 {lab=su}
N 260 -210 580 -210 {lab=su}
N 420 -210 420 -170 {lab=su}
N 420 -140 420 -110 {lab=vss}
N 420 -110 420 0 {lab=vss}
N 620 -300 880 -300 {lab=vcm}
N 750 -300 750 -250 {lab=vcm}

N 920 -560 920 -490 {lab=vdd}
N 920 -490 920 -460 {lab=vdd}
N 880 -460 880 -410 {lab=yd}
N 880 -410 920 -410 {lab=yd}
N 920 -430 920 -330 {lab=yd}
N 1240 -560 1240 -490 {lab=vdd}
N 1240 -490 1240 -460 {lab=vdd}
N 1280 -460 1280 -410 {lab=xd}
N 1240 -410 1280 -410 {lab=xd}
N 1240 -430 1240 -330 {lab=xd}
N 1280 -460 1500 -460 {lab=xd}
N 920 -300 1240 -300 {lab=vss}
N 920 -270 920 -210 {lab=sd}
N 1240 -270 1240 -210 {lab=sd}
N 920 -210 1240 -210 {lab=sd}
N 1080 -210 1080 -170 {lab=sd}
N 1080 -140 1080 -110 {lab=vss}
N 1080 -110 1080 0 {lab=vss}
N 1540 -560 1540 -490 {lab=vdd}
N 1540 -490 1540 -460 {lab=vdd}
N 1540 -430 1540 -330 {lab=cmfbn}
N 1500 -300 1500 -380 {lab=cmfbn}
N 1500 -380 1540 -380 {lab=cmfbn}
N 1540 -380 1620 -380 {lab=cmfbn}
N 1540 -300 1540 -270 {lab=vss}
N 1540 -270 1540 0 {lab=vss}

C {iopin.sym} -640 -460 0 1 {name=p1 lab=outp}
C {iopin.sym} -640 -140 0 1 {name=p2 lab=outn}
C {iopin.sym} 750 -250 0 0 {name=p3 lab=vcm}
C {iopin.sym} 380 -140 0 1 {name=p4 lab=vbn}
C {iopin.sym} 1620 -380 0 0 {name=p5 lab=cmfbn}
C {iopin.sym} 680 -410 0 0 {name=p6 lab=cmfbp}
C {iopin.sym} 200 -560 0 1 {name=p7 lab=vdd}
C {iopin.sym} 200 0 0 1 {name=p8 lab=vss}
C {iopin.sym} -60 -300 0 0 {name=p9 lab=cm_sense}
C {iopin.sym} 120 -300 0 1 {name=p10 lab=cm_input}

C {sg13g2_pr/rhigh.sym} -480 -380 0 1 {name=R1_[1..50] w=0.5u l=34u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {5 MOhm in 50 segments} -470 -392 0 0 0.2 0.2 {}
C {lab_pin.sym} -480 -410 0 1 {name=l1 lab=outp,a[1..49]}
C {lab_pin.sym} -480 -350 0 1 {name=l2 lab=a[1..49],cm_sense}
C {sg13g2_pr/rhigh.sym} -480 -220 2 0 {name=R2_[1..50] w=0.5u l=34u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {twin of R1} -470 -232 0 0 0.2 0.2 {}
C {lab_pin.sym} -480 -190 0 1 {name=l3 lab=outn,b[1..49]}
C {lab_pin.sym} -480 -250 0 1 {name=l4 lab=b[1..49],cm_sense}
C {sg13g2_pr/cap_cmim.sym} -160 -380 2 1 {name=C1 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
T {Ca, 50 fF, small for rail ramps} -145 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -160 -220 0 0 {name=C2 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
T {twin of C1} -145 -180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 240 -460 0 0 {name=M5 l=0.8u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twin of M6} 270 -415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -300 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sense input
moderate inversion} 270 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -460 0 1 {name=M6 l=0.8u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cmfbp diode
fingers as M4, M8 of ota} 570 -415 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 1 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference input} 570 -255 0 1 0.2 0.2 {}
C {lab_wire.sym} 420 -300 0 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -140 0 0 {name=M2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {12 uA, 1 um holds the ota
input gm within 7 percent} 495 -160 0 0 0.2 0.2 {}
C {lab_wire.sym} 340 -210 0 0 {name=l7 lab=su}
C {lab_wire.sym} 260 -380 0 0 {name=l8 lab=xu}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 -460 0 0 {name=M11 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load, twin of M10} 930 -415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=M9 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference input} 930 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -460 0 1 {name=M10 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load} 1230 -415 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -300 0 1 {name=M8 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sense input} 1230 -255 0 1 0.2 0.2 {}
C {lab_pin.sym} 1280 -300 0 1 {name=l9 lab=cm_input}
C {lab_wire.sym} 1080 -300 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -140 0 0 {name=M7 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {7 uA tail, long as M2} 1155 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -140 0 0 {name=l11 lab=vbn}
C {lab_wire.sym} 1000 -210 0 0 {name=l12 lab=sd}
C {lab_wire.sym} 920 -380 0 0 {name=l13 lab=yd}
C {lab_wire.sym} 1400 -460 0 0 {name=l14 lab=xd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -460 0 0 {name=M12 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.75 of M10
centres the output CM} 1550 -415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -300 0 0 {name=M13 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cmfbn diode
fingers as M1, M5 of ota} 1550 -255 0 0 0.2 0.2 {}
