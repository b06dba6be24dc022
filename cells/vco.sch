v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vbn}
C {ipin.sym} -400 100 0 0 {name=p11 lab=vpg}
C {ipin.sym} -400 110 0 0 {name=p12 lab=vvar}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vt}
C {ipin.sym} -400 160 0 0 {name=p5 lab=b0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=b1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=b2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=b3}
C {iopin.sym} -400 320 0 0 {name=p9 lab=tp}
C {iopin.sym} -400 360 0 0 {name=p10 lab=tn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 w=40u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {wide and short, low V_GS keeps the tank low for the tail} 40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MN2 w=40u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=tn}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=tp}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MP1 w=40u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=vtail}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=gpp}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=tp}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vtail}
T {gates coupled from the far node and set by vpg, so narrow: less nonlinear tank capacitance} 680 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP2 w=40u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=vtail}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=gpn}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=tn}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vtail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MT w=800u l=1u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=vtail}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdd}
T {2 mA, 40 times the diode, long for output resistance at 0.2 V of V_DS} 1320 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MD w=20u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=pbias}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdd}
T {mirror diode at 50 uA} 1640 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=MB w=5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=pcas}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 1940 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vss}
T {50 uA from vbn at 10 uA/um} 1960 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2240 0 0 0 {name=MV1 w=80u l=0.25u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=vt}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=gp}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=vt}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=vss}
T {sets K_v, short for Q in the transition} 2280 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 240 0 0 {name=MV2 w=80u l=0.25u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 20 210 0 0 {name=l33 lab=vt}
C {lab_pin.sym} -20 240 0 0 {name=l34 lab=gn}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=vt}
C {lab_pin.sym} 20 240 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 320 240 0 0 {name=CV1 model=cap_cmim w=23.041u l=23.041u m=1 spiceprefix=X}
C {lab_pin.sym} 320 210 0 0 {name=l37 lab=tp}
C {lab_pin.sym} 320 270 0 0 {name=l38 lab=gp}
T {about 8 times the varactor, little range lost} 360 285 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 640 240 0 0 {name=CV2 model=cap_cmim w=23.041u l=23.041u m=1 spiceprefix=X}
C {lab_pin.sym} 640 210 0 0 {name=l39 lab=tn}
C {lab_pin.sym} 640 270 0 0 {name=l40 lab=gn}
C {sg13g2_pr/rppd.sym} 960 240 0 0 {name=RV1 w=0.5u l=9.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 210 0 0 {name=l41 lab=vvar}
C {lab_pin.sym} 960 270 0 0 {name=l42 lab=gp}
T {5 kohm to vvar, the filtered vss-referenced level} 1000 285 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1280 240 0 0 {name=RV2 w=0.5u l=9.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 210 0 0 {name=l43 lab=vvar}
C {lab_pin.sym} 1280 270 0 0 {name=l44 lab=gn}
C {sg13g2_pr/cap_cmim.sym} 1600 240 0 0 {name=CF model=cap_cmim w=9.947u l=9.947u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 210 0 0 {name=l45 lab=tp}
C {lab_pin.sym} 1600 270 0 0 {name=l46 lab=tn}
T {centres the range on 8.0 GHz, and takes the place of the PMOS pair's former width} 1640 285 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1920 240 0 0 {name=CB0_0P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 1920 210 0 0 {name=l47 lab=tp}
C {lab_pin.sym} 1920 270 0 0 {name=l48 lab=sp0_0}
T {24 fF, a unit moves the tank by 1 %} 1960 285 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2240 240 0 0 {name=CB0_0N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 2240 210 0 0 {name=l49 lab=tn}
C {lab_pin.sym} 2240 270 0 0 {name=l50 lab=sn0_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MS0_0 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l51 lab=sp0_0}
C {lab_pin.sym} -20 480 0 0 {name=l52 lab=b0}
C {lab_pin.sym} 20 510 0 0 {name=l53 lab=sn0_0}
C {lab_pin.sym} 20 480 0 0 {name=l54 lab=vss}
T {switch Q about 40 when on} 40 525 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 480 0 0 {name=RB0_0P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 450 0 0 {name=l55 lab=bb0}
C {lab_pin.sym} 320 510 0 0 {name=l56 lab=sp0_0}
T {bit k is 2^k equal units, so the bank scales exactly} 360 525 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 640 480 0 0 {name=RB0_0N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 450 0 0 {name=l57 lab=bb0}
C {lab_pin.sym} 640 510 0 0 {name=l58 lab=sn0_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 480 0 0 {name=MI0N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 0 {name=l59 lab=bb0}
C {lab_pin.sym} 940 480 0 0 {name=l60 lab=b0}
C {lab_pin.sym} 980 510 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 980 480 0 0 {name=l62 lab=vss}
T {an off bit lifts its switch to vtail, a stiff node that holds against vdd} 1000 525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 480 0 0 {name=MI0P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 450 0 0 {name=l63 lab=vtail}
C {lab_pin.sym} 1260 480 0 0 {name=l64 lab=b0}
C {lab_pin.sym} 1300 510 0 0 {name=l65 lab=bb0}
C {lab_pin.sym} 1300 480 0 0 {name=l66 lab=vtail}
C {sg13g2_pr/cap_cmim.sym} 1600 480 0 0 {name=CB1_0P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 450 0 0 {name=l67 lab=tp}
C {lab_pin.sym} 1600 510 0 0 {name=l68 lab=sp1_0}
C {sg13g2_pr/cap_cmim.sym} 1920 480 0 0 {name=CB1_0N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 1920 450 0 0 {name=l69 lab=tn}
C {lab_pin.sym} 1920 510 0 0 {name=l70 lab=sn1_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 480 0 0 {name=MS1_0 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 450 0 0 {name=l71 lab=sp1_0}
C {lab_pin.sym} 2220 480 0 0 {name=l72 lab=b1}
C {lab_pin.sym} 2260 510 0 0 {name=l73 lab=sn1_0}
C {lab_pin.sym} 2260 480 0 0 {name=l74 lab=vss}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=RB1_0P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 690 0 0 {name=l75 lab=bb1}
C {lab_pin.sym} 0 750 0 0 {name=l76 lab=sp1_0}
C {sg13g2_pr/rppd.sym} 320 720 0 0 {name=RB1_0N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 690 0 0 {name=l77 lab=bb1}
C {lab_pin.sym} 320 750 0 0 {name=l78 lab=sn1_0}
C {sg13g2_pr/cap_cmim.sym} 640 720 0 0 {name=CB1_1P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 640 690 0 0 {name=l79 lab=tp}
C {lab_pin.sym} 640 750 0 0 {name=l80 lab=sp1_1}
C {sg13g2_pr/cap_cmim.sym} 960 720 0 0 {name=CB1_1N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 960 690 0 0 {name=l81 lab=tn}
C {lab_pin.sym} 960 750 0 0 {name=l82 lab=sn1_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 720 0 0 {name=MS1_1 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 690 0 0 {name=l83 lab=sp1_1}
C {lab_pin.sym} 1260 720 0 0 {name=l84 lab=b1}
C {lab_pin.sym} 1300 750 0 0 {name=l85 lab=sn1_1}
C {lab_pin.sym} 1300 720 0 0 {name=l86 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 720 0 0 {name=RB1_1P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 690 0 0 {name=l87 lab=bb1}
C {lab_pin.sym} 1600 750 0 0 {name=l88 lab=sp1_1}
C {sg13g2_pr/rppd.sym} 1920 720 0 0 {name=RB1_1N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 690 0 0 {name=l89 lab=bb1}
C {lab_pin.sym} 1920 750 0 0 {name=l90 lab=sn1_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 720 0 0 {name=MI1N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 690 0 0 {name=l91 lab=bb1}
C {lab_pin.sym} 2220 720 0 0 {name=l92 lab=b1}
C {lab_pin.sym} 2260 750 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 2260 720 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MI1P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l95 lab=vtail}
C {lab_pin.sym} -20 960 0 0 {name=l96 lab=b1}
C {lab_pin.sym} 20 990 0 0 {name=l97 lab=bb1}
C {lab_pin.sym} 20 960 0 0 {name=l98 lab=vtail}
C {sg13g2_pr/cap_cmim.sym} 320 960 0 0 {name=CB2_0P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 320 930 0 0 {name=l99 lab=tp}
C {lab_pin.sym} 320 990 0 0 {name=l100 lab=sp2_0}
C {sg13g2_pr/cap_cmim.sym} 640 960 0 0 {name=CB2_0N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 640 930 0 0 {name=l101 lab=tn}
C {lab_pin.sym} 640 990 0 0 {name=l102 lab=sn2_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 960 0 0 {name=MS2_0 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 930 0 0 {name=l103 lab=sp2_0}
C {lab_pin.sym} 940 960 0 0 {name=l104 lab=b2}
C {lab_pin.sym} 980 990 0 0 {name=l105 lab=sn2_0}
C {lab_pin.sym} 980 960 0 0 {name=l106 lab=vss}
C {sg13g2_pr/rppd.sym} 1280 960 0 0 {name=RB2_0P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 930 0 0 {name=l107 lab=bb2}
C {lab_pin.sym} 1280 990 0 0 {name=l108 lab=sp2_0}
C {sg13g2_pr/rppd.sym} 1600 960 0 0 {name=RB2_0N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 930 0 0 {name=l109 lab=bb2}
C {lab_pin.sym} 1600 990 0 0 {name=l110 lab=sn2_0}
C {sg13g2_pr/cap_cmim.sym} 1920 960 0 0 {name=CB2_1P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 1920 930 0 0 {name=l111 lab=tp}
C {lab_pin.sym} 1920 990 0 0 {name=l112 lab=sp2_1}
C {sg13g2_pr/cap_cmim.sym} 2240 960 0 0 {name=CB2_1N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 2240 930 0 0 {name=l113 lab=tn}
C {lab_pin.sym} 2240 990 0 0 {name=l114 lab=sn2_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MS2_1 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l115 lab=sp2_1}
C {lab_pin.sym} -20 1200 0 0 {name=l116 lab=b2}
C {lab_pin.sym} 20 1230 0 0 {name=l117 lab=sn2_1}
C {lab_pin.sym} 20 1200 0 0 {name=l118 lab=vss}
C {sg13g2_pr/rppd.sym} 320 1200 0 0 {name=RB2_1P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1170 0 0 {name=l119 lab=bb2}
C {lab_pin.sym} 320 1230 0 0 {name=l120 lab=sp2_1}
C {sg13g2_pr/rppd.sym} 640 1200 0 0 {name=RB2_1N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1170 0 0 {name=l121 lab=bb2}
C {lab_pin.sym} 640 1230 0 0 {name=l122 lab=sn2_1}
C {sg13g2_pr/cap_cmim.sym} 960 1200 0 0 {name=CB2_2P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 960 1170 0 0 {name=l123 lab=tp}
C {lab_pin.sym} 960 1230 0 0 {name=l124 lab=sp2_2}
C {sg13g2_pr/cap_cmim.sym} 1280 1200 0 0 {name=CB2_2N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 0 {name=l125 lab=tn}
C {lab_pin.sym} 1280 1230 0 0 {name=l126 lab=sn2_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MS2_2 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l127 lab=sp2_2}
C {lab_pin.sym} 1580 1200 0 0 {name=l128 lab=b2}
C {lab_pin.sym} 1620 1230 0 0 {name=l129 lab=sn2_2}
C {lab_pin.sym} 1620 1200 0 0 {name=l130 lab=vss}
C {sg13g2_pr/rppd.sym} 1920 1200 0 0 {name=RB2_2P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1170 0 0 {name=l131 lab=bb2}
C {lab_pin.sym} 1920 1230 0 0 {name=l132 lab=sp2_2}
C {sg13g2_pr/rppd.sym} 2240 1200 0 0 {name=RB2_2N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 1170 0 0 {name=l133 lab=bb2}
C {lab_pin.sym} 2240 1230 0 0 {name=l134 lab=sn2_2}
C {sg13g2_pr/cap_cmim.sym} 0 1440 0 0 {name=CB2_3P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1410 0 0 {name=l135 lab=tp}
C {lab_pin.sym} 0 1470 0 0 {name=l136 lab=sp2_3}
C {sg13g2_pr/cap_cmim.sym} 320 1440 0 0 {name=CB2_3N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 320 1410 0 0 {name=l137 lab=tn}
C {lab_pin.sym} 320 1470 0 0 {name=l138 lab=sn2_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1440 0 0 {name=MS2_3 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1410 0 0 {name=l139 lab=sp2_3}
C {lab_pin.sym} 620 1440 0 0 {name=l140 lab=b2}
C {lab_pin.sym} 660 1470 0 0 {name=l141 lab=sn2_3}
C {lab_pin.sym} 660 1440 0 0 {name=l142 lab=vss}
C {sg13g2_pr/rppd.sym} 960 1440 0 0 {name=RB2_3P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1410 0 0 {name=l143 lab=bb2}
C {lab_pin.sym} 960 1470 0 0 {name=l144 lab=sp2_3}
C {sg13g2_pr/rppd.sym} 1280 1440 0 0 {name=RB2_3N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 1410 0 0 {name=l145 lab=bb2}
C {lab_pin.sym} 1280 1470 0 0 {name=l146 lab=sn2_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1440 0 0 {name=MI2N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1410 0 0 {name=l147 lab=bb2}
C {lab_pin.sym} 1580 1440 0 0 {name=l148 lab=b2}
C {lab_pin.sym} 1620 1470 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 1620 1440 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1440 0 0 {name=MI2P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1410 0 0 {name=l151 lab=vtail}
C {lab_pin.sym} 1900 1440 0 0 {name=l152 lab=b2}
C {lab_pin.sym} 1940 1470 0 0 {name=l153 lab=bb2}
C {lab_pin.sym} 1940 1440 0 0 {name=l154 lab=vtail}
C {sg13g2_pr/cap_cmim.sym} 2240 1440 0 0 {name=CB3_0P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 2240 1410 0 0 {name=l155 lab=tp}
C {lab_pin.sym} 2240 1470 0 0 {name=l156 lab=sp3_0}
C {sg13g2_pr/cap_cmim.sym} 0 1680 0 0 {name=CB3_0N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1650 0 0 {name=l157 lab=tn}
C {lab_pin.sym} 0 1710 0 0 {name=l158 lab=sn3_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1680 0 0 {name=MS3_0 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1650 0 0 {name=l159 lab=sp3_0}
C {lab_pin.sym} 300 1680 0 0 {name=l160 lab=b3}
C {lab_pin.sym} 340 1710 0 0 {name=l161 lab=sn3_0}
C {lab_pin.sym} 340 1680 0 0 {name=l162 lab=vss}
C {sg13g2_pr/rppd.sym} 640 1680 0 0 {name=RB3_0P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1650 0 0 {name=l163 lab=bb3}
C {lab_pin.sym} 640 1710 0 0 {name=l164 lab=sp3_0}
C {sg13g2_pr/rppd.sym} 960 1680 0 0 {name=RB3_0N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1650 0 0 {name=l165 lab=bb3}
C {lab_pin.sym} 960 1710 0 0 {name=l166 lab=sn3_0}
C {sg13g2_pr/cap_cmim.sym} 1280 1680 0 0 {name=CB3_1P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1650 0 0 {name=l167 lab=tp}
C {lab_pin.sym} 1280 1710 0 0 {name=l168 lab=sp3_1}
C {sg13g2_pr/cap_cmim.sym} 1600 1680 0 0 {name=CB3_1N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1650 0 0 {name=l169 lab=tn}
C {lab_pin.sym} 1600 1710 0 0 {name=l170 lab=sn3_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1680 0 0 {name=MS3_1 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1650 0 0 {name=l171 lab=sp3_1}
C {lab_pin.sym} 1900 1680 0 0 {name=l172 lab=b3}
C {lab_pin.sym} 1940 1710 0 0 {name=l173 lab=sn3_1}
C {lab_pin.sym} 1940 1680 0 0 {name=l174 lab=vss}
C {sg13g2_pr/rppd.sym} 2240 1680 0 0 {name=RB3_1P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 1650 0 0 {name=l175 lab=bb3}
C {lab_pin.sym} 2240 1710 0 0 {name=l176 lab=sp3_1}
C {sg13g2_pr/rppd.sym} 0 1920 0 0 {name=RB3_1N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1890 0 0 {name=l177 lab=bb3}
C {lab_pin.sym} 0 1950 0 0 {name=l178 lab=sn3_1}
C {sg13g2_pr/cap_cmim.sym} 320 1920 0 0 {name=CB3_2P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 320 1890 0 0 {name=l179 lab=tp}
C {lab_pin.sym} 320 1950 0 0 {name=l180 lab=sp3_2}
C {sg13g2_pr/cap_cmim.sym} 640 1920 0 0 {name=CB3_2N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 640 1890 0 0 {name=l181 lab=tn}
C {lab_pin.sym} 640 1950 0 0 {name=l182 lab=sn3_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1920 0 0 {name=MS3_2 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1890 0 0 {name=l183 lab=sp3_2}
C {lab_pin.sym} 940 1920 0 0 {name=l184 lab=b3}
C {lab_pin.sym} 980 1950 0 0 {name=l185 lab=sn3_2}
C {lab_pin.sym} 980 1920 0 0 {name=l186 lab=vss}
C {sg13g2_pr/rppd.sym} 1280 1920 0 0 {name=RB3_2P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 1890 0 0 {name=l187 lab=bb3}
C {lab_pin.sym} 1280 1950 0 0 {name=l188 lab=sp3_2}
C {sg13g2_pr/rppd.sym} 1600 1920 0 0 {name=RB3_2N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1890 0 0 {name=l189 lab=bb3}
C {lab_pin.sym} 1600 1950 0 0 {name=l190 lab=sn3_2}
C {sg13g2_pr/cap_cmim.sym} 1920 1920 0 0 {name=CB3_3P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1890 0 0 {name=l191 lab=tp}
C {lab_pin.sym} 1920 1950 0 0 {name=l192 lab=sp3_3}
C {sg13g2_pr/cap_cmim.sym} 2240 1920 0 0 {name=CB3_3N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 2240 1890 0 0 {name=l193 lab=tn}
C {lab_pin.sym} 2240 1950 0 0 {name=l194 lab=sn3_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=MS3_3 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l195 lab=sp3_3}
C {lab_pin.sym} -20 2160 0 0 {name=l196 lab=b3}
C {lab_pin.sym} 20 2190 0 0 {name=l197 lab=sn3_3}
C {lab_pin.sym} 20 2160 0 0 {name=l198 lab=vss}
C {sg13g2_pr/rppd.sym} 320 2160 0 0 {name=RB3_3P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2130 0 0 {name=l199 lab=bb3}
C {lab_pin.sym} 320 2190 0 0 {name=l200 lab=sp3_3}
C {sg13g2_pr/rppd.sym} 640 2160 0 0 {name=RB3_3N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 2130 0 0 {name=l201 lab=bb3}
C {lab_pin.sym} 640 2190 0 0 {name=l202 lab=sn3_3}
C {sg13g2_pr/cap_cmim.sym} 960 2160 0 0 {name=CB3_4P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 960 2130 0 0 {name=l203 lab=tp}
C {lab_pin.sym} 960 2190 0 0 {name=l204 lab=sp3_4}
C {sg13g2_pr/cap_cmim.sym} 1280 2160 0 0 {name=CB3_4N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 2130 0 0 {name=l205 lab=tn}
C {lab_pin.sym} 1280 2190 0 0 {name=l206 lab=sn3_4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2160 0 0 {name=MS3_4 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2130 0 0 {name=l207 lab=sp3_4}
C {lab_pin.sym} 1580 2160 0 0 {name=l208 lab=b3}
C {lab_pin.sym} 1620 2190 0 0 {name=l209 lab=sn3_4}
C {lab_pin.sym} 1620 2160 0 0 {name=l210 lab=vss}
C {sg13g2_pr/rppd.sym} 1920 2160 0 0 {name=RB3_4P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 2130 0 0 {name=l211 lab=bb3}
C {lab_pin.sym} 1920 2190 0 0 {name=l212 lab=sp3_4}
C {sg13g2_pr/rppd.sym} 2240 2160 0 0 {name=RB3_4N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 2130 0 0 {name=l213 lab=bb3}
C {lab_pin.sym} 2240 2190 0 0 {name=l214 lab=sn3_4}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=CB3_5P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l215 lab=tp}
C {lab_pin.sym} 0 2430 0 0 {name=l216 lab=sp3_5}
C {sg13g2_pr/cap_cmim.sym} 320 2400 0 0 {name=CB3_5N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 320 2370 0 0 {name=l217 lab=tn}
C {lab_pin.sym} 320 2430 0 0 {name=l218 lab=sn3_5}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2400 0 0 {name=MS3_5 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2370 0 0 {name=l219 lab=sp3_5}
C {lab_pin.sym} 620 2400 0 0 {name=l220 lab=b3}
C {lab_pin.sym} 660 2430 0 0 {name=l221 lab=sn3_5}
C {lab_pin.sym} 660 2400 0 0 {name=l222 lab=vss}
C {sg13g2_pr/rppd.sym} 960 2400 0 0 {name=RB3_5P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2370 0 0 {name=l223 lab=bb3}
C {lab_pin.sym} 960 2430 0 0 {name=l224 lab=sp3_5}
C {sg13g2_pr/rppd.sym} 1280 2400 0 0 {name=RB3_5N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 2370 0 0 {name=l225 lab=bb3}
C {lab_pin.sym} 1280 2430 0 0 {name=l226 lab=sn3_5}
C {sg13g2_pr/cap_cmim.sym} 1600 2400 0 0 {name=CB3_6P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2370 0 0 {name=l227 lab=tp}
C {lab_pin.sym} 1600 2430 0 0 {name=l228 lab=sp3_6}
C {sg13g2_pr/cap_cmim.sym} 1920 2400 0 0 {name=CB3_6N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 1920 2370 0 0 {name=l229 lab=tn}
C {lab_pin.sym} 1920 2430 0 0 {name=l230 lab=sn3_6}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2400 0 0 {name=MS3_6 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 2370 0 0 {name=l231 lab=sp3_6}
C {lab_pin.sym} 2220 2400 0 0 {name=l232 lab=b3}
C {lab_pin.sym} 2260 2430 0 0 {name=l233 lab=sn3_6}
C {lab_pin.sym} 2260 2400 0 0 {name=l234 lab=vss}
C {sg13g2_pr/rppd.sym} 0 2640 0 0 {name=RB3_6P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2610 0 0 {name=l235 lab=bb3}
C {lab_pin.sym} 0 2670 0 0 {name=l236 lab=sp3_6}
C {sg13g2_pr/rppd.sym} 320 2640 0 0 {name=RB3_6N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2610 0 0 {name=l237 lab=bb3}
C {lab_pin.sym} 320 2670 0 0 {name=l238 lab=sn3_6}
C {sg13g2_pr/cap_cmim.sym} 640 2640 0 0 {name=CB3_7P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 640 2610 0 0 {name=l239 lab=tp}
C {lab_pin.sym} 640 2670 0 0 {name=l240 lab=sp3_7}
C {sg13g2_pr/cap_cmim.sym} 960 2640 0 0 {name=CB3_7N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {lab_pin.sym} 960 2610 0 0 {name=l241 lab=tn}
C {lab_pin.sym} 960 2670 0 0 {name=l242 lab=sn3_7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2640 0 0 {name=MS3_7 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2610 0 0 {name=l243 lab=sp3_7}
C {lab_pin.sym} 1260 2640 0 0 {name=l244 lab=b3}
C {lab_pin.sym} 1300 2670 0 0 {name=l245 lab=sn3_7}
C {lab_pin.sym} 1300 2640 0 0 {name=l246 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 2640 0 0 {name=RB3_7P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2610 0 0 {name=l247 lab=bb3}
C {lab_pin.sym} 1600 2670 0 0 {name=l248 lab=sp3_7}
C {sg13g2_pr/rppd.sym} 1920 2640 0 0 {name=RB3_7N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 2610 0 0 {name=l249 lab=bb3}
C {lab_pin.sym} 1920 2670 0 0 {name=l250 lab=sn3_7}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2640 0 0 {name=MI3N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 2610 0 0 {name=l251 lab=bb3}
C {lab_pin.sym} 2220 2640 0 0 {name=l252 lab=b3}
C {lab_pin.sym} 2260 2670 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 2260 2640 0 0 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2880 0 0 {name=MI3P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2850 0 0 {name=l255 lab=vtail}
C {lab_pin.sym} -20 2880 0 0 {name=l256 lab=b3}
C {lab_pin.sym} 20 2910 0 0 {name=l257 lab=bb3}
C {lab_pin.sym} 20 2880 0 0 {name=l258 lab=vtail}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MBC w=5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l309 lab=pbias}
C {lab_pin.sym} 3180 0 0 0 {name=l310 lab=vvar}
C {lab_pin.sym} 3220 30 0 0 {name=l311 lab=pcas}
C {lab_pin.sym} 3220 0 0 0 {name=l312 lab=vss}
T {cascode, so the mirror current does not follow vdd} 3240 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2560 0 0 0 {name=CP1 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 2560 -30 0 0 {name=l301 lab=tn}
C {lab_pin.sym} 2560 30 0 0 {name=l302 lab=gpp}
C {sg13g2_pr/cap_cmim.sym} 2880 0 0 0 {name=CP2 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 2880 -30 0 0 {name=l303 lab=tp}
C {lab_pin.sym} 2880 30 0 0 {name=l304 lab=gpn}
T {1 pF, about 8 times the PMOS gate} 2600 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2560 240 0 0 {name=RP1 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2560 210 0 0 {name=l305 lab=vpg}
C {lab_pin.sym} 2560 270 0 0 {name=l306 lab=gpp}
T {10 kohm from vpg, 10 ns with CP} 2600 285 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2880 240 0 0 {name=RP2 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 210 0 0 {name=l307 lab=vpg}
C {lab_pin.sym} 2880 270 0 0 {name=l308 lab=gpn}
