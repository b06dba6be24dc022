v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 100 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 100 1500 0 1 {name=p2 lab=vss}
C {ipin.sym} 200 1450 0 0 {name=p3 lab=inj}
C {ipin.sym} 200 1290 0 0 {name=p4 lab=vig}
C {ipin.sym} 200 1340 0 0 {name=p5 lab=k0}
C {ipin.sym} 200 1370 0 0 {name=p6 lab=k1}
C {ipin.sym} 200 1400 0 0 {name=p7 lab=k2}
C {iopin.sym} 1000 250 0 1 {name=p8 lab=gp}
C {iopin.sym} 3800 250 0 0 {name=p9 lab=gn}
C {opin.sym} 4400 540 0 0 {name=p10 lab=dp}
C {opin.sym} 4400 500 0 0 {name=p11 lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M1 w=12u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 330 0 1 {name=M7 w=10u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 480 0 0 {name=M5 w=64u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 700 0 1 {name=M3 w=96u l=0.13u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1500 630 0 0 {name=R1 w=0.5u l=19.189u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1620 820 0 0 {name=C1 w=19.947u l=19.947u m=1 spiceprefix=X model=cap_cmim}
T {12u, gate at vtap, 0.8 to 1.5 mA a side under injection; wider devices at lower V_SG do not start} 1480 120 0 0 0.15 0.15 {}
T {10u gate-drain varactor; most of the divider is CV1, since a wide varactor near threshold is lossy} 1120 380 0 0 0.15 0.15 {}
T {64u, injection switch from drain to gate, off at DC} 1120 530 0 0 0.15 0.15 {}
T {96u, cross-coupled only through C1 and C2} 1480 780 0 0 0.15 0.15 {}
T {10 kohm to its own drain, so the pair cannot latch at DC} 1520 620 0 0 0.15 0.15 {}
T {600 fF, several times the pair gate} 1640 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 200 0 1 {name=M2 w=12u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 330 0 0 {name=M8 w=10u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 480 0 1 {name=M6 w=64u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 700 0 0 {name=M4 w=96u l=0.13u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3300 630 0 1 {name=R2 w=0.5u l=19.189u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3180 820 0 1 {name=C2 w=19.947u l=19.947u m=1 spiceprefix=X model=cap_cmim}
C {sg13g2_pr/cap_cmim.sym} 500 1450 3 0 {name=C9 w=17.25u l=17.25u m=1 spiceprefix=X model=cap_cmim}
C {sg13g2_pr/rppd.sym} 500 1290 3 0 {name=R9 w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 800 1450 0 0 {name=l1 sig_type=std_logic lab=ig}
T {450 fF, passes the injection and blocks the 0.7 V buffer level} 400 1480 0 0 0.15 0.15 {}
T {5 kohm from the bias cell's vig, 2.25 ns with C9, so the switch sits just below conduction above the tap} 400 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=M10 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=M11 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1940 900 0 0 {name=C3 w=3.109u l=3.109u m=1 spiceprefix=X model=cap_cmim}
C {sg13g2_pr/cap_cmim.sym} 2060 900 0 0 {name=C4 w=3.109u l=3.109u m=1 spiceprefix=X model=cap_cmim}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1100 0 0 {name=M9 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1880 1000 0 0 {name=R3 w=0.5u l=38.651u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2140 1000 0 0 {name=R4 w=0.5u l=38.651u model=rppd body=vss spiceprefix=X b=0 m=1}
T {15 fF unit, about 1.5 % a code} 1960 880 0 0 0.15 0.15 {}
T {switch, scaled with its caps} 1960 1150 0 0 0.15 0.15 {}
T {inverter biasing the switch nodes} 1830 250 0 0 0.15 0.15 {}
T {holds an open switch at vdd} 1890 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 200 0 0 {name=M13 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 400 0 0 {name=M14 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2380 900 0 0 {name=C5 w=4.419u l=4.419u m=1 spiceprefix=X model=cap_cmim}
C {sg13g2_pr/cap_cmim.sym} 2500 900 0 0 {name=C6 w=4.419u l=4.419u m=1 spiceprefix=X model=cap_cmim}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 1100 0 0 {name=M12 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2320 1000 0 0 {name=R5 w=0.5u l=38.651u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2580 1000 0 0 {name=R6 w=0.5u l=38.651u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 200 0 0 {name=M16 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 400 0 0 {name=M17 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2820 900 0 0 {name=C7 w=6.271u l=6.271u m=1 spiceprefix=X model=cap_cmim}
C {sg13g2_pr/cap_cmim.sym} 2940 900 0 0 {name=C8 w=6.271u l=6.271u m=1 spiceprefix=X model=cap_cmim}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1100 0 0 {name=M15 w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2760 1000 0 0 {name=R7 w=0.5u l=38.651u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3020 1000 0 0 {name=R8 w=0.5u l=38.651u model=rppd body=vss spiceprefix=X b=0 m=1}
T {ilfd: differential Colpitts divide-by-two} 100 -120 0 0 0.3 0.3 {}
N 100 0 3920 0 {}
N 100 1500 3920 1500 {}
N 1420 170 1420 0 {}
N 1420 200 1460 200 {}
N 1460 200 1460 0 {}
N 1420 230 1420 670 {}
N 1380 200 1100 200 {}
N 1320 330 1420 330 {}
N 1280 300 1100 300 {}
N 1280 360 1100 360 {}
N 1280 330 1240 330 {}
N 1240 330 1240 1500 {}
N 1320 450 1420 450 {}
N 1280 480 1060 480 {}
N 1060 480 1060 1450 {}
N 1320 510 1100 510 {}
N 1320 480 1360 480 {}
N 1360 480 1360 1500 {}
N 1420 730 1420 1500 {}
N 1420 700 1380 700 {}
N 1380 700 1380 1500 {}
N 1420 560 1500 560 {}
N 1500 560 1500 600 {}
N 1460 700 1540 700 {}
N 1540 700 1540 850 {}
N 1540 850 1620 850 {}
N 1500 660 1500 700 {}
N 1000 250 1100 250 {}
N 3380 170 3380 0 {}
N 3380 200 3340 200 {}
N 3340 200 3340 0 {}
N 3380 230 3380 670 {}
N 3420 200 3700 200 {}
N 3480 330 3380 330 {}
N 3520 300 3700 300 {}
N 3520 360 3700 360 {}
N 3520 330 3560 330 {}
N 3560 330 3560 1500 {}
N 3480 450 3380 450 {}
N 3520 480 3740 480 {}
N 3740 480 3740 1450 {}
N 3480 510 3700 510 {}
N 3480 480 3440 480 {}
N 3440 480 3440 1500 {}
N 3380 730 3380 1500 {}
N 3380 700 3420 700 {}
N 3420 700 3420 1500 {}
N 3380 560 3300 560 {}
N 3300 560 3300 600 {}
N 3340 700 3260 700 {}
N 3260 700 3260 850 {}
N 3260 850 3180 850 {}
N 3300 660 3300 700 {}
N 3800 250 3700 250 {}
N 1100 200 1100 580 {}
N 1100 580 3180 580 {}
N 3180 580 3180 790 {}
N 3700 200 3700 760 {}
N 3700 760 1620 760 {}
N 1620 760 1620 790 {}
N 1420 540 4400 540 {}
N 3380 500 4400 500 {}
N 1060 1450 3740 1450 {}
N 200 1450 470 1450 {}
N 530 1450 1060 1450 {}
N 200 1290 470 1290 {}
N 530 1290 600 1290 {}
N 600 1290 600 1450 {}
N 1820 170 1820 0 {}
N 1820 200 1860 200 {}
N 1860 200 1860 0 {}
N 1820 430 1820 1500 {}
N 1820 400 1860 400 {}
N 1860 400 1860 1500 {}
N 1820 230 1820 370 {}
N 1820 300 2140 300 {}
N 1780 200 1780 400 {}
N 1780 400 1780 1100 {}
N 1780 1100 1780 1340 {}
N 200 1340 1780 1340 {}
N 1940 580 1940 870 {}
N 2060 760 2060 870 {}
N 1940 930 1940 1070 {}
N 1940 1130 1940 1180 {}
N 1940 1180 2060 1180 {}
N 2060 1180 2060 930 {}
N 1940 1100 1980 1100 {}
N 1980 1100 1980 1500 {}
N 1780 1100 1900 1100 {}
N 1880 300 1880 970 {}
N 2140 300 2140 970 {}
N 1880 1030 1940 1030 {}
N 2140 1030 2060 1030 {}
N 2260 170 2260 0 {}
N 2260 200 2300 200 {}
N 2300 200 2300 0 {}
N 2260 430 2260 1500 {}
N 2260 400 2300 400 {}
N 2300 400 2300 1500 {}
N 2260 230 2260 370 {}
N 2260 300 2580 300 {}
N 2220 200 2220 400 {}
N 2220 400 2220 1100 {}
N 2220 1100 2220 1370 {}
N 200 1370 2220 1370 {}
N 2380 580 2380 870 {}
N 2500 760 2500 870 {}
N 2380 930 2380 1070 {}
N 2380 1130 2380 1180 {}
N 2380 1180 2500 1180 {}
N 2500 1180 2500 930 {}
N 2380 1100 2420 1100 {}
N 2420 1100 2420 1500 {}
N 2220 1100 2340 1100 {}
N 2320 300 2320 970 {}
N 2580 300 2580 970 {}
N 2320 1030 2380 1030 {}
N 2580 1030 2500 1030 {}
N 2700 170 2700 0 {}
N 2700 200 2740 200 {}
N 2740 200 2740 0 {}
N 2700 430 2700 1500 {}
N 2700 400 2740 400 {}
N 2740 400 2740 1500 {}
N 2700 230 2700 370 {}
N 2700 300 3020 300 {}
N 2660 200 2660 400 {}
N 2660 400 2660 1100 {}
N 2660 1100 2660 1400 {}
N 200 1400 2660 1400 {}
N 2820 580 2820 870 {}
N 2940 760 2940 870 {}
N 2820 930 2820 1070 {}
N 2820 1130 2820 1180 {}
N 2820 1180 2940 1180 {}
N 2940 1180 2940 930 {}
N 2820 1100 2860 1100 {}
N 2860 1100 2860 1500 {}
N 2660 1100 2780 1100 {}
N 2760 300 2760 970 {}
N 3020 300 3020 970 {}
N 2760 1030 2820 1030 {}
N 3020 1030 2940 1030 {}
C {sg13g2_pr/cap_cmim.sym} 1200 410 3 0 {name=CV1 w=19.947u l=19.947u m=1 spiceprefix=X model=cap_cmim}
T {600 fF, lossless part of the gate-drain divider} 1120 430 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3600 410 3 0 {name=CV2 w=19.947u l=19.947u m=1 spiceprefix=X model=cap_cmim}
N 1100 410 1170 410 {}
N 1230 410 1420 410 {}
N 3380 410 3570 410 {}
N 3630 410 3700 410 {}
