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
T {park switches} 640 -590 0 0 0.4 0.4 {}
T {park decode} -1040 400 0 0 0.4 0.4 {}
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
N -960 450 -780 450 {lab=vdd}
N -960 470 -960 450 {lab=vdd}
N -800 470 -800 450 {lab=vdd}
N -960 500 -950 500 {lab=vdd}
N -950 500 -950 450 {lab=vdd}
N -800 500 -790 500 {lab=vdd}
N -790 500 -790 450 {lab=vdd}
N -960 530 -960 590 {lab=park_b}
N -800 530 -800 560 {lab=park_b}
N -960 560 -800 560 {lab=park_b}
N -960 650 -960 680 {lab=park_mid}
N -960 740 -960 760 {lab=vss}
N -960 760 -840 760 {lab=vss}
N -960 620 -950 620 {lab=vss}
N -960 710 -950 710 {lab=vss}
N -950 620 -950 760 {lab=vss}
N 320 -510 320 -560 {lab=vcm}
N 320 -560 580 -560 {lab=vcm}
N 580 -510 580 -560 {lab=vcm}
N 450 -560 450 -590 {lab=vcm}
N 320 -450 320 -400 {lab=hold_p}
N 320 -400 580 -400 {lab=hold_p}
N 580 -450 580 -400 {lab=hold_p}
N 450 -400 450 -210 {lab=hold_p}
N 320 -480 330 -480 {lab=vss}
N 330 -480 330 -430 {lab=vss}
N 330 -430 410 -430 {lab=vss}
N 580 -480 590 -480 {lab=vddpix}
N 590 -480 590 -530 {lab=vddpix}
N 590 -530 670 -530 {lab=vddpix}
N 320 510 320 560 {lab=vcm}
N 320 560 580 560 {lab=vcm}
N 580 510 580 560 {lab=vcm}
N 450 560 450 590 {lab=vcm}
N 320 450 320 400 {lab=hold_n}
N 320 400 580 400 {lab=hold_n}
N 580 450 580 400 {lab=hold_n}
N 450 400 450 210 {lab=hold_n}
N 320 480 330 480 {lab=vss}
N 330 480 330 530 {lab=vss}
N 330 530 410 530 {lab=vss}
N 580 480 590 480 {lab=vddpix}
N 590 480 590 430 {lab=vddpix}
N 590 430 670 430 {lab=vddpix}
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
C {iopin.sym} -900 -440 0 1 {name=p10 lab=vcm}
C {iopin.sym} -900 -400 0 1 {name=p11 lab=ota_rst}
C {sg13g2_pr/sg13_lv_pmos.sym} -980 500 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 500 0 0 {name=M12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -980 620 0 0 {name=M13
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -980 710 0 0 {name=M14
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1000 500 0 0 {name=l40 lab=hold_rst}
C {lab_pin.sym} -840 500 0 0 {name=l41 lab=ota_rst}
C {lab_pin.sym} -1000 620 0 0 {name=l42 lab=hold_rst}
C {lab_pin.sym} -1000 710 0 0 {name=l43 lab=ota_rst}
C {lab_pin.sym} -780 450 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} -840 760 0 1 {name=l45 lab=vss}
C {lab_wire.sym} -880 560 0 0 {name=l65 lab=park_b}
T {NAND of the two resets, minimum core-rail
logic; parked only when both are high} -1040 780 0 0 0.2 0.2 {}
C {level_shifter.sym} -700 590 0 0 {name=X3}
C {lab_pin.sym} -800 580 0 0 {name=l46 lab=park_on}
C {lab_pin.sym} -800 600 0 0 {name=l47 lab=vddpix}
C {lab_pin.sym} -600 560 0 1 {name=l48 lab=park_off}
C {lab_pin.sym} -600 580 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -600 600 0 1 {name=l50 lab=vss}
T {park phase at pixel-rail swing} -760 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -740 730 0 0 {name=CW3
model=cparasitic
C=3f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -540 730 0 0 {name=CW4
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} -740 700 0 0 {name=l51 lab=park_on}
C {lab_pin.sym} -740 760 0 0 {name=l52 lab=vss}
C {lab_pin.sym} -540 700 0 0 {name=l53 lab=park_off}
C {lab_pin.sym} -540 760 0 0 {name=l54 lab=vss}
T {wire-load estimates, park lines} -680 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -480 0 0 {name=M7
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -480 2 1 {name=M8
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 480 0 0 {name=M9
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 480 2 1 {name=M10
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -480 0 0 {name=l55 lab=park_on}
C {lab_pin.sym} 540 -480 0 0 {name=l56 lab=park_off}
C {lab_pin.sym} 410 -430 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 670 -530 0 1 {name=l58 lab=vddpix}
C {lab_pin.sym} 450 -590 0 1 {name=l59 lab=vcm}
C {lab_pin.sym} 280 480 0 0 {name=l60 lab=park_on}
C {lab_pin.sym} 540 480 0 0 {name=l61 lab=park_off}
C {lab_pin.sym} 410 530 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 670 430 0 1 {name=l63 lab=vddpix}
C {lab_pin.sym} 450 590 0 1 {name=l64 lab=vcm}
T {held node to vcm in a parked idle,
within one 20 ns cycle on 1 pF} 640 -470 0 0 0.2 0.2 {}
T {complement, for a node above 2 V} 640 -440 0 0 0.2 0.2 {}
T {mirror of M7 and M8} 640 460 0 0 0.2 0.2 {}
