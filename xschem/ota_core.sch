v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -380 -400 380 -400 {}
L 4 -380 -340 380 -340 {}
T {ota_core.sch  OTA with its common-mode feedback} -360 -388 0 0 0.5 0.5 {}

N -100 -220 -140 -220 {lab=outp}
N -140 -220 -140 -35 {lab=outp}
N -140 -35 -100 -35 {lab=outp}
N -140 -120 -320 -120 {lab=outp}
N -100 -260 -180 -260 {lab=cmfbn}
N -180 -260 -180 -15 {lab=cmfbn}
N -180 -15 -100 -15 {lab=cmfbn}
N 100 -220 140 -220 {lab=outn}
N 140 -220 140 -35 {lab=outn}
N 140 -35 100 -35 {lab=outn}
N 140 -120 320 -120 {lab=outn}
N 100 -260 180 -260 {lab=cmfbp}
N 180 -260 180 -15 {lab=cmfbp}
N 180 -15 100 -15 {lab=cmfbp}
N -320 -55 -100 -55 {lab=inp}
N 100 -55 320 -55 {lab=inn}
N -100 5 -160 5 {lab=vb6}
N -160 5 -160 250 {lab=vb6}
N -160 250 -100 250 {lab=vb6}
N 100 5 160 5 {lab=vb7}
N 160 5 160 250 {lab=vb7}
N 160 250 100 250 {lab=vb7}
N -320 25 -100 25 {lab=ota_rst}
N -320 230 -100 230 {lab=vcm}
N 100 -280 220 -280 {lab=vss}
N 100 25 220 25 {lab=vdd}
N -100 45 -120 45 {lab=vss}
N -100 270 -220 270 {lab=vdd}
N -320 280 -220 280 {lab=vdd}
N -220 280 -220 270 {lab=vdd}
N 100 270 120 270 {lab=vss}
N -100 -300 -320 -300 {lab=cm_sense}
N 100 -300 320 -300 {lab=cm_input}

C {iopin.sym} -320 -55 0 1 {name=p1 lab=inp}
C {iopin.sym} 320 -55 0 0 {name=p2 lab=inn}
C {iopin.sym} -320 -120 0 1 {name=p3 lab=outp}
C {iopin.sym} 320 -120 0 0 {name=p4 lab=outn}
C {iopin.sym} -320 230 0 1 {name=p5 lab=vcm}
C {iopin.sym} -320 25 0 1 {name=p6 lab=ota_rst}
C {iopin.sym} -320 280 0 1 {name=p7 lab=vdd}
C {iopin.sym} -320 330 0 1 {name=p8 lab=vss}
C {iopin.sym} -320 -300 0 1 {name=p9 lab=cm_sense}
C {iopin.sym} 320 -300 0 0 {name=p10 lab=cm_input}

C {ota.sym} 0 0 0 0 {name=X1}
T {amplifier} 210 60 0 0 0.25 0.25 {}
C {cmfb.sym} 0 -260 2 1 {name=X2}
T {common-mode sense
and level shifters} 250 -260 0 0 0.25 0.25 {}
C {lab_pin.sym} -100 -240 0 0 {name=l1 lab=vcm}
C {lab_pin.sym} 100 -240 0 1 {name=l2 lab=vbn}
C {ota_bias.sym} 0 260 0 0 {name=X3}
T {reference and
cascode levels} 210 290 0 0 0.25 0.25 {}
C {lab_pin.sym} 100 230 0 1 {name=l3 lab=vbn}

C {lab_pin.sym} -100 -280 0 0 {name=l4 lab=vdd}
C {gnd.sym} 220 -280 0 0 {name=l5 lab=vss global=false}
C {vdd.sym} 220 25 0 0 {name=l6 lab=vdd global=false}
C {gnd.sym} -120 45 0 0 {name=l7 lab=vss global=false}
C {vdd.sym} -220 270 0 0 {name=l8 lab=vdd global=false}
C {gnd.sym} 120 270 0 0 {name=l9 lab=vss global=false}
C {lab_wire.sym} -180 -180 0 0 {name=l10 lab=cmfbn}
C {lab_wire.sym} 180 -180 0 1 {name=l11 lab=cmfbp}
C {lab_wire.sym} -160 150 0 0 {name=l12 lab=vb6}
C {lab_wire.sym} 160 150 0 1 {name=l13 lab=vb7}
