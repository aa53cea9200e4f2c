v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -1480 -1760 2600 -1760 {}
L 4 -1480 -1700 2600 -1700 {}
T {cr_network   sampling and charge-redistribution network} -1470 -1748 0 0 0.6 0.6 {}
T {gate drive} -1400 -920 0 0 0.4 0.4 {}
T {break before make for the ground switches} -520 -1660 0 0 0.4 0.4 {}
T {column-side switches} -640 -840 0 0 0.4 0.4 {}
T {CS+ and CS-, four units each} -240 -760 0 0 0.4 0.4 {}
T {top-plate switches to vcm} 360 -1020 0 0 0.4 0.4 {}
T {amplify switches} 960 -680 0 0 0.4 0.4 {}
T {range shift} 1040 -520 0 0 0.4 0.4 {}
T {CF shorting switches and CF} 1680 -660 0 0 0.4 0.4 {}
T {ground_p rises only once amp_off has opened the vcm switch of COS+
and falls with amp itself, so that vcm is never shorted to ground
through the two switches. M29 and M32 read the pixel-rail gate lines
into the core-rail nodes. ground_n does the same for COS- on the
inverse phase.} 1000 -1620 0 0 0.3 0.3 {}
N -560 -1560 530 -1560 {lab=vdd}
N -560 -1200 800 -1200 {lab=vss}
N -380 -1470 -380 -1560 {lab=vdd}
N -380 -1440 -370 -1440 {lab=vdd}
N -370 -1440 -370 -1560 {lab=vdd}
N -380 -1410 -380 -1350 {lab=amp_b}
N -380 -1290 -380 -1200 {lab=vss}
N -380 -1320 -370 -1320 {lab=vss}
N -370 -1320 -370 -1200 {lab=vss}
N -420 -1440 -420 -1320 {lab=amp}
N -420 -1380 -480 -1380 {lab=amp}
N -380 -1380 -220 -1380 {lab=amp_b}
N -220 -1440 -220 -1320 {lab=amp_b}
N -180 -1470 -180 -1560 {lab=vdd}
N -180 -1440 -170 -1440 {lab=vdd}
N -170 -1440 -170 -1560 {lab=vdd}
N -180 -1410 -180 -1350 {lab=ground_p}
N -180 -1290 -180 -1200 {lab=vss}
N -180 -1320 -170 -1320 {lab=vss}
N -170 -1320 -170 -1200 {lab=vss}
N -180 -1380 260 -1380 {lab=ground_p}
N 60 -1350 60 -1380 {lab=ground_p}
N 60 -1290 60 -1200 {lab=vss}
N 60 -1320 70 -1320 {lab=vss}
N 70 -1320 70 -1200 {lab=vss}
N 200 -1350 200 -1380 {lab=ground_p}
N 200 -1290 200 -1200 {lab=vss}
N 480 -1440 480 -1320 {lab=amp}
N 480 -1380 420 -1380 {lab=amp}
N 520 -1470 520 -1560 {lab=vdd}
N 520 -1440 530 -1440 {lab=vdd}
N 530 -1440 530 -1560 {lab=vdd}
N 520 -1410 520 -1350 {lab=ground_n}
N 520 -1290 520 -1200 {lab=vss}
N 520 -1320 530 -1320 {lab=vss}
N 530 -1320 530 -1200 {lab=vss}
N 520 -1380 860 -1380 {lab=ground_n}
N 660 -1350 660 -1380 {lab=ground_n}
N 660 -1290 660 -1200 {lab=vss}
N 660 -1320 670 -1320 {lab=vss}
N 670 -1320 670 -1200 {lab=vss}
N 800 -1350 800 -1380 {lab=ground_n}
N 800 -1290 800 -1200 {lab=vss}
N -1300 -810 -1200 -810 {lab=samp_sig_top}
N -1300 -570 -1200 -570 {lab=samp_sig}
N -1300 -230 -1200 -230 {lab=amp}
N -1300 170 -1200 170 {lab=ota_rst}
N -1300 570 -1200 570 {lab=samp_rst}
N -1300 810 -1200 810 {lab=samp_rst_top}
N -760 0 -680 0 {lab=col}
N -680 -660 -680 660 {lab=col}
N -680 -660 -580 -660 {lab=col}
N -680 660 -580 660 {lab=col}
N -580 -600 -580 -660 {lab=col}
N -580 -660 -320 -660 {lab=col}
N -320 -660 -320 -600 {lab=col}
N -580 -540 -580 -480 {lab=bot_p}
N -580 -480 -320 -480 {lab=bot_p}
N -320 -480 -320 -540 {lab=bot_p}
N -580 -570 -570 -570 {lab=vss}
N -570 -570 -570 -520 {lab=vss}
N -570 -520 -490 -520 {lab=vss}
N -320 -570 -310 -570 {lab=vddpix}
N -310 -570 -310 -620 {lab=vddpix}
N -310 -620 -230 -620 {lab=vddpix}
N -580 600 -580 660 {lab=col}
N -580 660 -320 660 {lab=col}
N -320 660 -320 600 {lab=col}
N -580 540 -580 480 {lab=bot_n}
N -580 480 -320 480 {lab=bot_n}
N -320 480 -320 540 {lab=bot_n}
N -580 570 -570 570 {lab=vss}
N -570 570 -570 520 {lab=vss}
N -570 520 -490 520 {lab=vss}
N -320 570 -310 570 {lab=vddpix}
N -310 570 -310 620 {lab=vddpix}
N -310 620 -230 620 {lab=vddpix}
N -320 -480 240 -480 {lab=bot_p}
N -320 480 240 480 {lab=bot_n}
N -160 -450 -160 -480 {lab=bot_p}
N -160 450 -160 480 {lab=bot_n}
N -200 -510 -200 -480 {lab=bot_p}
N -80 -510 -80 -480 {lab=bot_p}
N 40 -510 40 -480 {lab=bot_p}
N 160 -510 160 -480 {lab=bot_p}
N -200 -570 -200 -600 {lab=top_p}
N -80 -570 -80 -600 {lab=top_p}
N 40 -570 40 -600 {lab=top_p}
N 160 -570 160 -600 {lab=top_p}
N -200 510 -200 480 {lab=bot_n}
N -80 510 -80 480 {lab=bot_n}
N 40 510 40 480 {lab=bot_n}
N 160 510 160 480 {lab=bot_n}
N -200 570 -200 600 {lab=top_n}
N -80 570 -80 600 {lab=top_n}
N 40 570 40 600 {lab=top_n}
N 160 570 160 600 {lab=top_n}
N -100 -30 -100 -90 {lab=bot_p}
N -100 -90 160 -90 {lab=bot_p}
N 160 -90 160 -30 {lab=bot_p}
N -100 30 -100 90 {lab=bot_n}
N -100 90 160 90 {lab=bot_n}
N 160 90 160 30 {lab=bot_n}
N 30 -90 30 -480 {lab=bot_p}
N 30 90 30 480 {lab=bot_n}
N -100 0 -90 0 {lab=vss}
N -90 0 -90 50 {lab=vss}
N -90 50 -10 50 {lab=vss}
N 160 0 170 0 {lab=vddpix}
N 170 0 170 -50 {lab=vddpix}
N 170 -50 250 -50 {lab=vddpix}
N -200 -600 660 -600 {lab=top_p}
N -200 600 660 600 {lab=top_n}
N 300 -570 300 -600 {lab=top_p}
N 300 570 300 600 {lab=top_n}
N 400 -810 400 -870 {lab=vcm}
N 400 -870 660 -870 {lab=vcm}
N 660 -870 660 -810 {lab=vcm}
N 660 -870 720 -870 {lab=vcm}
N 400 -750 400 -690 {lab=top_p}
N 400 -690 660 -690 {lab=top_p}
N 660 -690 660 -750 {lab=top_p}
N 530 -690 530 -600 {lab=top_p}
N 400 -780 410 -780 {lab=vss}
N 410 -780 410 -730 {lab=vss}
N 410 -730 490 -730 {lab=vss}
N 660 -780 670 -780 {lab=vddpix}
N 670 -780 670 -830 {lab=vddpix}
N 670 -830 750 -830 {lab=vddpix}
N 400 810 400 870 {lab=vcm}
N 400 870 660 870 {lab=vcm}
N 660 870 660 810 {lab=vcm}
N 660 870 720 870 {lab=vcm}
N 400 750 400 690 {lab=top_n}
N 400 690 660 690 {lab=top_n}
N 660 690 660 750 {lab=top_n}
N 530 690 530 600 {lab=top_n}
N 400 780 410 780 {lab=vss}
N 410 780 410 730 {lab=vss}
N 410 730 490 730 {lab=vss}
N 660 780 670 780 {lab=vddpix}
N 670 780 670 830 {lab=vddpix}
N 670 830 750 830 {lab=vddpix}
N 660 -540 660 -600 {lab=top_p}
N 660 -600 920 -600 {lab=top_p}
N 920 -600 920 -540 {lab=top_p}
N 660 -480 660 -420 {lab=inp}
N 660 -420 920 -420 {lab=inp}
N 920 -420 920 -480 {lab=inp}
N 660 -510 670 -510 {lab=vss}
N 670 -510 670 -460 {lab=vss}
N 670 -460 750 -460 {lab=vss}
N 920 -510 930 -510 {lab=vddpix}
N 930 -510 930 -560 {lab=vddpix}
N 930 -560 1010 -560 {lab=vddpix}
N 660 540 660 600 {lab=top_n}
N 660 600 920 600 {lab=top_n}
N 920 600 920 540 {lab=top_n}
N 660 480 660 420 {lab=inn}
N 660 420 920 420 {lab=inn}
N 920 420 920 480 {lab=inn}
N 660 510 670 510 {lab=vss}
N 670 510 670 460 {lab=vss}
N 670 460 750 460 {lab=vss}
N 920 510 930 510 {lab=vddpix}
N 930 510 930 560 {lab=vddpix}
N 930 560 1010 560 {lab=vddpix}
N 920 -420 2520 -420 {lab=inp}
N 920 420 2520 420 {lab=inn}
N 1000 -360 1000 -420 {lab=inp}
N 1000 -300 1000 -180 {lab=cos_p}
N 1000 -180 1120 -180 {lab=cos_p}
N 1000 360 1000 420 {lab=inn}
N 1000 300 1000 180 {lab=cos_n}
N 1000 180 1120 180 {lab=cos_n}
N 1120 -300 1120 -360 {lab=vcm}
N 1120 -360 1380 -360 {lab=vcm}
N 1380 -360 1380 -300 {lab=vcm}
N 1380 -360 1440 -360 {lab=vcm}
N 1120 -240 1120 -180 {lab=cos_p}
N 1120 -180 1380 -180 {lab=cos_p}
N 1380 -180 1380 -240 {lab=cos_p}
N 1380 -180 1520 -180 {lab=cos_p}
N 1120 -270 1130 -270 {lab=vss}
N 1130 -270 1130 -220 {lab=vss}
N 1130 -220 1210 -220 {lab=vss}
N 1380 -270 1390 -270 {lab=vddpix}
N 1390 -270 1390 -320 {lab=vddpix}
N 1390 -320 1470 -320 {lab=vddpix}
N 1120 300 1120 360 {lab=vcm}
N 1120 360 1380 360 {lab=vcm}
N 1380 360 1380 300 {lab=vcm}
N 1380 360 1440 360 {lab=vcm}
N 1120 240 1120 180 {lab=cos_n}
N 1120 180 1380 180 {lab=cos_n}
N 1380 180 1380 240 {lab=cos_n}
N 1380 180 1520 180 {lab=cos_n}
N 1120 270 1130 270 {lab=vss}
N 1130 270 1130 220 {lab=vss}
N 1130 220 1210 220 {lab=vss}
N 1380 270 1390 270 {lab=vddpix}
N 1390 270 1390 320 {lab=vddpix}
N 1390 320 1470 320 {lab=vddpix}
N 1520 -150 1520 -180 {lab=cos_p}
N 1520 -90 1520 -50 {lab=vss}
N 1520 -120 1530 -120 {lab=vss}
N 1530 -120 1530 -70 {lab=vss}
N 1530 -70 1520 -70 {lab=vss}
N 1520 150 1520 180 {lab=cos_n}
N 1520 90 1520 50 {lab=vss}
N 1520 120 1530 120 {lab=vss}
N 1530 120 1530 70 {lab=vss}
N 1530 70 1520 70 {lab=vss}
N 1720 -360 1720 -420 {lab=inp}
N 1720 -300 1720 -240 {lab=outn}
N 1980 -360 1980 -420 {lab=inp}
N 1980 -300 1980 -240 {lab=outn}
N 1720 -330 1730 -330 {lab=vss}
N 1730 -330 1730 -280 {lab=vss}
N 1730 -280 1810 -280 {lab=vss}
N 1980 -330 1990 -330 {lab=vddpix}
N 1990 -330 1990 -380 {lab=vddpix}
N 1990 -380 2070 -380 {lab=vddpix}
N 1720 360 1720 420 {lab=inn}
N 1720 300 1720 240 {lab=outp}
N 1980 360 1980 420 {lab=inn}
N 1980 300 1980 240 {lab=outp}
N 1720 330 1730 330 {lab=vss}
N 1730 330 1730 280 {lab=vss}
N 1730 280 1810 280 {lab=vss}
N 1980 330 1990 330 {lab=vddpix}
N 1990 330 1990 380 {lab=vddpix}
N 1990 380 2070 380 {lab=vddpix}
N 1720 -240 2520 -240 {lab=outn}
N 1720 240 2520 240 {lab=outp}
N 2160 -360 2160 -420 {lab=inp}
N 2160 -300 2160 -240 {lab=outn}
N 2280 -360 2280 -420 {lab=inp}
N 2280 -300 2280 -240 {lab=outn}
N 2160 360 2160 420 {lab=inn}
N 2160 300 2160 240 {lab=outp}
N 2280 360 2280 420 {lab=inn}
N 2280 300 2280 240 {lab=outp}
N 2400 -390 2400 -420 {lab=inp}
N 2400 390 2400 420 {lab=inn}
C {iopin.sym} -560 -1560 0 1 {name=p1 lab=vdd}
C {iopin.sym} -560 -1200 0 1 {name=p2 lab=vss}
C {iopin.sym} -560 -1620 0 1 {name=p3 lab=vddpix}
C {iopin.sym} -1300 -810 0 1 {name=p4 lab=samp_sig_top}
C {iopin.sym} -1300 -570 0 1 {name=p5 lab=samp_sig}
C {iopin.sym} -1300 -230 0 1 {name=p6 lab=amp}
C {iopin.sym} -1300 170 0 1 {name=p7 lab=ota_rst}
C {iopin.sym} -1300 570 0 1 {name=p8 lab=samp_rst}
C {iopin.sym} -1300 810 0 1 {name=p9 lab=samp_rst_top}
C {iopin.sym} -760 0 0 1 {name=p10 lab=col}
C {iopin.sym} 720 -870 0 0 {name=p11 lab=vcm}
C {iopin.sym} 2520 -420 0 0 {name=p12 lab=inp}
C {iopin.sym} 2520 -240 0 0 {name=p13 lab=outn}
C {iopin.sym} 2520 240 0 0 {name=p14 lab=outp}
C {iopin.sym} 2520 420 0 0 {name=p15 lab=inn}
C {lab_pin.sym} -480 -1380 0 0 {name=l1 lab=amp}
C {lab_wire.sym} -280 -1380 0 0 {name=l2 lab=amp_b}
C {lab_pin.sym} 260 -1380 0 1 {name=l3 lab=ground_p}
C {lab_pin.sym} 420 -1380 0 0 {name=l4 lab=amp}
C {lab_pin.sym} 860 -1380 0 1 {name=l5 lab=ground_n}
C {lab_pin.sym} 20 -1320 0 0 {name=l6 lab=amp_off}
C {lab_pin.sym} 620 -1320 0 0 {name=l7 lab=amp_on}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -1440 0 0 {name=M2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -1320 0 0 {name=M1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -1440 0 0 {name=M27
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -1320 0 0 {name=M28
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -1320 0 0 {name=M29
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 200 -1320 0 0 {name=C15
model=cap_cmim
w=3.6u
l=3.6u
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -1440 0 0 {name=M30
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -1320 0 0 {name=M31
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -1320 0 0 {name=M32
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 800 -1320 0 0 {name=C16
model=cap_cmim
w=3.6u
l=3.6u
m=1
spiceprefix=X
}
T {2x NMOS} -440 -1520 0 0 0.2 0.2 {}
T {inverse of amp
for the ground logic} -520 -1270 0 0 0.2 0.2 {}
T {weak pull-up, on
while amp is high} -240 -1530 0 0 0.2 0.2 {}
T {releases first
as amp falls} -230 -1260 0 0 0.2 0.2 {}
T {waits for the vcm switch,
narrow against the 3.6 V kick} -20 -1170 0 0 0.2 0.2 {}
T {20 fF against
coupled edges} 160 -1440 0 0 0.2 0.2 {}
T {mirror of M27} 460 -1520 0 0 0.2 0.2 {}
T {mirror of M28} 460 -1260 0 0 0.2 0.2 {}
T {mirror of M29} 620 -1170 0 0 0.2 0.2 {}
T {mirror of C15} 760 -1440 0 0 0.2 0.2 {}
C {level_shifter.sym} -1100 -780 0 0 {name=X2}
C {level_shifter.sym} -1100 -540 0 0 {name=X1}
C {level_shifter.sym} -1100 -200 0 0 {name=X5}
C {level_shifter.sym} -1100 200 0 0 {name=X6}
C {level_shifter.sym} -1100 600 0 0 {name=X3}
C {level_shifter.sym} -1100 840 0 0 {name=X4}
C {lab_pin.sym} -1200 -790 0 0 {name=l10 lab=sig_top_off}
C {lab_pin.sym} -1200 -770 0 0 {name=l11 lab=vddpix}
C {lab_pin.sym} -1000 -810 0 1 {name=l12 lab=sig_top_on}
C {lab_pin.sym} -1000 -790 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -1000 -770 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -1200 -550 0 0 {name=l15 lab=sig_off}
C {lab_pin.sym} -1200 -530 0 0 {name=l16 lab=vddpix}
C {lab_pin.sym} -1000 -570 0 1 {name=l17 lab=sig_on}
C {lab_pin.sym} -1000 -550 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} -1000 -530 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -1200 -210 0 0 {name=l20 lab=amp_off}
C {lab_pin.sym} -1200 -190 0 0 {name=l21 lab=vddpix}
C {lab_pin.sym} -1000 -230 0 1 {name=l22 lab=amp_on}
C {lab_pin.sym} -1000 -210 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -1000 -190 0 1 {name=l24 lab=vss}
C {lab_pin.sym} -1200 190 0 0 {name=l25 lab=clear_off}
C {lab_pin.sym} -1200 210 0 0 {name=l26 lab=vddpix}
C {lab_pin.sym} -1000 170 0 1 {name=l27 lab=clear_on}
C {lab_pin.sym} -1000 190 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} -1000 210 0 1 {name=l29 lab=vss}
C {lab_pin.sym} -1200 590 0 0 {name=l30 lab=rst_off}
C {lab_pin.sym} -1200 610 0 0 {name=l31 lab=vddpix}
C {lab_pin.sym} -1000 570 0 1 {name=l32 lab=rst_on}
C {lab_pin.sym} -1000 590 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -1000 610 0 1 {name=l34 lab=vss}
C {lab_pin.sym} -1200 830 0 0 {name=l35 lab=rst_top_off}
C {lab_pin.sym} -1200 850 0 0 {name=l36 lab=vddpix}
C {lab_pin.sym} -1000 810 0 1 {name=l37 lab=rst_top_on}
C {lab_pin.sym} -1000 830 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} -1000 850 0 1 {name=l39 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1180 0 0 0 {name=CW7
model=cparasitic
C=5f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -1000 0 0 0 {name=CW8
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} -1180 -30 0 0 {name=l40 lab=amp_on}
C {lab_pin.sym} -1180 30 0 0 {name=l41 lab=vss}
C {lab_pin.sym} -1000 -30 0 0 {name=l42 lab=amp_off}
C {lab_pin.sym} -1000 30 0 0 {name=l43 lab=vss}
T {OTA-side switch of CS+,
same cell, same delay} -1160 -730 0 0 0.2 0.2 {}
T {column-side switch of CS+} -1160 -490 0 0 0.2 0.2 {}
T {amplify, crowbar, COS to vcm} -1160 -150 0 0 0.2 0.2 {}
T {CF shorting switches} -1160 250 0 0 0.2 0.2 {}
T {column-side switch of CS-} -1160 650 0 0 0.2 0.2 {}
T {OTA-side switch of CS-} -1160 890 0 0 0.2 0.2 {}
T {wire load, amp
gate lines} -1200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 -570 0 0 {name=M3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -340 -570 2 1 {name=M4
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 570 2 1 {name=M5
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -340 570 0 0 {name=M6
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -620 -570 0 0 {name=l50 lab=sig_on}
C {lab_pin.sym} -360 -570 0 0 {name=l51 lab=sig_off}
C {lab_pin.sym} -490 -520 0 1 {name=l52 lab=vss}
C {lab_pin.sym} -230 -620 0 1 {name=l53 lab=vddpix}
C {lab_pin.sym} -620 570 0 0 {name=l54 lab=rst_on}
C {lab_pin.sym} -360 570 0 0 {name=l55 lab=rst_off}
C {lab_pin.sym} -490 520 0 1 {name=l56 lab=vss}
C {lab_pin.sym} -230 620 0 1 {name=l57 lab=vddpix}
C {lab_wire.sym} -420 -480 0 0 {name=l58 lab=bot_p}
C {lab_wire.sym} -420 480 0 0 {name=l59 lab=bot_n}
T {conducts at the
low column end} -640 -730 0 0 0.2 0.2 {}
T {column from 1.2 V up,
2x for hole mobility} -380 -730 0 0 0.2 0.2 {}
T {mirror of M3} -640 730 0 0 0.2 0.2 {}
T {mirror of M4} -380 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 0 0 0 {name=M7
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 0 2 1 {name=M8
l=0.4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -140 0 0 0 {name=l60 lab=amp_on}
C {lab_pin.sym} 120 0 0 0 {name=l61 lab=amp_off}
C {lab_pin.sym} -10 50 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 250 -50 0 1 {name=l63 lab=vddpix}
T {crowbar, 2x: inside
the amplify loop} -300 130 0 0 0.2 0.2 {}
T {crowbar complement} 190 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -540 0 0 {name=C1
model=cap_cmim
w=9.1u
l=9.1u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} -80 -540 0 0 {name=C2
model=cap_cmim
w=9.1u
l=9.1u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 40 -540 0 0 {name=C3
model=cap_cmim
w=9.1u
l=9.1u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 160 -540 0 0 {name=C4
model=cap_cmim
w=9.1u
l=9.1u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} -200 540 2 1 {name=C5
model=cap_cmim
w=9.1u
l=9.1u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} -80 540 2 1 {name=C6
model=cap_cmim
w=9.1u
l=9.1u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 40 540 2 1 {name=C7
model=cap_cmim
w=9.1u
l=9.1u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 160 540 2 1 {name=C8
model=cap_cmim
w=9.1u
l=9.1u
m=1
spiceprefix=X
}
T {126 fF units, shared with CF for the ratio} -220 -670 0 0 0.2 0.2 {}
T {units as CS+} -220 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -160 -420 0 0 {name=CW1
model=cparasitic
C=10f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -160 420 2 1 {name=CW2
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} -160 -390 0 0 {name=l64 lab=vss}
C {lab_pin.sym} -160 390 0 0 {name=l65 lab=vss}
T {wire load, bottom
plate and column} -320 -360 0 0 0.2 0.2 {}
T {as CW1} -320 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 -540 0 0 {name=CW3
model=cparasitic
C=3f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 300 540 2 1 {name=CW4
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 300 -510 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 300 510 0 0 {name=l67 lab=vss}
T {wire load, top plate} 280 -480 0 0 0.2 0.2 {}
T {as CW3} 280 460 0 0 0.2 0.2 {}
C {lab_wire.sym} 100 -600 0 0 {name=l68 lab=top_p}
C {lab_wire.sym} 100 600 0 0 {name=l69 lab=top_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -780 0 0 {name=M9
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -780 2 1 {name=M10
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 780 2 1 {name=M11
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 780 0 0 {name=M12
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 360 -780 0 0 {name=l70 lab=sig_top_on}
C {lab_pin.sym} 620 -780 0 0 {name=l71 lab=sig_top_off}
C {lab_pin.sym} 490 -730 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 750 -830 0 1 {name=l73 lab=vddpix}
C {lab_pin.sym} 360 780 0 0 {name=l74 lab=rst_top_on}
C {lab_pin.sym} 620 780 0 0 {name=l75 lab=rst_top_off}
C {lab_pin.sym} 490 730 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 750 830 0 1 {name=l77 lab=vddpix}
C {lab_pin.sym} 720 870 0 1 {name=l78 lab=vcm}
T {1 kOhm near vcm,
common-mode injection} 360 -960 0 0 0.2 0.2 {}
T {complement, nearly
off near vcm} 620 -960 0 0 0.2 0.2 {}
T {mirror of M9} 360 920 0 0 0.2 0.2 {}
T {mirror of M10} 620 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -510 0 0 {name=M13
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -510 2 1 {name=M14
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 510 2 1 {name=M15
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 510 0 0 {name=M16
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -510 0 0 {name=l80 lab=amp_on}
C {lab_pin.sym} 880 -510 0 0 {name=l81 lab=amp_off}
C {lab_pin.sym} 750 -460 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1010 -560 0 1 {name=l83 lab=vddpix}
C {lab_pin.sym} 620 510 0 0 {name=l84 lab=amp_on}
C {lab_pin.sym} 880 510 0 0 {name=l85 lab=amp_off}
C {lab_pin.sym} 750 460 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1010 560 0 1 {name=l87 lab=vddpix}
T {1.2 kOhm with CS,
pole above 250 MHz} 640 -380 0 0 0.2 0.2 {}
T {complement} 900 -380 0 0 0.2 0.2 {}
T {mirror of M13} 640 360 0 0 0.2 0.2 {}
T {mirror of M14} 900 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -330 0 0 {name=C13
model=cap_cmim
w=7.7u
l=7.7u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1000 330 2 1 {name=C14
model=cap_cmim
w=7.7u
l=7.7u
m=1
spiceprefix=X
}
T {COS+, 90 fF, 0.36 CF
for a 0.2 V shift per side} 880 -120 0 0 0.2 0.2 {}
T {COS-, as COS+} 880 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -270 0 0 {name=M21
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -270 2 1 {name=M22
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 270 2 1 {name=M24
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 270 0 0 {name=M25
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1080 -270 0 0 {name=l90 lab=amp_off}
C {lab_pin.sym} 1340 -270 0 0 {name=l91 lab=amp_on}
C {lab_pin.sym} 1210 -220 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1470 -320 0 1 {name=l93 lab=vddpix}
C {lab_pin.sym} 1440 -360 0 1 {name=l94 lab=vcm}
C {lab_pin.sym} 1080 270 0 0 {name=l95 lab=amp_on}
C {lab_pin.sym} 1340 270 0 0 {name=l96 lab=amp_off}
C {lab_pin.sym} 1210 220 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1470 320 0 1 {name=l98 lab=vddpix}
C {lab_pin.sym} 1440 360 0 1 {name=l99 lab=vcm}
C {lab_wire.sym} 1060 -180 0 0 {name=l100 lab=cos_p}
C {lab_wire.sym} 1060 180 0 0 {name=l101 lab=cos_n}
T {5 kOhm, 0.5 ns on COS,
low injection} 1080 -150 0 0 0.2 0.2 {}
T {as wide as the NMOS,
overlaps cancel} 1300 -150 0 0 0.2 0.2 {}
T {mirror of M21,
inverse phase} 1080 110 0 0 0.2 0.2 {}
T {mirror of M22} 1300 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -120 0 0 {name=M23
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 120 2 1 {name=M26
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 -120 0 0 {name=l102 lab=ground_p}
C {lab_pin.sym} 1520 -50 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1480 120 0 0 {name=l104 lab=ground_n}
C {lab_pin.sym} 1520 50 0 1 {name=l105 lab=vss}
T {thin oxide, plate
stays below vcm} 1560 -60 0 0 0.2 0.2 {}
T {mirror of M23} 1560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -330 0 0 {name=M17
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -330 2 1 {name=M18
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 330 2 1 {name=M19
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 330 0 0 {name=M20
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1680 -330 0 0 {name=l110 lab=clear_on}
C {lab_pin.sym} 1940 -330 0 0 {name=l111 lab=clear_off}
C {lab_pin.sym} 1810 -280 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 2070 -380 0 1 {name=l113 lab=vddpix}
C {lab_pin.sym} 1680 330 0 0 {name=l114 lab=clear_on}
C {lab_pin.sym} 1940 330 0 0 {name=l115 lab=clear_off}
C {lab_pin.sym} 1810 280 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 2070 380 0 1 {name=l117 lab=vddpix}
T {unity gain
during reset} 1680 -560 0 0 0.2 0.2 {}
T {complement} 1940 -560 0 0 0.2 0.2 {}
T {mirror of M17} 1680 520 0 0 0.2 0.2 {}
T {mirror of M18} 1940 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2160 -330 0 0 {name=C9
model=cap_cmim
w=9.1u
l=9.1u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2280 -330 0 0 {name=C10
model=cap_cmim
w=9.1u
l=9.1u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2160 330 2 1 {name=C11
model=cap_cmim
w=9.1u
l=9.1u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2280 330 2 1 {name=C12
model=cap_cmim
w=9.1u
l=9.1u
m=1
spiceprefix=X
}
T {CF+, two CS units} 2140 -520 0 0 0.2 0.2 {}
T {CF-, two CS units} 2140 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 -360 0 0 {name=CW5
model=cparasitic
C=3f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 2400 360 2 1 {name=CW6
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 2400 -330 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 2400 330 0 0 {name=l119 lab=vss}
T {wire load, OTA input} 2380 -300 0 0 0.2 0.2 {}
T {as CW5} 2380 280 0 0 0.2 0.2 {}
