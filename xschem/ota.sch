v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -1560 -990 1560 -990 {}
L 4 -1560 -930 1560 -930 {}
T {ota.sch  feedforward-regulated folded cascode, inverter-based input} -1540 -978 0 0 0.5 0.5 {}
T {Cff6 (Cf6a with Cf6c) is split between d3 and d2 of
the other half. Coupled from d2 alone, M6 is overdriven
and the gain expression is off by up to three times.} -1540 -150 0 0 0.25 0.25 {}
T {The refresh switches are weak on purpose. A strong
switch ties the cascode gates to the replica node
inside both reset loops and costs about 10 degrees
of common-mode margin.} 1120 -150 0 0 0.25 0.25 {}
T {M18a and M18b sit on the ground side for full gate
drive. Open, a switch lets its plate fall below ground
and conducts backwards, so it is kept narrow.} 300 -820 0 0 0.25 0.25 {}

N -1060 -840 1060 -840 {lab=vdd}
N -1060 0 1060 0 {lab=vss}

N -980 -840 -980 -770 {lab=vdd}
N -980 -770 -980 -740 {lab=vdd}
N -980 -710 -980 -610 {lab=d2a}
N -980 -650 -500 -650 {lab=d2a}
N -500 -650 -500 -230 {lab=d2a}
N -980 -580 -900 -580 {lab=vdd}
N -980 -550 -980 -390 {lab=outn}
N -1040 -480 -980 -480 {lab=outn}
N -980 -480 -700 -480 {lab=outn}
N -980 -360 -900 -360 {lab=vss}
N -980 -330 -980 -90 {lab=d3a}
N -980 -260 -280 -260 {lab=d3a}
N -980 -60 -980 -30 {lab=vss}
N -980 -30 -980 0 {lab=vss}

N 980 -840 980 -770 {lab=vdd}
N 980 -770 980 -740 {lab=vdd}
N 980 -710 980 -610 {lab=d2b}
N 500 -650 980 -650 {lab=d2b}
N 500 -650 500 -230 {lab=d2b}
N 900 -580 980 -580 {lab=vdd}
N 980 -550 980 -390 {lab=outp}
N 980 -480 1040 -480 {lab=outp}
N 700 -480 980 -480 {lab=outp}
N 900 -360 980 -360 {lab=vss}
N 980 -330 980 -90 {lab=d3b}
N 280 -260 980 -260 {lab=d3b}
N 980 -60 980 -30 {lab=vss}
N 980 -30 980 0 {lab=vss}

N 0 -840 0 -770 {lab=vdd}
N 0 -770 0 -740 {lab=vdd}
N 0 -710 0 -680 {lab=tp}
N -280 -680 280 -680 {lab=tp}
N -280 -680 -280 -630 {lab=tp}
N -280 -630 -280 -600 {lab=tp}
N 280 -680 280 -630 {lab=tp}
N 280 -630 280 -600 {lab=tp}
N -280 -570 -280 -260 {lab=d3a}
N 280 -570 280 -260 {lab=d3b}
N -500 -200 -420 -200 {lab=vss}
N 420 -200 500 -200 {lab=vss}
N -500 -170 -500 -130 {lab=tn}
N 500 -170 500 -130 {lab=tn}
N -500 -130 500 -130 {lab=tn}
N 0 -130 0 -90 {lab=tn}
N 0 -60 0 -30 {lab=vss}
N 0 -30 0 0 {lab=vss}

N 0 -490 0 -460 {lab=vdd}
N 0 -430 0 -370 {lab=rst_b}
N 0 -340 0 -310 {lab=vss}
N -40 -460 -40 -340 {lab=ota_rst}
N -100 -400 -40 -400 {lab=ota_rst}

