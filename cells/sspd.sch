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
T {sspd: samplers with antiphase dummies, degenerated pump active in the hold phase} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l2 sig_type=std_logic lab=tp}
C {lab_pin.sym} 380 0 0 0 {name=l3 sig_type=std_logic lab=ck}
C {lab_pin.sym} 420 30 0 1 {name=l4 sig_type=std_logic lab=hp}
C {lab_pin.sym} 420 0 0 1 {name=l5 sig_type=std_logic lab=vss}
T {tank load per node is about 5 fF with hold cap and pump gate} 340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l8 sig_type=std_logic lab=tp}
C {lab_pin.sym} 780 0 0 0 {name=l9 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 820 -30 0 1 {name=l10 sig_type=std_logic lab=hp}
C {lab_pin.sym} 820 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1200 30 0 0 {name=l14 sig_type=std_logic lab=vss}
T {smallest practical hold cap, 2.4 fF} 1140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l22 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1980 0 0 0 {name=l23 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2020 -30 0 1 {name=l24 sig_type=std_logic lab=hn}
C {lab_pin.sym} 2020 0 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=C2 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l27 sig_type=std_logic lab=hn}
C {lab_pin.sym} 2400 30 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l30 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2780 0 0 0 {name=l31 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2820 30 0 1 {name=l32 sig_type=std_logic lab=dp}
C {lab_pin.sym} 2820 0 0 1 {name=l33 sig_type=std_logic lab=vss}
T {dummy keeps one hold cap on the tank in both phases} 2740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 30 0 1 {name=l36 sig_type=std_logic lab=tp}
C {lab_pin.sym} 3180 0 0 0 {name=l37 sig_type=std_logic lab=ck}
C {lab_pin.sym} 3220 -30 0 1 {name=l38 sig_type=std_logic lab=dp}
C {lab_pin.sym} 3220 0 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C3 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l41 sig_type=std_logic lab=dp}
C {lab_pin.sym} 400 330 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l44 sig_type=std_logic lab=tn}
C {lab_pin.sym} 780 300 0 0 {name=l45 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 820 330 0 1 {name=l46 sig_type=std_logic lab=dn}
C {lab_pin.sym} 820 300 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l49 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1180 300 0 0 {name=l50 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1220 270 0 1 {name=l51 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1220 300 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=C4 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l54 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1600 330 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 300 0 0 {name=l58 sig_type=std_logic lab=dp}
C {lab_pin.sym} 2020 330 0 1 {name=l59 sig_type=std_logic lab=sdp}
C {lab_pin.sym} 2020 300 0 1 {name=l60 sig_type=std_logic lab=vss}
T {copies of the pump inputs load the dummy holds} 1940 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l63 sig_type=std_logic lab=sdp}
C {lab_pin.sym} 2380 300 0 0 {name=l64 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 330 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 300 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=M11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 300 0 0 {name=l69 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2820 330 0 1 {name=l70 sig_type=std_logic lab=sdn}
C {lab_pin.sym} 2820 300 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 300 0 0 {name=M12 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 270 0 1 {name=l73 sig_type=std_logic lab=sdn}
C {lab_pin.sym} 3180 300 0 0 {name=l74 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3220 330 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 300 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l78 sig_type=std_logic lab=d1}
C {lab_pin.sym} 380 600 0 0 {name=l79 sig_type=std_logic lab=hp}
C {lab_pin.sym} 420 630 0 1 {name=l80 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 600 0 1 {name=l81 sig_type=std_logic lab=vss}
T {small input gate to keep the tank load low} 340 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l84 sig_type=std_logic lab=d2}
C {lab_pin.sym} 780 600 0 0 {name=l85 sig_type=std_logic lab=hn}
C {lab_pin.sym} 820 630 0 1 {name=l86 sig_type=std_logic lab=s2}
C {lab_pin.sym} 820 600 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M15 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l89 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1180 600 0 0 {name=l90 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 630 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l92 sig_type=std_logic lab=vss}
T {10 uA tail} 1140 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M16 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l95 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1580 600 0 0 {name=l96 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 630 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=R1 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l100 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2000 630 0 0 {name=l101 sig_type=std_logic lab=r1}
T {5 kohm units as in the loop filter, so gm follows the filter 1/R} 1940 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=R2 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 570 0 0 {name=l104 sig_type=std_logic lab=r1}
C {lab_pin.sym} 2400 630 0 0 {name=l105 sig_type=std_logic lab=r2}
C {sg13g2_pr/rppd.sym} 2800 600 0 0 {name=R3 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 570 0 0 {name=l107 sig_type=std_logic lab=r2}
C {lab_pin.sym} 2800 630 0 0 {name=l108 sig_type=std_logic lab=r3}
C {sg13g2_pr/rppd.sym} 3200 600 0 0 {name=R4 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 570 0 0 {name=l110 sig_type=std_logic lab=r3}
C {lab_pin.sym} 3200 630 0 0 {name=l111 sig_type=std_logic lab=r4}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=R5 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=l113 sig_type=std_logic lab=r4}
C {lab_pin.sym} 400 930 0 0 {name=l114 sig_type=std_logic lab=r5}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=R6 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 870 0 0 {name=l116 sig_type=std_logic lab=r5}
C {lab_pin.sym} 800 930 0 0 {name=l117 sig_type=std_logic lab=r6}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=R7 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l119 sig_type=std_logic lab=r6}
C {lab_pin.sym} 1200 930 0 0 {name=l120 sig_type=std_logic lab=r7}
C {sg13g2_pr/rppd.sym} 1600 900 0 0 {name=R8 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 870 0 0 {name=l122 sig_type=std_logic lab=r7}
C {lab_pin.sym} 1600 930 0 0 {name=l123 sig_type=std_logic lab=r8}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=R9 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 870 0 0 {name=l125 sig_type=std_logic lab=r8}
C {lab_pin.sym} 2000 930 0 0 {name=l126 sig_type=std_logic lab=r9}
C {sg13g2_pr/rppd.sym} 2400 900 0 0 {name=R10 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 870 0 0 {name=l128 sig_type=std_logic lab=r9}
C {lab_pin.sym} 2400 930 0 0 {name=l129 sig_type=std_logic lab=r10}
C {sg13g2_pr/rppd.sym} 2800 900 0 0 {name=R11 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 870 0 0 {name=l131 sig_type=std_logic lab=r10}
C {lab_pin.sym} 2800 930 0 0 {name=l132 sig_type=std_logic lab=r11}
C {sg13g2_pr/rppd.sym} 3200 900 0 0 {name=R12 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 870 0 0 {name=l134 sig_type=std_logic lab=r11}
C {lab_pin.sym} 3200 930 0 0 {name=l135 sig_type=std_logic lab=r12}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=R13 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l137 sig_type=std_logic lab=r12}
C {lab_pin.sym} 400 1230 0 0 {name=l138 sig_type=std_logic lab=r13}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=R14 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l140 sig_type=std_logic lab=r13}
C {lab_pin.sym} 800 1230 0 0 {name=l141 sig_type=std_logic lab=r14}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=R15 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l143 sig_type=std_logic lab=r14}
C {lab_pin.sym} 1200 1230 0 0 {name=l144 sig_type=std_logic lab=r15}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=R16 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l146 sig_type=std_logic lab=r15}
C {lab_pin.sym} 1600 1230 0 0 {name=l147 sig_type=std_logic lab=s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=M17 l=1u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 1 {name=l149 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1980 1200 0 0 {name=l150 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2020 1170 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1200 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=M18 l=1u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1230 0 1 {name=l154 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2380 1200 0 0 {name=l155 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2420 1170 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 1200 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=M19 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1230 0 1 {name=l159 sig_type=std_logic lab=op}
C {lab_pin.sym} 2780 1200 0 0 {name=l160 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2820 1170 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 1200 0 1 {name=l162 sig_type=std_logic lab=vdd}
T {sources I1 over the mirror ratio} 2740 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1200 0 0 {name=M20 l=1u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1230 0 1 {name=l165 sig_type=std_logic lab=nd}
C {lab_pin.sym} 3180 1200 0 0 {name=l166 sig_type=std_logic lab=d2}
C {lab_pin.sym} 3220 1170 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 1200 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=M21 l=1u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l170 sig_type=std_logic lab=nd}
C {lab_pin.sym} 380 1500 0 0 {name=l171 sig_type=std_logic lab=nd}
C {lab_pin.sym} 420 1530 0 1 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1500 0 1 {name=l173 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=M22 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l175 sig_type=std_logic lab=on}
C {lab_pin.sym} 780 1500 0 0 {name=l176 sig_type=std_logic lab=nd}
C {lab_pin.sym} 820 1530 0 1 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1500 0 1 {name=l178 sig_type=std_logic lab=vss}
T {sinks I2 over the mirror ratio} 740 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l181 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1180 1500 0 0 {name=l182 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1220 1530 0 1 {name=l183 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1220 1500 0 1 {name=l184 sig_type=std_logic lab=vss}
T {shorting the mirror inputs zeroes the pump during tracking. Switches at vc would dump charge from their floating drains} 1140 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 1 {name=l187 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1580 1500 0 0 {name=l188 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1620 1470 0 1 {name=l189 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1620 1500 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 1 {name=l192 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1980 1500 0 0 {name=l193 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2020 1470 0 1 {name=l194 sig_type=std_logic lab=op}
C {lab_pin.sym} 2020 1500 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l197 sig_type=std_logic lab=vc}
C {lab_pin.sym} 2380 1500 0 0 {name=l198 sig_type=std_logic lab=en}
C {lab_pin.sym} 2420 1530 0 1 {name=l199 sig_type=std_logic lab=on}
C {lab_pin.sym} 2420 1500 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1500 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1530 0 1 {name=l202 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2780 1500 0 0 {name=l203 sig_type=std_logic lab=en}
C {lab_pin.sym} 2820 1470 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 1500 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1500 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1470 0 1 {name=l207 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3180 1500 0 0 {name=l208 sig_type=std_logic lab=en}
C {lab_pin.sym} 3220 1530 0 1 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 1500 0 1 {name=l210 sig_type=std_logic lab=vss}
