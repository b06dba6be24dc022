v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 80 0 0 {name=p3 lab=refin}
C {opin.sym} 0 120 0 0 {name=p4 lab=ck}
C {opin.sym} 0 160 0 0 {name=p5 lab=ckb}
T {refbuf: 50 ohm termination, coupled self-biased inverter, phase splitter} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1 w=20u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l2 sig_type=std_logic lab=refin}
C {lab_pin.sym} 400 30 0 0 {name=l3 sig_type=std_logic lab=vss}
T {50 ohm termination} 340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1 model=cap_cmim w=12.8u l=12.8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l6 sig_type=std_logic lab=refin}
C {lab_pin.sym} 800 30 0 0 {name=l7 sig_type=std_logic lab=g1}
T {0.25 pF coupling, 9 ns self-bias time constant} 740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=0.5u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l10 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1200 30 0 0 {name=l11 sig_type=std_logic lab=g1}
T {40 kohm self-bias, droop about 0.1 V over a half period} 1140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M1 l=0.13u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input inverter, strong pull-down: trips early on the edge and drives a1 in about 45 ps} 1540 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 1 {name=l14 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1580 0 0 0 {name=l15 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1620 30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M2 l=0.13u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l19 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1980 0 0 0 {name=l20 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l24 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2380 0 0 0 {name=l25 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2420 30 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l27 sig_type=std_logic lab=vss}
T {inverting branch} 2340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M4 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l30 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2780 0 0 0 {name=l31 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2820 -30 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 0 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l35 sig_type=std_logic lab=y1}
C {lab_pin.sym} 3180 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 30 0 1 {name=l37 sig_type=std_logic lab=a1}
C {lab_pin.sym} 3220 0 0 1 {name=l38 sig_type=std_logic lab=vss}
T {pass gate matches the inverter delay} 3140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M6 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l41 sig_type=std_logic lab=y1}
C {lab_pin.sym} 380 300 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 270 0 1 {name=l43 sig_type=std_logic lab=a1}
C {lab_pin.sym} 420 300 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l67 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2380 300 0 0 {name=l68 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2420 330 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 300 0 1 {name=l70 sig_type=std_logic lab=vss}
T {ck driver} 2340 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=M12 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 330 0 1 {name=l73 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2780 300 0 0 {name=l74 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2820 270 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 300 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 300 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 270 0 1 {name=l78 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 3180 300 0 0 {name=l79 sig_type=std_logic lab=y1}
C {lab_pin.sym} 3220 330 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 300 0 1 {name=l81 sig_type=std_logic lab=vss}
T {ckb driver} 3140 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M14 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l84 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 380 600 0 0 {name=l85 sig_type=std_logic lab=y1}
C {lab_pin.sym} 420 570 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l89 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 780 600 0 0 {name=l90 sig_type=std_logic lab=ck}
C {lab_pin.sym} 820 630 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l92 sig_type=std_logic lab=vss}
T {cross-coupled pair holds ck and ckb edges together} 740 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M16 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l95 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1180 600 0 0 {name=l96 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1220 570 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l100 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1580 600 0 0 {name=l101 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1620 630 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l103 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=M18 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l105 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1980 600 0 0 {name=l106 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2020 570 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 600 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2400 600 0 0 {name=C2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 0 {name=l110 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2400 630 0 0 {name=l111 sig_type=std_logic lab=vss}
T {evens out ckb load against ck (divider and pfd_cp)} 2340 670 0 0 0.2 0.2 {}
