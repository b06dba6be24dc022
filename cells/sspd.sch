v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -540 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -540 1400 0 1 {name=p2 lab=vss}
C {ipin.sym} 3920 1180 0 0 {name=p3 lab=vbn}
C {ipin.sym} 1140 220 0 0 {name=p4 lab=vbp}
C {ipin.sym} -540 400 0 0 {name=p5 lab=ck}
C {ipin.sym} -540 440 0 0 {name=p6 lab=ckb}
C {iopin.sym} -540 480 0 1 {name=p7 lab=tp}
C {iopin.sym} -540 520 0 1 {name=p8 lab=tn}
C {ipin.sym} 3600 620 0 0 {name=p9 lab=en}
C {opin.sym} 3920 680 0 0 {name=p10 lab=vc}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 640 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 640 2 1 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -420 640 -440 640 {}
N -440 640 -440 400 {}
N -240 640 -260 640 {}
N -260 640 -260 440 {}
N -380 610 -330 610 {lab=tp}
N -330 610 -200 610 {lab=tp}
N -330 610 -330 480 {}
N -380 670 -330 670 {lab=hp}
N -330 670 -200 670 {lab=hp}
N -330 670 -330 710 {lab=hp}
N -330 710 -330 930 {lab=hp}
C {sg13g2_pr/cap_cmim.sym} -290 770 0 0 {name=C1 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
N -330 710 -290 710 {}
N -290 710 -290 740 {}
N -290 800 -290 1400 {}
N -380 640 -360 640 {}
N -360 640 -360 1400 {}
N -200 640 -170 640 {}
N -170 640 -170 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 640 2 1 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 640 -40 640 {}
N -40 640 -40 400 {}
N 160 640 140 640 {}
N 140 640 140 440 {}
N 20 610 70 610 {lab=tn}
N 70 610 200 610 {lab=tn}
N 70 610 70 520 {}
N 20 670 70 670 {lab=hn}
N 70 670 200 670 {lab=hn}
N 70 670 70 710 {lab=hn}
N 70 710 70 1000 {lab=hn}
C {sg13g2_pr/cap_cmim.sym} 110 770 0 0 {name=C2 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
N 70 710 110 710 {}
N 110 710 110 740 {}
N 110 800 110 1400 {}
N 20 640 40 640 {}
N 40 640 40 1400 {}
N 200 640 230 640 {}
N 230 640 230 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 640 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 640 2 1 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 640 360 640 {}
N 360 640 360 440 {}
N 560 640 540 640 {}
N 540 640 540 400 {}
N 420 610 470 610 {lab=tp}
N 470 610 600 610 {lab=tp}
N 470 610 470 480 {}
N 420 670 470 670 {lab=dp}
N 470 670 600 670 {lab=dp}
N 470 670 470 710 {lab=dp}
N 470 710 470 860 {lab=dp}
C {sg13g2_pr/cap_cmim.sym} 510 770 0 0 {name=C3 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
N 470 710 510 710 {}
N 510 710 510 740 {}
N 510 800 510 1400 {}
N 420 640 440 640 {}
N 440 640 440 1400 {}
N 600 640 630 640 {}
N 630 640 630 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 640 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 640 2 1 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 780 640 760 640 {}
N 760 640 760 440 {}
N 960 640 940 640 {}
N 940 640 940 400 {}
N 820 610 870 610 {lab=tn}
N 870 610 1000 610 {lab=tn}
N 870 610 870 520 {}
N 820 670 870 670 {lab=dn}
N 870 670 1000 670 {lab=dn}
N 870 670 870 710 {lab=dn}
N 870 710 870 820 {lab=dn}
C {sg13g2_pr/cap_cmim.sym} 910 770 0 0 {name=C4 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
N 870 710 910 710 {}
N 910 710 910 740 {}
N 910 800 910 1400 {}
N 820 640 840 640 {}
N 840 640 840 1400 {}
N 1000 640 1030 640 {}
N 1030 640 1030 0 {}
N -540 400 -440 400 {lab=ck}
N -440 400 -40 400 {lab=ck}
N -40 400 540 400 {lab=ck}
N 540 400 940 400 {lab=ck}
N -540 440 -260 440 {lab=ckb}
N -260 440 140 440 {lab=ckb}
N 140 440 360 440 {lab=ckb}
N 360 440 760 440 {lab=ckb}
N -540 480 -330 480 {lab=tp}
N -330 480 470 480 {lab=tp}
N -540 520 70 520 {lab=tn}
N 70 520 870 520 {lab=tn}
T {tank load per node is about 5 fF with hold cap and pump gate} -450 560 0 0 0.15 0.15 {}
T {smallest practical hold cap, 2.4 fF} -270 800 0 0 0.15 0.15 {}
T {dummy keeps one hold cap on the tank in both phases} 350 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 140 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 860 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1240 110 1240 0 {}
N 1240 140 1260 140 {}
N 1260 140 1260 0 {}
N 1200 140 1180 140 {}
N 1180 140 1180 220 {}
N 1240 170 1240 800 {}
N 1240 800 1240 830 {}
N 1240 860 1260 860 {}
N 1260 860 1260 800 {}
N 1260 800 1240 800 {}
N 1240 890 1240 1400 {}
N 470 860 1200 860 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 140 0 0 {name=M12 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 820 0 0 {name=M11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 110 1420 0 {}
N 1420 140 1440 140 {}
N 1440 140 1440 0 {}
N 1380 140 1360 140 {}
N 1360 140 1360 220 {}
N 1420 170 1420 760 {}
N 1420 760 1420 790 {}
N 1420 820 1440 820 {}
N 1440 820 1440 760 {}
N 1440 760 1420 760 {}
N 1420 850 1420 1400 {}
N 870 820 1380 820 {}
T {copies of the pump inputs load the dummy holds} 1100 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 140 0 0 {name=M36 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1180 0 0 {name=M35 l=3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 110 1620 0 {}
N 1620 140 1640 140 {}
N 1640 140 1640 0 {}
N 1580 140 1560 140 {}
N 1560 140 1560 220 {}
N 1620 170 1620 1050 {lab=vcn}
N 1620 1050 1620 1100 {lab=vcn}
N 1620 1100 1620 1150 {lab=vcn}
N 1580 1180 1560 1180 {}
N 1560 1180 1560 1100 {}
N 1560 1100 1620 1100 {}
N 1620 1180 1640 1180 {}
N 1640 1180 1640 1400 {}
N 1620 1210 1620 1400 {}
T {vcn: about 0.15 V more than a unit's V_GS} 1240 1340 0 0 0.15 0.15 {}
T {2.5 uA} 1610 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 140 0 0 {name=M15 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 930 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1760 110 1760 0 {}
N 1760 140 1790 140 {}
N 1790 140 1790 0 {}
N 1720 140 1700 140 {}
N 1700 140 1700 220 {}
N 1760 170 1760 880 {}
N 1760 880 1760 900 {}
N 1760 930 1790 930 {}
N 1790 930 1790 880 {}
N 1790 880 1760 880 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 140 0 0 {name=M16 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 930 0 0 {name=M14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2560 110 2560 0 {}
N 2560 140 2590 140 {}
N 2590 140 2590 0 {}
N 2520 140 2500 140 {}
N 2500 140 2500 220 {}
N 2560 170 2560 880 {}
N 2560 880 2560 900 {}
N 2560 930 2590 930 {}
N 2590 930 2590 880 {}
N 2590 880 2560 880 {}
N -330 930 1720 930 {}
N 70 1000 2500 1000 {}
N 2500 1000 2500 930 {}
N 2500 930 2520 930 {}
N 1140 220 1180 220 {lab=vbp}
N 1180 220 1360 220 {lab=vbp}
N 1360 220 1560 220 {lab=vbp}
N 1560 220 1700 220 {lab=vbp}
N 1700 220 2500 220 {lab=vbp}
T {pmos pair, body on source: its sources sit near 0.97 V, which leaves the tails some headroom} 1780 960 0 0 0.15 0.15 {}
T {tail from vbp, the first cut's size} 1800 90 0 0 0.15 0.15 {}
N 1790 880 1860 880 {}
C {sg13g2_pr/rppd.sym} 1860 850 2 1 {name=R1 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1860 770 2 1 {name=R2 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1860 820 1860 800 {}
C {sg13g2_pr/rppd.sym} 1860 690 2 1 {name=R3 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1860 740 1860 720 {}
C {sg13g2_pr/rppd.sym} 1860 610 2 1 {name=R4 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1860 660 1860 640 {}
C {sg13g2_pr/rppd.sym} 1860 530 2 1 {name=R5 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1860 580 1860 560 {}
C {sg13g2_pr/rppd.sym} 1860 450 2 1 {name=R6 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1860 500 1860 480 {}
C {sg13g2_pr/rppd.sym} 1860 370 2 1 {name=R7 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1860 420 1860 400 {}
C {sg13g2_pr/rppd.sym} 1860 290 2 1 {name=R8 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1860 340 1860 320 {}
N 1860 260 1860 240 {}
N 1860 240 2060 240 {}
N 2060 240 2060 260 {}
C {sg13g2_pr/rppd.sym} 2060 290 0 0 {name=R9 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2060 370 0 0 {name=R10 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2060 320 2060 340 {}
C {sg13g2_pr/rppd.sym} 2060 450 0 0 {name=R11 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2060 400 2060 420 {}
C {sg13g2_pr/rppd.sym} 2060 530 0 0 {name=R12 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2060 480 2060 500 {}
C {sg13g2_pr/rppd.sym} 2060 610 0 0 {name=R13 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2060 560 2060 580 {}
C {sg13g2_pr/rppd.sym} 2060 690 0 0 {name=R14 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2060 640 2060 660 {}
C {sg13g2_pr/rppd.sym} 2060 770 0 0 {name=R15 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2060 720 2060 740 {}
C {sg13g2_pr/rppd.sym} 2060 850 0 0 {name=R16 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2060 800 2060 820 {}
N 2060 880 2060 900 {}
N 2060 900 2260 900 {}
N 2260 900 2260 880 {}
C {sg13g2_pr/rppd.sym} 2260 850 2 1 {name=R17 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2260 770 2 1 {name=R18 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2260 820 2260 800 {}
C {sg13g2_pr/rppd.sym} 2260 690 2 1 {name=R19 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2260 740 2260 720 {}
C {sg13g2_pr/rppd.sym} 2260 610 2 1 {name=R20 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2260 660 2260 640 {}
C {sg13g2_pr/rppd.sym} 2260 530 2 1 {name=R21 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2260 580 2260 560 {}
C {sg13g2_pr/rppd.sym} 2260 450 2 1 {name=R22 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2260 500 2260 480 {}
C {sg13g2_pr/rppd.sym} 2260 370 2 1 {name=R23 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2260 420 2260 400 {}
C {sg13g2_pr/rppd.sym} 2260 290 2 1 {name=R24 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2260 340 2260 320 {}
N 2260 260 2260 240 {}
N 2260 240 2460 240 {}
N 2460 240 2460 260 {}
C {sg13g2_pr/rppd.sym} 2460 290 0 0 {name=R25 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2460 370 0 0 {name=R26 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2460 320 2460 340 {}
C {sg13g2_pr/rppd.sym} 2460 450 0 0 {name=R27 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2460 400 2460 420 {}
C {sg13g2_pr/rppd.sym} 2460 530 0 0 {name=R28 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2460 480 2460 500 {}
C {sg13g2_pr/rppd.sym} 2460 610 0 0 {name=R29 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2460 560 2460 580 {}
C {sg13g2_pr/rppd.sym} 2460 690 0 0 {name=R30 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2460 640 2460 660 {}
C {sg13g2_pr/rppd.sym} 2460 770 0 0 {name=R31 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2460 720 2460 740 {}
C {sg13g2_pr/rppd.sym} 2460 850 0 0 {name=R32 w=1u l=19.08u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2460 800 2460 820 {}
N 2460 880 2560 880 {}
T {32 units of 5 kohm as in the loop filter, so the pair stays linear over the held swing} 1860 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1090 0 0 {name=M18 l=0.13u w=3u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1180 0 0 {name=M17 l=0.13u w=3u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1720 1090 1700 1090 {}
N 1700 1090 1700 1050 {}
N 1760 1120 1760 1150 {}
N 1760 1090 1790 1090 {}
N 1790 1090 1790 1180 {}
N 1790 1180 1790 1400 {}
N 1760 1180 1790 1180 {}
N 1760 1210 1760 1400 {}
N 1720 1180 1700 1180 {}
N 1700 1180 1700 1250 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 1090 0 0 {name=M20 l=0.13u w=3u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 1180 0 0 {name=M19 l=0.13u w=3u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2520 1090 2500 1090 {}
N 2500 1090 2500 1050 {}
N 2560 1120 2560 1150 {}
N 2560 1090 2590 1090 {}
N 2590 1090 2590 1180 {}
N 2590 1180 2590 1400 {}
N 2560 1180 2590 1180 {}
N 2560 1210 2560 1400 {}
N 2500 1180 2500 1200 {}
N 2500 1200 2500 1270 {}
N 2520 1180 2500 1180 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2790 1090 0 0 {name=M24 l=0.13u w=1.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2790 1180 0 0 {name=M23 l=0.13u w=1.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2770 1090 2750 1090 {}
N 2750 1090 2750 1050 {}
N 2810 1120 2810 1150 {}
N 2810 1090 2840 1090 {}
N 2840 1090 2840 1180 {}
N 2840 1180 2840 1400 {}
N 2810 1180 2840 1180 {}
N 2810 1210 2810 1400 {}
N 2770 1180 2750 1180 {}
N 2750 1180 2750 1270 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2990 1090 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2990 1180 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2970 1090 2950 1090 {}
N 2950 1090 2950 1050 {}
N 3010 1120 3010 1150 {}
N 3010 1090 3040 1090 {}
N 3040 1090 3040 1180 {}
N 3040 1180 3040 1400 {}
N 3010 1180 3040 1180 {}
N 3010 1210 3010 1400 {}
N 2970 1180 2950 1180 {}
N 2950 1180 2950 1270 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3190 1090 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3190 1180 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3170 1090 3150 1090 {}
N 3150 1090 3150 1050 {}
N 3210 1120 3210 1150 {}
N 3210 1090 3240 1090 {}
N 3240 1090 3240 1180 {}
N 3240 1180 3240 1400 {}
N 3210 1180 3240 1180 {}
N 3210 1210 3210 1400 {}
N 3170 1180 3150 1180 {}
N 3150 1180 3150 1250 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3390 1090 0 0 {name=M30 l=0.13u w=1.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3390 1180 0 0 {name=M29 l=0.13u w=1.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3370 1090 3350 1090 {}
N 3350 1090 3350 1050 {}
N 3410 1120 3410 1150 {}
N 3410 1090 3440 1090 {}
N 3440 1090 3440 1180 {}
N 3440 1180 3440 1400 {}
N 3410 1180 3440 1180 {}
N 3410 1210 3410 1400 {}
N 3370 1180 3350 1180 {}
N 3350 1180 3350 1250 {}
N 1760 960 1760 1030 {lab=d1}
N 1760 1030 1760 1060 {lab=d1}
N 2560 960 2560 1030 {lab=d2}
N 2560 1030 2560 1060 {lab=d2}
N 1760 1030 1800 1030 {}
N 1800 1030 1800 1100 {lab=d1}
N 1800 1100 1800 1250 {lab=d1}
N 2560 1030 2600 1030 {}
N 2600 1030 2600 1270 {}
N 1620 1050 1700 1050 {lab=vcn}
N 1700 1050 2500 1050 {lab=vcn}
N 2500 1050 2750 1050 {lab=vcn}
N 2750 1050 2950 1050 {lab=vcn}
N 2950 1050 3150 1050 {lab=vcn}
N 3150 1050 3350 1050 {lab=vcn}
N 1700 1250 1800 1250 {lab=d1}
N 1800 1250 3150 1250 {lab=d1}
N 3150 1250 3350 1250 {lab=d1}
N 2500 1270 2600 1270 {lab=d2}
N 2600 1270 2750 1270 {lab=d2}
N 2750 1270 2950 1270 {lab=d2}
N 3010 1060 3010 0 {}
N 3410 1060 3410 0 {}
T {diode, ten 0.3u/0.13u units near moderate inversion} 1820 1320 0 0 0.15 0.15 {}
T {cascode holds the diode's drain where the outputs' drains sit} 1640 1070 0 0 0.15 0.15 {}
T {I2/2 into the pmos mirror} 2840 1320 0 0 0.15 0.15 {}
T {dummies give d1 and d2 the same sixteen unit gates} 3040 1340 0 0 0.15 0.15 {}
T {one unit of ten sinks I1/10} 3240 1320 0 0 0.15 0.15 {}
T {output cascode: no DIBL offset across the vc window} 3240 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 1150 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1150 2 1 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1800 1100 2080 1100 {lab=d1}
N 2080 1100 2260 1100 {lab=d1}
N 2080 1100 2080 1120 {}
N 2260 1100 2260 1120 {}
N 2080 1200 2260 1200 {lab=d2}
N 2260 1200 2500 1200 {lab=d2}
N 2080 1180 2080 1200 {}
N 2260 1180 2260 1200 {}
N 2080 1150 2110 1150 {}
N 2110 1150 2110 1400 {}
N 2260 1150 2290 1150 {}
C {lab_pin.sym} 2290 1150 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 2000 1150 2040 1150 {}
C {lab_pin.sym} 2000 1150 0 0 {name=l2 sig_type=std_logic lab=ck}
N 2180 1150 2220 1150 {}
C {lab_pin.sym} 2180 1150 0 0 {name=l3 sig_type=std_logic lab=ckb}
T {shorting the mirror gates zeroes the pump during tracking} 1920 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2790 140 0 0 {name=M25 l=0.13u w=2.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2790 240 0 0 {name=M26 l=0.13u w=2.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2810 110 2810 0 {}
N 2810 140 2840 140 {}
N 2840 140 2840 0 {}
N 2810 240 2840 240 {}
N 2840 240 2840 140 {}
N 2810 170 2810 210 {}
N 2770 140 2730 140 {}
N 2770 240 2750 240 {}
N 2750 240 2750 200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3590 140 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3590 240 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3610 110 3610 0 {}
N 3610 140 3640 140 {}
N 3640 140 3640 0 {}
N 3610 240 3640 240 {}
N 3640 240 3640 140 {}
N 3610 170 3610 210 {}
N 3570 140 3550 140 {}
N 3550 140 3550 60 {}
N 3570 240 3550 240 {}
N 3550 240 3550 200 {}
N 2810 270 2810 300 {lab=pd}
N 2810 300 2810 1060 {lab=pd}
N 2810 300 2730 300 {}
N 2730 60 2730 140 {lab=pd}
N 2730 140 2730 300 {lab=pd}
N 2730 60 3550 60 {lab=pd}
T {pmos diode, five 0.5u/0.13u units} 2840 330 0 0 0.15 0.15 {}
T {one unit of five sources I2/10} 3640 100 0 0 0.15 0.15 {}
T {output cascode} 3640 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3790 600 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3790 760 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3610 270 3610 400 {}
N 3610 400 3810 400 {}
N 3810 400 3810 570 {}
N 3810 630 3810 680 {lab=vc}
N 3810 680 3810 730 {lab=vc}
N 3810 680 3920 680 {}
N 3210 1060 3210 1030 {}
N 3210 1030 3810 1030 {}
N 3810 1030 3810 790 {}
N 3810 600 3840 600 {}
N 3840 600 3840 0 {}
N 3810 760 3840 760 {}
N 3840 760 3840 1400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3690 560 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3690 680 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3710 500 3710 530 {}
N 3710 500 3710 0 {}
N 3710 560 3730 560 {}
N 3730 560 3730 500 {}
N 3730 500 3710 500 {}
N 3710 710 3710 740 {}
N 3710 740 3710 1400 {}
N 3710 680 3730 680 {}
N 3730 680 3730 740 {}
N 3730 740 3710 740 {}
N 3710 590 3710 620 {lab=enb}
N 3710 620 3710 650 {lab=enb}
N 3710 620 3750 620 {}
N 3750 620 3750 600 {}
N 3750 600 3770 600 {}
N 3670 560 3650 560 {}
N 3650 560 3650 620 {lab=en}
N 3650 620 3650 680 {lab=en}
N 3650 680 3650 760 {lab=en}
N 3670 680 3650 680 {}
N 3650 760 3770 760 {}
N 3600 620 3650 620 {}
T {en only changes at mode changes} 3460 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3990 140 0 0 {name=M33 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3990 1180 0 0 {name=M34 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4010 110 4010 0 {}
N 4010 140 4040 140 {}
N 4040 140 4040 0 {}
N 4010 170 4010 200 {lab=vcp}
N 4010 200 4010 1150 {lab=vcp}
N 3970 140 3950 140 {}
N 3950 140 3950 200 {}
N 2750 200 3550 200 {lab=vcp}
N 3550 200 3950 200 {lab=vcp}
N 3950 200 4010 200 {lab=vcp}
N 4010 1180 4040 1180 {}
N 4040 1180 4040 1400 {}
N 4010 1210 4010 1400 {}
N 3920 1180 3970 1180 {}
T {vcp: about 0.15 V more than a unit's V_SG, at 2.5 uA} 3860 320 0 0 0.15 0.15 {}
T {2.5 uA} 4060 1220 0 0 0.15 0.15 {}
N -540 0 -170 0 {lab=vdd}
N -170 0 230 0 {lab=vdd}
N 230 0 630 0 {lab=vdd}
N 630 0 1030 0 {lab=vdd}
N 1030 0 1240 0 {lab=vdd}
N 1240 0 1260 0 {lab=vdd}
N 1260 0 1420 0 {lab=vdd}
N 1420 0 1440 0 {lab=vdd}
N 1440 0 1620 0 {lab=vdd}
N 1620 0 1640 0 {lab=vdd}
N 1640 0 1760 0 {lab=vdd}
N 1760 0 1790 0 {lab=vdd}
N 1790 0 2560 0 {lab=vdd}
N 2560 0 2590 0 {lab=vdd}
N 2590 0 2810 0 {lab=vdd}
N 2810 0 2840 0 {lab=vdd}
N 2840 0 3010 0 {lab=vdd}
N 3010 0 3410 0 {lab=vdd}
N 3410 0 3610 0 {lab=vdd}
N 3610 0 3640 0 {lab=vdd}
N 3640 0 3710 0 {lab=vdd}
N 3710 0 3840 0 {lab=vdd}
N 3840 0 4010 0 {lab=vdd}
N 4010 0 4040 0 {lab=vdd}
N -540 1400 -360 1400 {lab=vss}
N -360 1400 -290 1400 {lab=vss}
N -290 1400 40 1400 {lab=vss}
N 40 1400 110 1400 {lab=vss}
N 110 1400 440 1400 {lab=vss}
N 440 1400 510 1400 {lab=vss}
N 510 1400 840 1400 {lab=vss}
N 840 1400 910 1400 {lab=vss}
N 910 1400 1240 1400 {lab=vss}
N 1240 1400 1420 1400 {lab=vss}
N 1420 1400 1620 1400 {lab=vss}
N 1620 1400 1640 1400 {lab=vss}
N 1640 1400 1760 1400 {lab=vss}
N 1760 1400 1790 1400 {lab=vss}
N 1790 1400 2110 1400 {lab=vss}
N 2110 1400 2560 1400 {lab=vss}
N 2560 1400 2590 1400 {lab=vss}
N 2590 1400 2810 1400 {lab=vss}
N 2810 1400 2840 1400 {lab=vss}
N 2840 1400 3010 1400 {lab=vss}
N 3010 1400 3040 1400 {lab=vss}
N 3040 1400 3210 1400 {lab=vss}
N 3210 1400 3240 1400 {lab=vss}
N 3240 1400 3410 1400 {lab=vss}
N 3410 1400 3440 1400 {lab=vss}
N 3440 1400 3710 1400 {lab=vss}
N 3710 1400 3840 1400 {lab=vss}
N 3840 1400 4010 1400 {lab=vss}
N 4010 1400 4040 1400 {lab=vss}
C {lab_wire.sym} 1660 930 0 0 {name=l4 sig_type=std_logic lab=hp}
C {lab_wire.sym} 2460 1000 0 0 {name=l5 sig_type=std_logic lab=hn}
C {lab_wire.sym} 1760 1030 0 0 {name=l6 sig_type=std_logic lab=d1}
C {lab_wire.sym} 2560 1030 0 0 {name=l7 sig_type=std_logic lab=d2}
C {lab_wire.sym} 1620 1050 0 0 {name=l8 sig_type=std_logic lab=vcn}
C {lab_wire.sym} 4010 200 0 0 {name=l9 sig_type=std_logic lab=vcp}
C {lab_wire.sym} 2810 300 0 0 {name=l10 sig_type=std_logic lab=pd}
T {sspd: samplers with antiphase dummies, degenerated pmos pair, short cascoded mirrors gated by a short in the track phase} -540 -200 0 0 0.3 0.3 {}
