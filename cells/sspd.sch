v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 80 0 0 {name=p3 lab=vbn}
C {ipin.sym} 0 120 0 0 {name=p4 lab=vbp}
C {ipin.sym} 0 160 0 0 {name=p5 lab=ck}
C {ipin.sym} 0 200 0 0 {name=p6 lab=ckb}
C {iopin.sym} 0 240 0 0 {name=p7 lab=tp}
C {iopin.sym} 0 280 0 0 {name=p8 lab=tn}
C {ipin.sym} 0 320 0 0 {name=p9 lab=en}
C {iopin.sym} 0 360 0 0 {name=p10 lab=vc}
T {sspd: samplers with antiphase dummies, degenerated pmos pair, short cascoded mirrors gated by a short in the track phase} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l1 sig_type=std_logic lab=tp}
C {lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=ck}
C {lab_pin.sym} 420 30 0 1 {name=l3 sig_type=std_logic lab=hp}
C {lab_pin.sym} 420 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {tank load per node is about 5 fF with hold cap and pump gate} 340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l5 sig_type=std_logic lab=hp}
C {lab_pin.sym} 780 0 0 0 {name=l6 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 820 30 0 1 {name=l7 sig_type=std_logic lab=tp}
C {lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1200 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {smallest practical hold cap, 2.4 fF} 1140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l11 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1580 0 0 0 {name=l12 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1620 30 0 1 {name=l13 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1620 0 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l15 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1980 0 0 0 {name=l16 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2020 30 0 1 {name=l17 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2020 0 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=C2 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l19 sig_type=std_logic lab=hn}
C {lab_pin.sym} 2400 30 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l21 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2780 0 0 0 {name=l22 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2820 30 0 1 {name=l23 sig_type=std_logic lab=dp}
C {lab_pin.sym} 2820 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {dummy keeps one hold cap on the tank in both phases} 2740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l25 sig_type=std_logic lab=dp}
C {lab_pin.sym} 3180 0 0 0 {name=l26 sig_type=std_logic lab=ck}
C {lab_pin.sym} 3220 30 0 1 {name=l27 sig_type=std_logic lab=tp}
C {lab_pin.sym} 3220 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C3 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l29 sig_type=std_logic lab=dp}
C {lab_pin.sym} 400 330 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l31 sig_type=std_logic lab=tn}
C {lab_pin.sym} 780 300 0 0 {name=l32 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 820 330 0 1 {name=l33 sig_type=std_logic lab=dn}
C {lab_pin.sym} 820 300 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l35 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1180 300 0 0 {name=l36 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1220 330 0 1 {name=l37 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1220 300 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=C4 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l39 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1600 330 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l41 sig_type=std_logic lab=sdp}
C {lab_pin.sym} 1980 300 0 0 {name=l42 sig_type=std_logic lab=dp}
C {lab_pin.sym} 2020 330 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l44 sig_type=std_logic lab=sdp}
T {copies of the pump inputs load the dummy holds} 1940 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 300 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2420 330 0 1 {name=l47 sig_type=std_logic lab=sdp}
C {lab_pin.sym} 2420 300 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=M11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l49 sig_type=std_logic lab=sdn}
C {lab_pin.sym} 2780 300 0 0 {name=l50 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2820 330 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 300 0 1 {name=l52 sig_type=std_logic lab=sdn}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 300 0 0 {name=M12 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 270 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 300 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3220 330 0 1 {name=l55 sig_type=std_logic lab=sdn}
C {lab_pin.sym} 3220 300 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l57 sig_type=std_logic lab=s1}
C {lab_pin.sym} 380 600 0 0 {name=l58 sig_type=std_logic lab=hp}
C {lab_pin.sym} 420 630 0 1 {name=l59 sig_type=std_logic lab=d1}
C {lab_pin.sym} 420 600 0 1 {name=l60 sig_type=std_logic lab=s1}
T {pmos pair, body on source: its sources sit near 0.97 V, which leaves the tails some headroom} 340 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l61 sig_type=std_logic lab=s2}
C {lab_pin.sym} 780 600 0 0 {name=l62 sig_type=std_logic lab=hn}
C {lab_pin.sym} 820 630 0 1 {name=l63 sig_type=std_logic lab=d2}
C {lab_pin.sym} 820 600 0 1 {name=l64 sig_type=std_logic lab=s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M15 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l66 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 630 0 1 {name=l67 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1220 600 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {tail from vbp, the first cut's size} 1140 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M16 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l70 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1620 630 0 1 {name=l71 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1620 600 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=R1 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l73 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2000 630 0 0 {name=l74 sig_type=std_logic lab=r1}
T {32 units of 5 kohm as in the loop filter, so the pair stays linear over the held swing} 1940 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=R2 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 570 0 0 {name=l75 sig_type=std_logic lab=r1}
C {lab_pin.sym} 2400 630 0 0 {name=l76 sig_type=std_logic lab=r2}
C {sg13g2_pr/rppd.sym} 2800 600 0 0 {name=R3 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 570 0 0 {name=l77 sig_type=std_logic lab=r2}
C {lab_pin.sym} 2800 630 0 0 {name=l78 sig_type=std_logic lab=r3}
C {sg13g2_pr/rppd.sym} 3200 600 0 0 {name=R4 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 570 0 0 {name=l79 sig_type=std_logic lab=r3}
C {lab_pin.sym} 3200 630 0 0 {name=l80 sig_type=std_logic lab=r4}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=R5 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=l81 sig_type=std_logic lab=r4}
C {lab_pin.sym} 400 930 0 0 {name=l82 sig_type=std_logic lab=r5}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=R6 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 870 0 0 {name=l83 sig_type=std_logic lab=r5}
C {lab_pin.sym} 800 930 0 0 {name=l84 sig_type=std_logic lab=r6}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=R7 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l85 sig_type=std_logic lab=r6}
C {lab_pin.sym} 1200 930 0 0 {name=l86 sig_type=std_logic lab=r7}
C {sg13g2_pr/rppd.sym} 1600 900 0 0 {name=R8 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 870 0 0 {name=l87 sig_type=std_logic lab=r7}
C {lab_pin.sym} 1600 930 0 0 {name=l88 sig_type=std_logic lab=r8}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=R9 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 870 0 0 {name=l89 sig_type=std_logic lab=r8}
C {lab_pin.sym} 2000 930 0 0 {name=l90 sig_type=std_logic lab=r9}
C {sg13g2_pr/rppd.sym} 2400 900 0 0 {name=R10 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 870 0 0 {name=l91 sig_type=std_logic lab=r9}
C {lab_pin.sym} 2400 930 0 0 {name=l92 sig_type=std_logic lab=r10}
C {sg13g2_pr/rppd.sym} 2800 900 0 0 {name=R11 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 870 0 0 {name=l93 sig_type=std_logic lab=r10}
C {lab_pin.sym} 2800 930 0 0 {name=l94 sig_type=std_logic lab=r11}
C {sg13g2_pr/rppd.sym} 3200 900 0 0 {name=R12 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 870 0 0 {name=l95 sig_type=std_logic lab=r11}
C {lab_pin.sym} 3200 930 0 0 {name=l96 sig_type=std_logic lab=r12}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=R13 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l97 sig_type=std_logic lab=r12}
C {lab_pin.sym} 400 1230 0 0 {name=l98 sig_type=std_logic lab=r13}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=R14 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l99 sig_type=std_logic lab=r13}
C {lab_pin.sym} 800 1230 0 0 {name=l100 sig_type=std_logic lab=r14}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=R15 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l101 sig_type=std_logic lab=r14}
C {lab_pin.sym} 1200 1230 0 0 {name=l102 sig_type=std_logic lab=r15}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=R16 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l103 sig_type=std_logic lab=r15}
C {lab_pin.sym} 1600 1230 0 0 {name=l104 sig_type=std_logic lab=r16}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=R17 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l105 sig_type=std_logic lab=r16}
C {lab_pin.sym} 2000 1230 0 0 {name=l106 sig_type=std_logic lab=r17}
C {sg13g2_pr/rppd.sym} 2400 1200 0 0 {name=R18 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1170 0 0 {name=l107 sig_type=std_logic lab=r17}
C {lab_pin.sym} 2400 1230 0 0 {name=l108 sig_type=std_logic lab=r18}
C {sg13g2_pr/rppd.sym} 2800 1200 0 0 {name=R19 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1170 0 0 {name=l109 sig_type=std_logic lab=r18}
C {lab_pin.sym} 2800 1230 0 0 {name=l110 sig_type=std_logic lab=r19}
C {sg13g2_pr/rppd.sym} 3200 1200 0 0 {name=R20 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 1170 0 0 {name=l111 sig_type=std_logic lab=r19}
C {lab_pin.sym} 3200 1230 0 0 {name=l112 sig_type=std_logic lab=r20}
C {sg13g2_pr/rppd.sym} 400 1500 0 0 {name=R21 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1470 0 0 {name=l113 sig_type=std_logic lab=r20}
C {lab_pin.sym} 400 1530 0 0 {name=l114 sig_type=std_logic lab=r21}
C {sg13g2_pr/rppd.sym} 800 1500 0 0 {name=R22 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1470 0 0 {name=l115 sig_type=std_logic lab=r21}
C {lab_pin.sym} 800 1530 0 0 {name=l116 sig_type=std_logic lab=r22}
C {sg13g2_pr/rppd.sym} 1200 1500 0 0 {name=R23 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1470 0 0 {name=l117 sig_type=std_logic lab=r22}
C {lab_pin.sym} 1200 1530 0 0 {name=l118 sig_type=std_logic lab=r23}
C {sg13g2_pr/rppd.sym} 1600 1500 0 0 {name=R24 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1470 0 0 {name=l119 sig_type=std_logic lab=r23}
C {lab_pin.sym} 1600 1530 0 0 {name=l120 sig_type=std_logic lab=r24}
C {sg13g2_pr/rppd.sym} 2000 1500 0 0 {name=R25 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1470 0 0 {name=l121 sig_type=std_logic lab=r24}
C {lab_pin.sym} 2000 1530 0 0 {name=l122 sig_type=std_logic lab=r25}
C {sg13g2_pr/rppd.sym} 2400 1500 0 0 {name=R26 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1470 0 0 {name=l123 sig_type=std_logic lab=r25}
C {lab_pin.sym} 2400 1530 0 0 {name=l124 sig_type=std_logic lab=r26}
C {sg13g2_pr/rppd.sym} 2800 1500 0 0 {name=R27 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1470 0 0 {name=l125 sig_type=std_logic lab=r26}
C {lab_pin.sym} 2800 1530 0 0 {name=l126 sig_type=std_logic lab=r27}
C {sg13g2_pr/rppd.sym} 3200 1500 0 0 {name=R28 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 1470 0 0 {name=l127 sig_type=std_logic lab=r27}
C {lab_pin.sym} 3200 1530 0 0 {name=l128 sig_type=std_logic lab=r28}
C {sg13g2_pr/rppd.sym} 400 1800 0 0 {name=R29 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1770 0 0 {name=l129 sig_type=std_logic lab=r28}
C {lab_pin.sym} 400 1830 0 0 {name=l130 sig_type=std_logic lab=r29}
C {sg13g2_pr/rppd.sym} 800 1800 0 0 {name=R30 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1770 0 0 {name=l131 sig_type=std_logic lab=r29}
C {lab_pin.sym} 800 1830 0 0 {name=l132 sig_type=std_logic lab=r30}
C {sg13g2_pr/rppd.sym} 1200 1800 0 0 {name=R31 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1770 0 0 {name=l133 sig_type=std_logic lab=r30}
C {lab_pin.sym} 1200 1830 0 0 {name=l134 sig_type=std_logic lab=r31}
C {sg13g2_pr/rppd.sym} 1600 1800 0 0 {name=R32 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1770 0 0 {name=l135 sig_type=std_logic lab=r31}
C {lab_pin.sym} 1600 1830 0 0 {name=l136 sig_type=std_logic lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=M17 l=0.13u w=3u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l137 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1980 1800 0 0 {name=l138 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2020 1830 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1800 0 1 {name=l140 sig_type=std_logic lab=vss}
T {diode, ten 0.3u/0.13u units near moderate inversion} 1940 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=M18 l=0.13u w=3u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 1 {name=l141 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2380 1800 0 0 {name=l142 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2420 1830 0 1 {name=l143 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2420 1800 0 1 {name=l144 sig_type=std_logic lab=vss}
T {cascode holds the diode's drain where the outputs' drains sit} 2340 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1800 0 0 {name=M19 l=0.13u w=3u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 1 {name=l145 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2780 1800 0 0 {name=l146 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2820 1830 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 1800 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1800 0 0 {name=M20 l=0.13u w=3u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1770 0 1 {name=l149 sig_type=std_logic lab=d2}
C {lab_pin.sym} 3180 1800 0 0 {name=l150 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 3220 1830 0 1 {name=l151 sig_type=std_logic lab=x2}
C {lab_pin.sym} 3220 1800 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l153 sig_type=std_logic lab=xo}
C {lab_pin.sym} 380 2100 0 0 {name=l154 sig_type=std_logic lab=d1}
C {lab_pin.sym} 420 2130 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 2100 0 1 {name=l156 sig_type=std_logic lab=vss}
T {one unit of ten sinks I1/10} 340 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l157 sig_type=std_logic lab=on}
C {lab_pin.sym} 780 2100 0 0 {name=l158 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 820 2130 0 1 {name=l159 sig_type=std_logic lab=xo}
C {lab_pin.sym} 820 2100 0 1 {name=l160 sig_type=std_logic lab=vss}
T {output cascode: no DIBL offset across the vc window} 740 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=M23 l=0.13u w=1.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l161 sig_type=std_logic lab=xk}
C {lab_pin.sym} 1180 2100 0 0 {name=l162 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1220 2130 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2100 0 1 {name=l164 sig_type=std_logic lab=vss}
T {I2/2 into the pmos mirror} 1140 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2100 0 0 {name=M24 l=0.13u w=1.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 1 {name=l165 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1580 2100 0 0 {name=l166 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1620 2130 0 1 {name=l167 sig_type=std_logic lab=xk}
C {lab_pin.sym} 1620 2100 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2100 0 0 {name=M25 l=0.13u w=2.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 2100 0 0 {name=l170 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2020 2130 0 1 {name=l171 sig_type=std_logic lab=y}
C {lab_pin.sym} 2020 2100 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {pmos diode, five 0.5u/0.13u units} 1940 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2100 0 0 {name=M26 l=0.13u w=2.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2070 0 1 {name=l173 sig_type=std_logic lab=y}
C {lab_pin.sym} 2380 2100 0 0 {name=l174 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2420 2130 0 1 {name=l175 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2420 2100 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2100 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2070 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 2100 0 0 {name=l178 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2820 2130 0 1 {name=l179 sig_type=std_logic lab=yo}
C {lab_pin.sym} 2820 2100 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {one unit of five sources I2/10} 2740 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 2100 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 2070 0 1 {name=l181 sig_type=std_logic lab=yo}
C {lab_pin.sym} 3180 2100 0 0 {name=l182 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 3220 2130 0 1 {name=l183 sig_type=std_logic lab=op}
C {lab_pin.sym} 3220 2100 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {output cascode} 3140 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=M29 l=0.13u w=1.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l185 sig_type=std_logic lab=xkd}
C {lab_pin.sym} 380 2400 0 0 {name=l186 sig_type=std_logic lab=d1}
C {lab_pin.sym} 420 2430 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 2400 0 1 {name=l188 sig_type=std_logic lab=vss}
T {dummies give d1 and d2 the same sixteen unit gates} 340 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=M30 l=0.13u w=1.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 2400 0 0 {name=l190 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 820 2430 0 1 {name=l191 sig_type=std_logic lab=xkd}
C {lab_pin.sym} 820 2400 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l193 sig_type=std_logic lab=xod}
C {lab_pin.sym} 1180 2400 0 0 {name=l194 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1220 2430 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2400 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 2400 0 0 {name=l198 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1620 2430 0 1 {name=l199 sig_type=std_logic lab=xod}
C {lab_pin.sym} 1620 2400 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2400 0 0 {name=M33 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 2400 0 0 {name=l202 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2020 2430 0 1 {name=l203 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2020 2400 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {vcp: about 0.15 V more than a unit's V_SG, at 2.5 uA} 1940 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2400 0 0 {name=M34 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 1 {name=l205 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2380 2400 0 0 {name=l206 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 2430 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 2400 0 1 {name=l208 sig_type=std_logic lab=vss}
T {2.5 uA} 2340 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2400 0 0 {name=M35 l=3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2370 0 1 {name=l209 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2780 2400 0 0 {name=l210 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2820 2430 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 2400 0 1 {name=l212 sig_type=std_logic lab=vss}
T {vcn: about 0.15 V more than a unit's V_GS} 2740 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 2400 0 0 {name=M36 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 2370 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 2400 0 0 {name=l214 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3220 2430 0 1 {name=l215 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 3220 2400 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {2.5 uA} 3140 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2700 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2670 0 1 {name=l217 sig_type=std_logic lab=d1}
C {lab_pin.sym} 380 2700 0 0 {name=l218 sig_type=std_logic lab=ck}
C {lab_pin.sym} 420 2730 0 1 {name=l219 sig_type=std_logic lab=d2}
C {lab_pin.sym} 420 2700 0 1 {name=l220 sig_type=std_logic lab=vss}
T {shorting the mirror gates zeroes the pump during tracking} 340 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2700 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2670 0 1 {name=l221 sig_type=std_logic lab=d2}
C {lab_pin.sym} 780 2700 0 0 {name=l222 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 820 2730 0 1 {name=l223 sig_type=std_logic lab=d1}
C {lab_pin.sym} 820 2700 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2700 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 1 {name=l225 sig_type=std_logic lab=op}
C {lab_pin.sym} 1180 2700 0 0 {name=l226 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 2730 0 1 {name=l227 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1220 2700 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {en only changes at mode changes} 1140 2770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2700 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2670 0 1 {name=l229 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1580 2700 0 0 {name=l230 sig_type=std_logic lab=en}
C {lab_pin.sym} 1620 2730 0 1 {name=l231 sig_type=std_logic lab=on}
C {lab_pin.sym} 1620 2700 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2700 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2670 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 2700 0 0 {name=l234 sig_type=std_logic lab=en}
C {lab_pin.sym} 2020 2730 0 1 {name=l235 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2020 2700 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2700 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2670 0 1 {name=l237 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2380 2700 0 0 {name=l238 sig_type=std_logic lab=en}
C {lab_pin.sym} 2420 2730 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 2700 0 1 {name=l240 sig_type=std_logic lab=vss}
