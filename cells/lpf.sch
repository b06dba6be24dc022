v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vss}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vc}
C {opin.sym} 0 80 0 0 {name=p3 lab=vt}
C {ipin.sym} 0 120 0 0 {name=p4 lab=vmid}
C {ipin.sym} 0 160 0 0 {name=p5 lab=pre}
T {lpf: R 20 kohm, C1 21 pF, C2 0.45 pF, R3 2 kohm and C3 0.4 pF to vt} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l2 sig_type=std_logic lab=vc}
C {lab_pin.sym} 400 30 0 0 {name=l3 sig_type=std_logic lab=nr1}
T {5 kohm, four in series for R} 340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R2 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l6 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 800 30 0 0 {name=l7 sig_type=std_logic lab=nr2}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R3 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 sig_type=std_logic lab=nr2}
C {lab_pin.sym} 1200 30 0 0 {name=l10 sig_type=std_logic lab=nr3}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R4 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l12 sig_type=std_logic lab=nr3}
C {lab_pin.sym} 1600 30 0 0 {name=l13 sig_type=std_logic lab=nc1}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C1 model=cap_cmim w=59.1u l=59.1u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l15 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 2000 30 0 0 {name=l16 sig_type=std_logic lab=vss}
T {5.25 pF, four in parallel for C1} 1940 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=C2 model=cap_cmim w=59.1u l=59.1u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l19 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 2400 30 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=C3 model=cap_cmim w=59.1u l=59.1u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l22 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 2800 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3200 0 0 0 {name=C4 model=cap_cmim w=59.1u l=59.1u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 0 {name=l25 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 3200 30 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C5 model=cap_cmim w=17.3u l=17.3u m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l28 sig_type=std_logic lab=vc}
C {lab_pin.sym} 400 330 0 0 {name=l29 sig_type=std_logic lab=vss}
T {C2, 0.45 pF} 340 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R5 w=1u l=7.47u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l32 sig_type=std_logic lab=vc}
C {lab_pin.sym} 800 330 0 0 {name=l33 sig_type=std_logic lab=vt}
T {R3, 2 kohm} 740 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=C6 model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l36 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1200 330 0 0 {name=l37 sig_type=std_logic lab=vss}
T {C3, 0.4 pF. The varactor gates add about 0.1 pF, pole near 160 MHz} 1140 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M1 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l40 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 1580 300 0 0 {name=l41 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1620 330 0 1 {name=l42 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1620 300 0 1 {name=l43 sig_type=std_logic lab=vss}
T {presets C1 in under 1 us. l=0.5u keeps the off leakage low} 1540 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l46 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1980 300 0 0 {name=l47 sig_type=std_logic lab=pre}
C {lab_pin.sym} 2020 330 0 1 {name=l48 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 2020 300 0 1 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l51 sig_type=std_logic lab=vt}
C {lab_pin.sym} 2380 300 0 0 {name=l52 sig_type=std_logic lab=pre}
C {lab_pin.sym} 2420 330 0 1 {name=l53 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 2420 300 0 1 {name=l54 sig_type=std_logic lab=vss}