N -1420 -580 -1020 -580 {lab=g7a}
N -1160 -650 -1160 -580 {lab=g7a}
N -1420 -650 -1420 -580 {lab=g7a}
N -1300 -580 -1300 -550 {lab=g7a}
N -1500 -760 -1160 -760 {lab=vb7}
N -1160 -760 -1160 -710 {lab=vb7}
N -1420 -760 -1420 -710 {lab=vb7}
N -1160 -680 -1080 -680 {lab=vdd}
N -1420 -680 -1340 -680 {lab=vss}
N -1450 -360 -1020 -360 {lab=g6a}
N -1160 -360 -1160 -310 {lab=g6a}
N -1420 -360 -1420 -310 {lab=g6a}
N -1500 -180 -1160 -180 {lab=vb6}
N -1160 -250 -1160 -180 {lab=vb6}
N -1420 -250 -1420 -180 {lab=vb6}
N -1160 -280 -1080 -280 {lab=vss}
N -1420 -280 -1340 -280 {lab=vdd}

N 1020 -580 1420 -580 {lab=g7b}
N 1160 -650 1160 -580 {lab=g7b}
N 1420 -650 1420 -580 {lab=g7b}
N 1300 -580 1300 -550 {lab=g7b}
N 1160 -760 1500 -760 {lab=vb7}
N 1160 -760 1160 -710 {lab=vb7}
N 1420 -760 1420 -710 {lab=vb7}
N 1080 -680 1160 -680 {lab=vdd}
N 1340 -680 1420 -680 {lab=vss}
N 1020 -360 1450 -360 {lab=g6b}
N 1160 -360 1160 -310 {lab=g6b}
N 1420 -360 1420 -310 {lab=g6b}
N 1160 -180 1500 -180 {lab=vb6}
N 1160 -250 1160 -180 {lab=vb6}
N 1420 -250 1420 -180 {lab=vb6}
N 1080 -280 1160 -280 {lab=vss}
N 1340 -280 1420 -280 {lab=vdd}

N -700 -480 -700 -470 {lab=outn}
N -700 -410 -700 -380 {lab=xda}
N -700 -350 -700 -320 {lab=vss}
N 700 -480 700 -470 {lab=outp}
N 700 -410 700 -380 {lab=xdb}
N 700 -350 700 -320 {lab=vss}

C {iopin.sym} -1060 -840 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1060 0 0 1 {name=p2 lab=vss}
C {iopin.sym} -540 -200 0 1 {name=p3 lab=inp}
C {iopin.sym} 540 -200 0 0 {name=p4 lab=inn}
C {iopin.sym} -1040 -480 0 1 {name=p5 lab=outn}
C {iopin.sym} 1040 -480 0 0 {name=p6 lab=outp}
C {iopin.sym} -1020 -740 0 1 {name=p7 lab=cmfbp}
C {iopin.sym} -1020 -60 0 1 {name=p8 lab=cmfbn}
C {iopin.sym} -1500 -760 0 1 {name=p9 lab=vb7}
C {iopin.sym} -1500 -180 0 1 {name=p10 lab=vb6}
C {iopin.sym} -100 -400 0 1 {name=p11 lab=ota_rst}

C {lab_wire.sym} -560 -650 0 0 {name=l44 lab=d2a}
C {lab_wire.sym} 560 -650 0 1 {name=l45 lab=d2b}
C {lab_wire.sym} -330 -260 0 0 {name=l46 lab=d3a}
C {lab_wire.sym} 330 -260 0 1 {name=l47 lab=d3b}
C {lab_wire.sym} -200 -130 0 0 {name=l48 lab=tn}
C {lab_wire.sym} -150 -680 0 0 {name=l49 lab=tp}
C {lab_wire.sym} -1080 -580 0 0 {name=l50 lab=g7a}
C {lab_wire.sym} 1080 -580 0 1 {name=l51 lab=g7b}
C {lab_wire.sym} -1080 -360 0 0 {name=l52 lab=g6a}
C {lab_wire.sym} 1080 -360 0 1 {name=l53 lab=g6b}
C {lab_wire.sym} -700 -395 0 0 {name=l54 lab=xda}
C {lab_wire.sym} 700 -395 0 1 {name=l55 lab=xdb}

