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
