v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ilfd: differential Colpitts divide-by-two} -400 -120 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inj}
C {ipin.sym} -400 100 0 0 {name=p11 lab=vig}
C {ipin.sym} -400 120 0 0 {name=p4 lab=k0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=k1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=k2}
C {iopin.sym} -400 240 0 0 {name=p7 lab=gp}
C {iopin.sym} -400 280 0 0 {name=p8 lab=gn}
C {opin.sym} -400 320 0 0 {name=p9 lab=dp}
C {opin.sym} -400 360 0 0 {name=p10 lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 w=12u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=dp}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=gp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {12u, gate at vtap near vss, 1.1 to 2.1 mA a side; wider devices at lower V_SG do not start} 40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M2 w=12u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l5 lab=dn}
C {lab_pin.sym} 300 0 0 1 {name=l6 lab=gn}
C {lab_pin.sym} 340 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3 w=96u l=0.13u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=dp}
C {lab_pin.sym} 620 0 0 1 {name=l10 lab=xp}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {96u, cross-coupled only through C1 and C2} 680 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M4 w=96u l=0.13u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=dn}
C {lab_pin.sym} 940 0 0 1 {name=l14 lab=xn}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=C1 model=cap_cmim w=19.947u l=19.947u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l17 lab=gn}
C {lab_pin.sym} 1280 30 0 0 {name=l18 lab=xp}
T {600 fF, several times the pair gate} 1320 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C2 model=cap_cmim w=19.947u l=19.947u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l19 lab=gp}
C {lab_pin.sym} 1600 30 0 0 {name=l20 lab=xn}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R1 w=0.5u l=19.189u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l21 lab=dp}
C {lab_pin.sym} 0 290 0 0 {name=l22 lab=xp}
T {10 kohm to its own drain, so the pair cannot latch at DC} 40 305 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 260 0 0 {name=R2 w=0.5u l=19.189u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 230 0 0 {name=l23 lab=dn}
C {lab_pin.sym} 320 290 0 0 {name=l24 lab=xn}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=M5 w=32u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l25 lab=dp}
C {lab_pin.sym} 620 260 0 1 {name=l26 lab=ig}
C {lab_pin.sym} 660 290 0 0 {name=l27 lab=gp}
C {lab_pin.sym} 660 260 0 0 {name=l28 lab=vss}
T {32u, injection switch from drain to gate, off at DC; 16u locks 1.5 % either side} 680 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=M6 w=32u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l29 lab=dn}
C {lab_pin.sym} 940 260 0 1 {name=l30 lab=ig}
C {lab_pin.sym} 980 290 0 0 {name=l31 lab=gn}
C {lab_pin.sym} 980 260 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=M7 w=90u l=0.5u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {lab_pin.sym} 1300 230 0 0 {name=l33 lab=gp}
C {lab_pin.sym} 1260 260 0 1 {name=l34 lab=dp}
C {lab_pin.sym} 1300 290 0 0 {name=l35 lab=gp}
C {lab_pin.sym} 1300 260 0 0 {name=l36 lab=vss}
T {gate-drain varactor of the Colpitts divider} 1320 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=M8 w=90u l=0.5u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {lab_pin.sym} 1620 230 0 0 {name=l37 lab=gn}
C {lab_pin.sym} 1580 260 0 1 {name=l38 lab=dn}
C {lab_pin.sym} 1620 290 0 0 {name=l39 lab=gn}
C {lab_pin.sym} 1620 260 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=C3 model=cap_cmim w=3.109u l=3.109u m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l41 lab=gp}
C {lab_pin.sym} 0 550 0 0 {name=l42 lab=bp0}
T {15 fF unit, about 1.5 % a code} 40 565 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 520 0 0 {name=C4 model=cap_cmim w=3.109u l=3.109u m=1 spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l43 lab=gn}
C {lab_pin.sym} 320 550 0 0 {name=l44 lab=bn0}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=M9 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l45 lab=bp0}
C {lab_pin.sym} 620 520 0 1 {name=l46 lab=k0}
C {lab_pin.sym} 660 550 0 0 {name=l47 lab=bn0}
C {lab_pin.sym} 660 520 0 0 {name=l48 lab=vss}
T {switch, scaled with its caps} 680 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=M10 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 550 0 0 {name=l49 lab=kb0}
C {lab_pin.sym} 940 520 0 1 {name=l50 lab=k0}
C {lab_pin.sym} 980 490 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 980 520 0 0 {name=l52 lab=vdd}
T {inverter biasing the switch nodes} 1000 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 520 0 0 {name=M11 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l53 lab=kb0}
C {lab_pin.sym} 1260 520 0 1 {name=l54 lab=k0}
C {lab_pin.sym} 1300 550 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1300 520 0 0 {name=l56 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 520 0 0 {name=R3 w=0.5u l=38.651u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 490 0 0 {name=l57 lab=kb0}
C {lab_pin.sym} 1600 550 0 0 {name=l58 lab=bp0}
T {holds an open switch at vdd} 1640 565 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=R4 w=0.5u l=38.651u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 0 {name=l59 lab=kb0}
C {lab_pin.sym} 0 810 0 0 {name=l60 lab=bn0}
C {sg13g2_pr/cap_cmim.sym} 320 780 0 0 {name=C5 model=cap_cmim w=4.419u l=4.419u m=1 spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l61 lab=gp}
C {lab_pin.sym} 320 810 0 0 {name=l62 lab=bp1}
C {sg13g2_pr/cap_cmim.sym} 640 780 0 0 {name=C6 model=cap_cmim w=4.419u l=4.419u m=1 spiceprefix=X}
C {lab_pin.sym} 640 750 0 0 {name=l63 lab=gn}
C {lab_pin.sym} 640 810 0 0 {name=l64 lab=bn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 780 0 0 {name=M12 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l65 lab=bp1}
C {lab_pin.sym} 940 780 0 1 {name=l66 lab=k1}
C {lab_pin.sym} 980 810 0 0 {name=l67 lab=bn1}
C {lab_pin.sym} 980 780 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 780 0 0 {name=M13 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 810 0 0 {name=l69 lab=kb1}
C {lab_pin.sym} 1260 780 0 1 {name=l70 lab=k1}
C {lab_pin.sym} 1300 750 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1300 780 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=M14 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l73 lab=kb1}
C {lab_pin.sym} 1580 780 0 1 {name=l74 lab=k1}
C {lab_pin.sym} 1620 810 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1620 780 0 0 {name=l76 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=R5 w=0.5u l=38.651u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 0 {name=l77 lab=kb1}
C {lab_pin.sym} 0 1070 0 0 {name=l78 lab=bp1}
C {sg13g2_pr/rppd.sym} 320 1040 0 0 {name=R6 w=0.5u l=38.651u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1010 0 0 {name=l79 lab=kb1}
C {lab_pin.sym} 320 1070 0 0 {name=l80 lab=bn1}
C {sg13g2_pr/cap_cmim.sym} 640 1040 0 0 {name=C7 model=cap_cmim w=6.271u l=6.271u m=1 spiceprefix=X}
C {lab_pin.sym} 640 1010 0 0 {name=l81 lab=gp}
C {lab_pin.sym} 640 1070 0 0 {name=l82 lab=bp2}
C {sg13g2_pr/cap_cmim.sym} 960 1040 0 0 {name=C8 model=cap_cmim w=6.271u l=6.271u m=1 spiceprefix=X}
C {lab_pin.sym} 960 1010 0 0 {name=l83 lab=gn}
C {lab_pin.sym} 960 1070 0 0 {name=l84 lab=bn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1040 0 0 {name=M15 w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 0 {name=l85 lab=bp2}
C {lab_pin.sym} 1260 1040 0 1 {name=l86 lab=k2}
C {lab_pin.sym} 1300 1070 0 0 {name=l87 lab=bn2}
C {lab_pin.sym} 1300 1040 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1040 0 0 {name=M16 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l89 lab=kb2}
C {lab_pin.sym} 1580 1040 0 1 {name=l90 lab=k2}
C {lab_pin.sym} 1620 1010 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1620 1040 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M17 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l93 lab=kb2}
C {lab_pin.sym} -20 1300 0 1 {name=l94 lab=k2}
C {lab_pin.sym} 20 1330 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l96 lab=vss}
C {sg13g2_pr/rppd.sym} 320 1300 0 0 {name=R7 w=0.5u l=38.651u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1270 0 0 {name=l97 lab=kb2}
C {lab_pin.sym} 320 1330 0 0 {name=l98 lab=bp2}
C {sg13g2_pr/rppd.sym} 640 1300 0 0 {name=R8 w=0.5u l=38.651u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1270 0 0 {name=l99 lab=kb2}
C {lab_pin.sym} 640 1330 0 0 {name=l100 lab=bn2}
C {sg13g2_pr/cap_cmim.sym} 960 1300 0 0 {name=C9 model=cap_cmim w=14.088u l=14.088u m=1 spiceprefix=X}
C {lab_pin.sym} 960 1270 0 0 {name=l101 lab=inj}
C {lab_pin.sym} 960 1330 0 0 {name=l102 lab=ig}
T {300 fF, passes the injection and blocks the 0.7 V buffer level} 1000 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1280 1300 0 0 {name=R9 w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 1270 0 0 {name=l103 lab=vig}
C {lab_pin.sym} 1280 1330 0 0 {name=l104 lab=ig}
T {5 kohm from the bias cell's vig, 1.5 ns with C9, so the switch sits just below conduction above the tap} 1320 1345 0 0 0.15 0.15 {}