C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -740 0 0 {name=M8a l=0.8u w=45u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
T {27 uA, 0.8 um halves 1/f noise} -970 -695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -580 0 0 {name=M7a l=0.3u w=9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4.5 uA, short for the second pole} -970 -535 0 0 0.2 0.2 {}
C {lab_pin.sym} -900 -580 0 1 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -360 0 0 {name=M6a l=1u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4.5 uA, 1 um for gm/gds} -970 -315 0 0 0.2 0.2 {}
C {lab_pin.sym} -900 -360 0 1 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -60 0 0 {name=M5a l=0.5u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {7.4 uA, above M4 at all corners} -905 -75 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -740 0 1 {name=M8b l=0.8u w=45u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twin of M8a} 970 -695 0 1 0.2 0.2 {}
C {lab_pin.sym} 1020 -740 0 1 {name=l3 lab=cmfbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -580 0 1 {name=M7b l=0.3u w=9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twin of M7a} 970 -535 0 1 0.2 0.2 {}
C {lab_pin.sym} 900 -580 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -360 0 1 {name=M6b l=1u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {twin of M6a} 970 -315 0 1 0.2 0.2 {}
C {lab_pin.sym} 900 -360 0 0 {name=l5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -60 0 1 {name=M5b l=0.5u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {twin of M5a} 905 -75 0 1 0.2 0.2 {}
C {lab_pin.sym} 1020 -60 0 1 {name=l6 lab=cmfbn}

C {sg13g2_pr/sg13_lv_pmos.sym} -20 -740 0 0 {name=M4 l=0.8u w=9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {5.7 uA, kept below M5} 95 -760 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 -740 0 0 {name=l7 lab=cmfbp}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -600 0 0 {name=M3a l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.9 uA, low density} -270 -555 0 0 0.2 0.2 {}
C {lab_pin.sym} -320 -600 0 0 {name=l8 lab=inp}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 1 {name=M3b l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twin of M3a} 270 -555 0 1 0.2 0.2 {}
C {lab_pin.sym} 320 -600 0 1 {name=l9 lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -200 0 0 {name=M2a l=0.3u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {23 uA, moderate inversion} -490 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} -420 -200 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -200 0 1 {name=M2b l=0.3u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {twin of M2a} 490 -155 0 1 0.2 0.2 {}
C {lab_pin.sym} 420 -200 0 0 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -60 0 0 {name=M1 l=0.5u w=110u ng=55 m=1 model=sg13_lv_nmos spiceprefix=X}
T {45 uA, fingers as cmfbn diode} 95 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 -60 0 0 {name=l12 lab=cmfbn}

C {sg13g2_pr/sg13_lv_pmos.sym} -20 -460 0 0 {name=M9p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the NMOS} 95 -480 0 0 0.2 0.2 {}
C {vdd.sym} 0 -490 0 0 {name=l13 lab=vdd global=false}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -340 0 0 {name=M9n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset inverter} 95 -360 0 0 0.2 0.2 {}
C {gnd.sym} 0 -310 0 0 {name=l14 lab=vss global=false}
C {lab_pin.sym} 0 -400 0 1 {name=l15 lab=rst_b}

C {sg13g2_pr/sg13_lv_pmos.sym} -1180 -680 0 0 {name=M13a l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M11a} -1150 -635 0 0 0.2 0.2 {}
C {lab_pin.sym} -1200 -680 0 0 {name=l16 lab=rst_b}
C {lab_pin.sym} -1080 -680 0 1 {name=l17 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1440 -680 2 1 {name=M12a l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M10a} -1410 -635 0 0 0.2 0.2 {}
C {lab_pin.sym} -1460 -680 0 0 {name=l18 lab=ota_rst}
C {lab_pin.sym} -1340 -680 0 1 {name=l19 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -1300 -520 0 0 {name=Cf7a model=cap_cmim w=15.5u l=15.5u m=1 spiceprefix=X}
T {0.36 pF, 20 Cgg of M7} -1285 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} -1300 -490 0 0 {name=l20 lab=d3b}
C {sg13g2_pr/cap_cmim.sym} -1250 -390 2 1 {name=Cf6a model=cap_cmim w=17.3u l=17.3u m=1 spiceprefix=X}
T {0.45 pF, half of Cff6} -1235 -445 0 0 0.2 0.2 {}
C {lab_pin.sym} -1250 -420 0 0 {name=l21 lab=d3b}
C {sg13g2_pr/cap_cmim.sym} -1450 -390 2 1 {name=Cf6c model=cap_cmim w=17.3u l=17.3u m=1 spiceprefix=X}
T {0.45 pF, Cff6 = 20 Cgg of M6} -1435 -445 0 0 0.2 0.2 {}
C {lab_pin.sym} -1450 -420 0 0 {name=l22 lab=d2b}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 -280 0 0 {name=M10a l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak refresh
0.25 to 0.5 MOhm} -1150 -235 0 0 0.2 0.2 {}
C {lab_pin.sym} -1200 -280 0 0 {name=l23 lab=ota_rst}
C {lab_pin.sym} -1080 -280 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1440 -280 2 1 {name=M11a l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {complement
cancels injection} -1410 -235 0 0 0.2 0.2 {}
C {lab_pin.sym} -1460 -280 0 0 {name=l25 lab=rst_b}
C {lab_pin.sym} -1340 -280 0 1 {name=l26 lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -680 0 1 {name=M13b l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twin of M13a} 1150 -635 0 1 0.2 0.2 {}
C {lab_pin.sym} 1200 -680 0 1 {name=l27 lab=rst_b}
C {lab_pin.sym} 1080 -680 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -680 2 0 {name=M12b l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {twin of M12a} 1410 -635 0 1 0.2 0.2 {}
C {lab_pin.sym} 1460 -680 0 1 {name=l29 lab=ota_rst}
C {lab_pin.sym} 1340 -680 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1500 -760 0 1 {name=l31 lab=vb7}
C {sg13g2_pr/cap_cmim.sym} 1300 -520 0 1 {name=Cf7b model=cap_cmim w=15.5u l=15.5u m=1 spiceprefix=X}
T {twin of Cf7a} 1285 -470 0 1 0.2 0.2 {}
C {lab_pin.sym} 1300 -490 0 1 {name=l32 lab=d3a}
C {sg13g2_pr/cap_cmim.sym} 1250 -390 2 0 {name=Cf6b model=cap_cmim w=17.3u l=17.3u m=1 spiceprefix=X}
T {twin of Cf6a} 1235 -445 0 1 0.2 0.2 {}
C {lab_pin.sym} 1250 -420 0 1 {name=l33 lab=d3a}
C {sg13g2_pr/cap_cmim.sym} 1450 -390 2 0 {name=Cf6d model=cap_cmim w=17.3u l=17.3u m=1 spiceprefix=X}
T {twin of Cf6c} 1435 -445 0 1 0.2 0.2 {}
C {lab_pin.sym} 1450 -420 0 1 {name=l34 lab=d2a}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -280 0 1 {name=M10b l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {twin of M10a} 1150 -235 0 1 0.2 0.2 {}
C {lab_pin.sym} 1200 -280 0 1 {name=l35 lab=ota_rst}
C {lab_pin.sym} 1080 -280 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -280 2 0 {name=M11b l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twin of M11a} 1410 -235 0 1 0.2 0.2 {}
C {lab_pin.sym} 1460 -280 0 1 {name=l37 lab=rst_b}
C {lab_pin.sym} 1340 -280 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1500 -180 0 1 {name=l39 lab=vb6}

C {sg13g2_pr/cap_cmim.sym} -700 -440 0 0 {name=Cda model=cap_cmim w=38u l=38u m=1 spiceprefix=X}
T {2.2 pF, reset margins above 60 deg} -715 -468 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 -350 0 0 {name=M18a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.6 kOhm, low leak} -685 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} -740 -350 0 0 {name=l40 lab=ota_rst}
C {gnd.sym} -700 -320 0 0 {name=l41 lab=vss global=false}
C {sg13g2_pr/cap_cmim.sym} 700 -440 0 1 {name=Cdb model=cap_cmim w=38u l=38u m=1 spiceprefix=X}
T {twin of Cda} 715 -468 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -350 0 1 {name=M18b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {twin of M18a} 685 -300 0 1 0.2 0.2 {}
C {lab_pin.sym} 740 -350 0 1 {name=l42 lab=ota_rst}
C {gnd.sym} 700 -320 0 0 {name=l43 lab=vss global=false}
