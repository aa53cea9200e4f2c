v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -1060 -680 880 -680 {}
L 4 -1060 -620 880 -620 {}
T {sample_hold   differential track and hold on 1 pF} -1050 -668 0 0 0.6 0.6 {}
T {gate drive} -940 -380 0 0 0.4 0.4 {}
T {track switches} -220 -560 0 0 0.4 0.4 {}
T {clear switch} 200 -160 0 0 0.4 0.4 {}
T {hold capacitors} 600 -320 0 0 0.4 0.4 {}
N -900 -230 -800 -230 {lab=hold_track}
N -900 170 -800 170 {lab=hold_rst}
N -300 -390 -180 -390 {lab=in_p}
N -180 -330 -180 -390 {lab=in_p}
N -180 -390 80 -390 {lab=in_p}
N 80 -390 80 -330 {lab=in_p}
N -180 -270 -180 -210 {lab=hold_p}
N -180 -210 80 -210 {lab=hold_p}
N 80 -210 80 -270 {lab=hold_p}
N 80 -210 760 -210 {lab=hold_p}
N -180 -300 -170 -300 {lab=vss}
N -170 -300 -170 -250 {lab=vss}
N -170 -250 -90 -250 {lab=vss}
N 80 -300 90 -300 {lab=vddpix}
N 90 -300 90 -350 {lab=vddpix}
N 90 -350 170 -350 {lab=vddpix}
N -300 390 -180 390 {lab=in_n}
N -180 330 -180 390 {lab=in_n}
N -180 390 80 390 {lab=in_n}
N 80 390 80 330 {lab=in_n}
N -180 270 -180 210 {lab=hold_n}
N -180 210 80 210 {lab=hold_n}
N 80 210 80 270 {lab=hold_n}
N 80 210 760 210 {lab=hold_n}
N -180 300 -170 300 {lab=vss}
N -170 300 -170 250 {lab=vss}
N -170 250 -90 250 {lab=vss}
N 80 300 90 300 {lab=vddpix}
N 90 300 90 350 {lab=vddpix}
N 90 350 170 350 {lab=vddpix}
N 220 -30 220 -90 {lab=hold_p}
N 220 -90 480 -90 {lab=hold_p}
N 480 -90 480 -30 {lab=hold_p}
N 350 -90 350 -210 {lab=hold_p}
N 220 30 220 90 {lab=hold_n}
N 220 90 480 90 {lab=hold_n}
N 480 90 480 30 {lab=hold_n}
N 350 90 350 210 {lab=hold_n}
N 220 0 230 0 {lab=vss}
N 230 0 230 50 {lab=vss}
N 230 50 310 50 {lab=vss}
N 480 0 490 0 {lab=vddpix}
N 490 0 490 -50 {lab=vddpix}
N 490 -50 570 -50 {lab=vddpix}
N 640 -180 640 -210 {lab=hold_p}
N 640 180 640 210 {lab=hold_n}
C {iopin.sym} -900 -560 0 1 {name=p1 lab=vddpix}
C {iopin.sym} -900 -520 0 1 {name=p2 lab=vdd}
C {iopin.sym} -900 -480 0 1 {name=p3 lab=vss}
C {iopin.sym} -900 -230 0 1 {name=p4 lab=hold_track}
C {iopin.sym} -900 170 0 1 {name=p5 lab=hold_rst}
C {iopin.sym} -300 -390 0 1 {name=p6 lab=in_p}
C {iopin.sym} -300 390 0 1 {name=p7 lab=in_n}
C {iopin.sym} 760 -210 0 0 {name=p8 lab=hold_p}
C {iopin.sym} 760 210 0 0 {name=p9 lab=hold_n}
C {level_shifter.sym} -700 -200 0 0 {name=X1}
C {level_shifter.sym} -700 200 0 0 {name=X2}
C {lab_pin.sym} -800 -210 0 0 {name=l1 lab=track_off}
C {lab_pin.sym} -800 -190 0 0 {name=l2 lab=vddpix}
C {lab_pin.sym} -600 -230 0 1 {name=l3 lab=track_on}
C {lab_pin.sym} -600 -210 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -600 -190 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -800 190 0 0 {name=l6 lab=clear_off}
C {lab_pin.sym} -800 210 0 0 {name=l7 lab=vddpix}
C {lab_pin.sym} -600 170 0 1 {name=l8 lab=clear_on}
C {lab_pin.sym} -600 190 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -600 210 0 1 {name=l10 lab=vss}
T {track phase at pixel-rail swing} -760 -150 0 0 0.2 0.2 {}
T {clear phase at pixel-rail swing} -760 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -740 0 0 0 {name=CW1
model=cparasitic
C=3f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -540 0 0 0 {name=CW2
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} -740 -30 0 0 {name=l11 lab=track_on}
C {lab_pin.sym} -740 30 0 0 {name=l12 lab=vss}
C {lab_pin.sym} -540 -30 0 0 {name=l13 lab=track_off}
C {lab_pin.sym} -540 30 0 0 {name=l14 lab=vss}
T {wire-load estimates, gate lines} -760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -300 0 0 {name=M1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -300 2 1 {name=M2
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 300 2 1 {name=M3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 300 0 0 {name=M4
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -220 -300 0 0 {name=l20 lab=track_on}
C {lab_pin.sym} 40 -300 0 0 {name=l21 lab=track_off}
C {lab_pin.sym} -90 -250 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 170 -350 0 1 {name=l23 lab=vddpix}
C {lab_pin.sym} -220 300 0 0 {name=l24 lab=track_on}
C {lab_pin.sym} 40 300 0 0 {name=l25 lab=track_off}
C {lab_pin.sym} -90 250 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 170 350 0 1 {name=l27 lab=vddpix}
T {2.5 kOhm max, 2.5 ns on 1 pF,
small for low injection} -240 -500 0 0 0.2 0.2 {}
T {complement, nearly off
near vcm, body at vddpix} 20 -500 0 0 0.2 0.2 {}
T {mirror of M1} -240 460 0 0 0.2 0.2 {}
T {mirror of M2} 20 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M5
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 0 2 1 {name=M6
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 0 {name=l30 lab=clear_on}
C {lab_pin.sym} 440 0 0 0 {name=l31 lab=clear_off}
C {lab_pin.sym} 310 50 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 570 -50 0 1 {name=l33 lab=vddpix}
T {equalises within one 20 ns
cycle, injection on both sides} 20 120 0 0 0.2 0.2 {}
T {complement} 440 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 -150 0 0 {name=C1
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 640 150 2 1 {name=C2
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 640 -120 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 640 120 0 0 {name=l35 lab=vss}
T {1 pF} 700 -120 0 0 0.2 0.2 {}
T {1 pF} 700 100 0 0 0.2 0.2 {}
