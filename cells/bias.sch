v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 80 0 0 {name=p3 lab=en}
C {opin.sym} 0 120 0 0 {name=p4 lab=vbn}
C {opin.sym} 0 160 0 0 {name=p5 lab=vbp}
C {opin.sym} 0 200 0 0 {name=p6 lab=vcm}
C {opin.sym} 0 240 0 0 {name=p7 lab=vmid}
C {opin.sym} 0 280 0 0 {name=p8 lab=vpg}
C {opin.sym} 0 320 0 0 {name=p9 lab=vvar}
T {bias: constant-gm core, start-up, enable, vcm and vmid divider} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 0 0 0 {name=l3 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 30 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l5 sig_type=std_logic lab=vss}
T {vbn reference diode, 40 uA} 340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M2 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l8 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 780 0 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 30 0 1 {name=l10 sig_type=std_logic lab=ndeg}
C {lab_pin.sym} 820 0 0 1 {name=l11 sig_type=std_logic lab=vss}
T {4x M1 for the constant-gm loop} 740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1 w=1u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l14 sig_type=std_logic lab=ndeg}
C {lab_pin.sym} 1200 30 0 0 {name=l15 sig_type=std_logic lab=vss}
T {sets 40 uA at typ (3.7 kohm)} 1140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1580 0 0 0 {name=l19 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1620 -30 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {vbp reference diode, 40 uA} 1540 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l24 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1980 0 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 -30 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l29 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2380 0 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 2420 -30 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l34 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2780 0 0 0 {name=l35 sig_type=std_logic lab=en}
C {lab_pin.sym} 2820 30 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 30 0 1 {name=l39 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3180 0 0 0 {name=l40 sig_type=std_logic lab=en}
C {lab_pin.sym} 3220 -30 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 0 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {off state: vbp to vdd} 3140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l45 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 300 0 0 {name=l46 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 330 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l48 sig_type=std_logic lab=vss}
T {off state: vbn to vss} 340 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M9 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l51 sig_type=std_logic lab=start}
C {lab_pin.sym} 780 300 0 0 {name=l52 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 270 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 300 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {weak pull-up, about 1 uA} 740 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l57 sig_type=std_logic lab=start}
C {lab_pin.sym} 1180 300 0 0 {name=l58 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 330 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l60 sig_type=std_logic lab=vss}
T {releases start-up once vbn is up} 1140 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l63 sig_type=std_logic lab=start}
C {lab_pin.sym} 1580 300 0 0 {name=l64 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1620 330 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M12 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l68 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1980 300 0 0 {name=l69 sig_type=std_logic lab=start}
C {lab_pin.sym} 2020 330 0 1 {name=l70 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2020 300 0 1 {name=l71 sig_type=std_logic lab=vss}
T {pulls vbp down and vbn up at start} 1940 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 300 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 270 0 0 {name=l74 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2400 330 0 0 {name=l75 sig_type=std_logic lab=vss}
T {2 pF, holds vbn against mirror kickback} 2340 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 300 0 0 {name=C2 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 270 0 0 {name=l78 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2800 330 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {2 pF, holds vbp against mirror kickback} 2740 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 300 0 0 {name=M13 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 330 0 1 {name=l82 sig_type=std_logic lab=ntop}
C {lab_pin.sym} 3180 300 0 0 {name=l83 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3220 270 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 300 0 1 {name=l85 sig_type=std_logic lab=vdd}
T {divider off while en is low} 3140 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R2 w=1u l=7.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l88 sig_type=std_logic lab=ntop}
C {lab_pin.sym} 400 630 0 0 {name=l89 sig_type=std_logic lab=nd1}
T {2 kohm unit, six in the string} 340 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R3 w=1u l=7.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l92 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 800 630 0 0 {name=l93 sig_type=std_logic lab=vcm}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R4 w=1u l=7.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l95 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1200 630 0 0 {name=l96 sig_type=std_logic lab=vmid}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=R5 w=1u l=7.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l98 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1600 630 0 0 {name=l99 sig_type=std_logic lab=nd2}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=R6 w=1u l=7.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l101 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 2000 630 0 0 {name=l102 sig_type=std_logic lab=nd3}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=R7 w=1u l=7.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 570 0 0 {name=l104 sig_type=std_logic lab=nd3}
C {lab_pin.sym} 2400 630 0 0 {name=l105 sig_type=std_logic lab=vss}
T {VCO PMOS gate and varactor levels} 3600 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 900 0 0 {name=Mpg1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 930 0 1 {name=l_Mpg1d sig_type=std_logic lab=vtr}
C {lab_pin.sym} 3580 900 0 0 {name=l_Mpg1g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3620 870 0 1 {name=l_Mpg1s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 900 0 1 {name=l_Mpg1b sig_type=std_logic lab=vdd}
T {40 uA, 30 uA of it in the replica} 3540 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 900 0 0 {name=Mpg2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 930 0 1 {name=l_Mpg2d sig_type=std_logic lab=vss}
C {lab_pin.sym} 3980 900 0 0 {name=l_Mpg2g sig_type=std_logic lab=vpg}
C {lab_pin.sym} 4020 870 0 1 {name=l_Mpg2s sig_type=std_logic lab=vtr}
C {lab_pin.sym} 4020 900 0 1 {name=l_Mpg2b sig_type=std_logic lab=vtr}
T {0.6 times the VCO finger density, so vtail sits above vtr by the swing it needs} 3940 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 900 0 0 {name=Mpg3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 870 0 1 {name=l_Mpg3d sig_type=std_logic lab=vpg}
C {lab_pin.sym} 4380 900 0 0 {name=l_Mpg3g sig_type=std_logic lab=ng}
C {lab_pin.sym} 4420 930 0 1 {name=l_Mpg3s sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 900 0 1 {name=l_Mpg3b sig_type=std_logic lab=vss}
T {2.5 uA/sq, weak inversion keeps vtr low for the tail's headroom} 4340 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 900 0 0 {name=Mpg4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 930 0 1 {name=l_Mpg4d sig_type=std_logic lab=vpg}
C {lab_pin.sym} 4780 900 0 0 {name=l_Mpg4g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4820 870 0 1 {name=l_Mpg4s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4820 900 0 1 {name=l_Mpg4b sig_type=std_logic lab=vdd}
T {10 uA} 4740 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 900 0 0 {name=Mpg5 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 870 0 1 {name=l_Mpg5d sig_type=std_logic lab=ng}
C {lab_pin.sym} 5180 900 0 0 {name=l_Mpg5g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 5220 930 0 1 {name=l_Mpg5s sig_type=std_logic lab=vss}
C {lab_pin.sym} 5220 900 0 1 {name=l_Mpg5b sig_type=std_logic lab=vss}
T {10 uA} 5140 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 900 0 0 {name=Mpg6 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 870 0 1 {name=l_Mpg6d sig_type=std_logic lab=vtr}
C {lab_pin.sym} 5580 900 0 0 {name=l_Mpg6g sig_type=std_logic lab=vtr}
C {lab_pin.sym} 5620 930 0 1 {name=l_Mpg6s sig_type=std_logic lab=ng}
C {lab_pin.sym} 5620 900 0 1 {name=l_Mpg6b sig_type=std_logic lab=vss}
T {second V_GS puts vtr at 0.72 to 0.85 V, so Mpg1 keeps 0.29 V at 1.14 V} 5540 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 1200 0 0 {name=Cpg1 model=cap_cmim w=80u l=80u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 1170 0 0 {name=l_Cpg1a sig_type=std_logic lab=vpg}
C {lab_pin.sym} 3600 1230 0 0 {name=l_Cpg1b sig_type=std_logic lab=vss}
T {10 pF, dominant pole of the vtr loop, holds vpg while the swing builds} 3540 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4000 1200 0 0 {name=Rvar1 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 1170 0 0 {name=l_Rvar1a sig_type=std_logic lab=vvr}
C {lab_pin.sym} 4000 1230 0 0 {name=l_Rvar1b sig_type=std_logic lab=vvar}
T {10 kohm, so the varactors draw vvar down less while the swing builds} 3940 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4400 1200 0 0 {name=Cvar1 model=cap_cmim w=114u l=114u m=1 spiceprefix=X}
C {lab_pin.sym} 4400 1170 0 0 {name=l_Cvar1a sig_type=std_logic lab=vvar}
C {lab_pin.sym} 4400 1230 0 0 {name=l_Cvar1b sig_type=std_logic lab=vss}
T {20 pF, 0.8 MHz with Rvar1} 4340 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1500 0 0 {name=Mvr1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1470 0 1 {name=l_Mvr1d sig_type=std_logic lab=pv}
C {lab_pin.sym} 3580 1500 0 0 {name=l_Mvr1g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3620 1530 0 1 {name=l_Mvr1s sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 1500 0 1 {name=l_Mvr1b sig_type=std_logic lab=vss}
T {10 uA} 3540 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1500 0 0 {name=Mvr2 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1530 0 1 {name=l_Mvr2d sig_type=std_logic lab=pv}
C {lab_pin.sym} 3980 1500 0 0 {name=l_Mvr2g sig_type=std_logic lab=pv}
C {lab_pin.sym} 4020 1470 0 1 {name=l_Mvr2s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 1500 0 1 {name=l_Mvr2b sig_type=std_logic lab=vdd}
T {weak inversion, so Mvr3 stays saturated with 0.2 V at 1.14 V} 3940 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 1500 0 0 {name=Mvr3 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 1530 0 1 {name=l_Mvr3d sig_type=std_logic lab=vvr}
C {lab_pin.sym} 4380 1500 0 0 {name=l_Mvr3g sig_type=std_logic lab=pv}
C {lab_pin.sym} 4420 1470 0 1 {name=l_Mvr3s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4420 1500 0 1 {name=l_Mvr3b sig_type=std_logic lab=vdd}
T {10 uA} 4340 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1500 0 0 {name=Mvr4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 1470 0 1 {name=l_Mvr4d sig_type=std_logic lab=vvr}
C {lab_pin.sym} 4780 1500 0 0 {name=l_Mvr4g sig_type=std_logic lab=vvr}
C {lab_pin.sym} 4820 1530 0 1 {name=l_Mvr4s sig_type=std_logic lab=nv}
C {lab_pin.sym} 4820 1500 0 1 {name=l_Mvr4b sig_type=std_logic lab=vss}
T {source near mid-window and bulk at vss, as the varactor} 4740 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 1500 0 0 {name=Mvr5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 1470 0 1 {name=l_Mvr5d sig_type=std_logic lab=nv}
C {lab_pin.sym} 5180 1500 0 0 {name=l_Mvr5g sig_type=std_logic lab=nv}
C {lab_pin.sym} 5220 1530 0 1 {name=l_Mvr5s sig_type=std_logic lab=vss}
C {lab_pin.sym} 5220 1500 0 1 {name=l_Mvr5b sig_type=std_logic lab=vss}
T {vvr at 0.82 to 0.94 V, the varactor's step near mid-window} 5140 1570 0 0 0.2 0.2 {}
