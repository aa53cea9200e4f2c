v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -100 -840 1760 -840 {}
L 4 -100 -780 1760 -780 {}
T {ota_bias.sch  constant-gm reference and cascode refresh levels} -80 -828 0 0 0.5 0.5 {}
T {start-up} -40 -640 0 0 0.3 0.3 {}
T {constant-gm reference} 420 -640 0 0 0.3 0.3 {}
T {NMOS cascode level} 900 -640 0 0 0.3 0.3 {}
T {PMOS cascode level} 1360 -640 0 0 0.3 0.3 {}
T {The replica current of M8 is large on purpose. A rail ramp couples the
cascode gates below ground through Cff, and M6 of the amplifier stays off
until vb6 has recharged them. M12 returns the current to vss, so that it
does not lift tap6.} -80 -750 0 0 0.25 0.25 {}
T {Each folding node sits midway between its rail and the output's
extreme, vcm - 0.2 V or vcm + 0.2 V. The taps are referred to vcm, and
the two dividers draw from vcm in opposite directions.} 900 -750 0 0 0.25 0.25 {}

N -60 -600 1400 -600 {lab=vdd}
N -60 0 1600 0 {lab=vss}

N 20 -600 20 -530 {lab=vdd}
N 20 -530 20 -500 {lab=vdd}
N 20 -470 20 -330 {lab=kick}
N 20 -300 20 -270 {lab=vss}
N 20 -270 20 0 {lab=vss}
N 20 -360 140 -360 {lab=kick}
N 180 -390 480 -390 {lab=vbp}
N 180 -360 180 -330 {lab=vss}
N 180 -330 180 0 {lab=vss}

N 480 -600 480 -530 {lab=vdd}
N 480 -530 480 -500 {lab=vdd}
N 720 -600 720 -530 {lab=vdd}
N 720 -530 720 -500 {lab=vdd}
N 520 -500 680 -500 {lab=vbp}
N 520 -500 520 -450 {lab=vbp}
N 480 -450 520 -450 {lab=vbp}
N 480 -470 480 -330 {lab=vbp}
N 400 -300 480 -300 {lab=vss}
N 720 -470 720 -330 {lab=vbn}
N 680 -300 680 -380 {lab=vbn}
N 680 -380 720 -380 {lab=vbn}
N 520 -300 680 -300 {lab=vbn}
N 600 -300 600 -240 {lab=vbn}
N 720 -300 720 -270 {lab=vss}
N 720 -270 720 0 {lab=vss}
N 480 -270 480 -210 {lab=src}
N 480 -150 480 0 {lab=vss}

N 1000 -600 1000 -530 {lab=vdd}
N 1000 -530 1000 -500 {lab=vdd}
N 1000 -470 1000 -380 {lab=vb6}
N 960 -350 960 -420 {lab=vb6}
N 960 -420 1000 -420 {lab=vb6}
N 900 -420 960 -420 {lab=vb6}
N 1000 -350 1080 -350 {lab=vss}
N 1000 -320 1000 -230 {lab=tap6}
N 1000 -270 1200 -270 {lab=tap6}
N 1000 -200 1000 -170 {lab=vss}
N 1000 -170 1000 0 {lab=vss}
N 1200 -300 1200 -230 {lab=tap6}
N 1200 -170 1200 0 {lab=vss}
N 1200 -360 1400 -360 {lab=vcm}
N 1340 -360 1340 -320 {lab=vcm}

N 1400 -600 1400 -550 {lab=vdd}
N 1400 -490 1400 -430 {lab=tap7}
N 1400 -370 1400 -360 {lab=vcm}
N 1400 -460 1600 -460 {lab=tap7}
N 1600 -460 1600 -430 {lab=tap7}
N 1600 -400 1680 -400 {lab=vdd}
N 1560 -400 1560 -340 {lab=vb7}
N 1560 -340 1600 -340 {lab=vb7}
N 1600 -370 1600 -230 {lab=vb7}
N 1600 -300 1680 -300 {lab=vb7}
N 1600 -200 1600 -170 {lab=vss}
N 1600 -170 1600 0 {lab=vss}

C {iopin.sym} -60 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -60 0 0 1 {name=p2 lab=vss}
C {iopin.sym} 600 -240 0 0 {name=p3 lab=vbn}
C {iopin.sym} 900 -420 0 1 {name=p4 lab=vb6}
C {iopin.sym} 1680 -300 0 0 {name=p5 lab=vb7}
C {iopin.sym} 1340 -320 0 0 {name=p6 lab=vcm}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=M6 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tens of nA, so M7 wins} 30 -455 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -500 0 0 {name=l1 lab=vss}
C {lab_wire.sym} 20 -420 0 0 {name=l2 lab=kick}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {releases the kick
above 0.2 V on vbn} 30 -255 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -360 0 0 {name=M5 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls vbp down
while off} 190 -315 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 1 {name=M3 l=2u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror diode
long for output resistance} 470 -455 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -500 0 0 {name=M4 l=2u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output, twin of M3} 730 -455 0 0 0.2 0.2 {}
C {lab_wire.sym} 600 -500 0 0 {name=l4 lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 1 {name=M2 l=0.3u w=24u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {four units of M1
gm of M1 set by Rs} 470 -255 0 1 0.2 0.2 {}
C {lab_pin.sym} 400 -300 0 0 {name=l5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=M1 l=0.3u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {at the density of M2a
of the ota, shares its gm} 730 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 -180 0 0 {name=R1 w=1u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rs, 15 kOhm
rppd drifts less than rhigh} 495 -120 0 0 0.2 0.2 {}
C {lab_wire.sym} 480 -240 0 0 {name=l6 lab=src}

C {sg13g2_pr/sg13_lv_pmos.sym} 980 -500 0 0 {name=M8 l=2u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two units of M3
half the reference} 1010 -455 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 -500 0 0 {name=l7 lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -350 0 0 {name=M9 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two fingers of M6
vb6 - VGS6 = tap6} 1010 -305 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 -350 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -200 0 0 {name=M12 l=0.3u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two units of M1
sinks what M8 sources} 1010 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 -200 0 0 {name=l9 lab=vbn}
C {sg13g2_pr/rhigh.sym} 1200 -330 0 0 {name=R2 w=0.5u l=43.3u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {tap6 near 0.17 V} 1215 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 -200 0 0 {name=R3 w=0.5u l=18u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {lower leg of tap6} 1215 -130 0 0 0.2 0.2 {}
C {lab_wire.sym} 1180 -270 0 0 {name=l10 lab=tap6}

C {sg13g2_pr/rhigh.sym} 1400 -520 0 0 {name=R4 w=0.5u l=16.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {tap7 with the current of M11} 1490 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 -400 0 0 {name=R5 w=0.5u l=41.2u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {lower leg of tap7} 1415 -330 0 0 0.2 0.2 {}
C {lab_wire.sym} 1500 -460 0 0 {name=l11 lab=tap7}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -400 0 0 {name=M11 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {density of M7 of the ota
vb7 + VSG7 = tap7} 1630 -355 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 -400 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -200 0 0 {name=M10 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one unit of M1} 1630 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 -200 0 0 {name=l13 lab=vbn}
