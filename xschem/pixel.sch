v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -160 -420 520 -420 {}
L 4 -160 -360 520 -360 {}
T {pixel   3T pixel with hard reset} -150 -408 0 0 0.6 0.6 {}
N -120 -300 200 -300 {lab=vddpix}
N -120 -200 -20 -200 {lab=rst_b}
N 20 -230 20 -300 {lab=vddpix}
N 20 -200 30 -200 {lab=vddpix}
N 30 -200 30 -300 {lab=vddpix}
N 20 -170 20 -100 {lab=pd}
N -120 -100 160 -100 {lab=pd}
N 200 -130 200 -300 {lab=vddpix}
N 200 -100 210 -100 {lab=vss}
N 210 -100 210 -50 {lab=vss}
N 210 -50 290 -50 {lab=vss}
N 200 -70 200 10 {lab=follow}
N -120 40 160 40 {lab=sel}
N 200 40 210 40 {lab=vss}
N 210 40 210 90 {lab=vss}
N 210 90 290 90 {lab=vss}
N 200 70 200 140 {lab=col}
N 200 140 360 140 {lab=col}
C {iopin.sym} -120 -300 0 1 {name=p1 lab=vddpix}
C {iopin.sym} -120 -200 0 1 {name=p2 lab=rst_b}
C {iopin.sym} -120 -100 0 1 {name=p3 lab=pd}
C {iopin.sym} -120 40 0 1 {name=p4 lab=sel}
C {iopin.sym} 360 140 0 0 {name=p5 lab=col}
C {iopin.sym} -120 220 0 1 {name=p6 lab=vss}
C {lab_pin.sym} 290 -50 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 290 90 0 1 {name=l2 lab=vss}
C {lab_wire.sym} 200 -20 0 0 {name=l3 lab=follow}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M1
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -100 0 0 {name=M2
l=0.5u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 40 0 0 {name=M3
l=0.45u
w=4.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {hard reset, pd settles
in a few ns} -150 -265 0 0 0.2 0.2 {}
T {2 fF on the 30 fF diode,
wide for low noise} 300 -140 0 0 0.2 0.2 {}
T {row select, 5 kOhm
and 40 mV at tt} 300 0 0 0 0.2 0.2 {}
