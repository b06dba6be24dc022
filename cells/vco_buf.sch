v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vbn}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vcm}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ip}
C {ipin.sym} -400 200 0 0 {name=p6 lab=in}
C {opin.sym} -400 240 0 0 {name=p7 lab=op}
C {opin.sym} -400 280 0 0 {name=p8 lab=on}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=6.271u l=6.271u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=ip}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gp}
T {60 fF, keeps the tank load near 33 fF} 40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C2 model=cap_cmim w=6.271u l=6.271u m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=in}
C {lab_pin.sym} 320 30 0 0 {name=l4 lab=gn}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R1 w=0.5u l=38.651u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=vcm}
C {lab_pin.sym} 640 30 0 0 {name=l6 lab=gp}
T {20 kohm, bias corner far below 8 GHz} 680 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R2 w=0.5u l=38.651u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l7 lab=vcm}
C {lab_pin.sym} 960 30 0 0 {name=l8 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M1 w=40u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l9 lab=on}
C {lab_pin.sym} 1260 0 0 1 {name=l10 lab=gp}
C {lab_pin.sym} 1300 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 1300 0 0 0 {name=l12 lab=vss}
T {40u, 2 mA at the vcm level with the tail saturated} 1320 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M2 w=40u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l13 lab=op}
C {lab_pin.sym} 1580 0 0 1 {name=l14 lab=gn}
C {lab_pin.sym} 1620 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 1620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R3 w=4u l=3.736u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 0 290 0 0 {name=l18 lab=on}
T {260 ohm, sets the injection swing and a 0.7 V level} 40 305 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 260 0 0 {name=R4 w=4u l=3.736u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 320 290 0 0 {name=l20 lab=op}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=M3 w=400u l=1u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 620 260 0 1 {name=l22 lab=vbn}
C {lab_pin.sym} 660 290 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 660 260 0 0 {name=l24 lab=vss}
T {100 times the vbn device, 4 mA} 680 305 0 0 0.15 0.15 {}
