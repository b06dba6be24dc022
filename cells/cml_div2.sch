v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_div2: master-slave CML divide-by-two} 100 -160 0 0 0.4 0.4 {}
C {iopin.sym} 100 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 100 1000 0 1 {name=p2 lab=vss}
C {ipin.sym} 100 860 0 0 {name=p3 lab=vbn}
C {ipin.sym} 600 450 0 0 {name=p4 lab=vcm}
C {ipin.sym} 600 580 0 0 {name=p5 lab=cp}
C {ipin.sym} 600 720 0 0 {name=p6 lab=cn}
C {opin.sym} 2700 310 0 0 {name=p7 lab=qp}
C {opin.sym} 2700 350 0 0 {name=p8 lab=qn}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MB2 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MB3 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 860 0 0 {name=MB1 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 860 0 0 {name=MB4 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 520 900 0 0 {name=CB model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 580 3 0 {name=Ccp model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 720 3 0 {name=Ccn model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 940 510 0 0 {name=Rbp w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 980 770 2 0 {name=Rbn w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1100 230 0 0 {name=l1 sig_type=std_logic lab=mp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 420 0 0 {name=MSM2 w=40u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 420 0 0 {name=MSM1 w=40u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 420 0 0 {name=MHM1 w=32u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 420 0 0 {name=MHM2 w=32u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 650 0 0 {name=MCM1 w=32u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 650 0 0 {name=MCM2 w=32u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 880 0 0 {name=MTM w=384u l=0.5u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1100 130 0 0 {name=RLM1 w=2e-6 l=3.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1260 130 0 0 {name=RLM2 w=2e-6 l=3.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 420 0 0 {name=MSS2 w=40u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 420 0 0 {name=MSS1 w=40u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 420 0 0 {name=MHS1 w=32u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 420 0 0 {name=MHS2 w=32u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 650 0 0 {name=MCS1 w=32u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 650 0 0 {name=MCS2 w=32u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 880 0 0 {name=MTS w=384u l=0.5u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1900 130 0 0 {name=RLS1 w=2e-6 l=3.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2060 130 0 0 {name=RLS2 w=2e-6 l=3.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 uA from vbn, a quarter of the reference diode} 60 900 0 0 0.15 0.15 {}
T {pmos mirror into the local diode} 240 120 0 0 0.15 0.15 {}
T {local diode, 4x the reference's W/L so the tails need about 0.1 V} 300 920 0 0 0.15 0.15 {}
T {quiets nd against the tails' drain swing} 540 880 0 0 0.15 0.15 {}
T {clock coupling, about 5x the two gates} 700 610 0 0 0.15 0.15 {}
T {20 kohm gate bias from vcm} 860 400 0 0 0.15 0.15 {}
T {sense pair} 1250 400 0 0 0.15 0.15 {}
T {regeneration pair} 1570 400 0 0 0.15 0.15 {}
T {clock pair, wide for headroom} 1410 630 0 0 0.15 0.15 {}
T {tail, 96x the local diode: 1.55 mA at typ} 1570 860 0 0 0.15 0.15 {}
T {loads 3.0 um long, so the hold pair keeps gm R above one with bcs passives} 1120 100 0 0 0.15 0.15 {}
T {sense pair} 2050 400 0 0 0.15 0.15 {}
T {regeneration pair} 2370 400 0 0 0.15 0.15 {}
T {clock pair} 2210 630 0 0 0.15 0.15 {}
T {tail, as the master's} 2370 860 0 0 0.15 0.15 {}
N 100 0 220 0 {}
N 100 860 180 860 {}
N 100 1000 220 1000 {}
N 160 200 160 260 {}
N 160 260 220 260 {}
N 180 200 160 200 {}
N 220 0 240 0 {}
N 220 170 220 0 {}
N 220 200 240 200 {}
N 220 230 220 260 {}
N 220 260 220 830 {}
N 220 260 360 260 {}
N 220 860 240 860 {}
N 220 890 220 1000 {}
N 220 1000 240 1000 {}
N 240 0 420 0 {}
N 240 200 240 0 {}
N 240 860 240 1000 {}
N 240 1000 420 1000 {}
N 360 200 360 260 {}
N 360 790 420 790 {}
N 360 860 360 790 {}
N 360 960 560 960 {}
N 380 200 360 200 {}
N 380 860 360 860 {}
N 420 0 440 0 {}
N 420 170 420 0 {}
N 420 200 440 200 {}
N 420 230 420 790 {}
N 420 790 420 830 {}
N 420 790 520 790 {}
N 420 860 440 860 {}
N 420 890 420 1000 {}
N 420 1000 440 1000 {}
N 440 0 1100 0 {}
N 440 200 440 0 {}
N 440 860 440 1000 {}
N 440 1000 520 1000 {}
N 520 790 520 870 {}
N 520 790 560 790 {}
N 520 930 520 1000 {}
N 520 1000 1240 1000 {}
N 560 790 560 960 {}
N 560 960 1480 960 {}
N 600 450 940 450 {}
N 600 580 770 580 {}
N 600 720 770 720 {}
N 830 580 840 580 {}
N 830 720 840 720 {}
N 840 580 940 580 {}
N 840 720 980 720 {}
N 940 450 940 480 {}
N 940 450 1020 450 {}
N 940 540 940 580 {}
N 940 580 1320 580 {}
N 980 720 1640 720 {}
N 980 740 980 720 {}
N 1020 450 1020 800 {}
N 1020 800 980 800 {}
N 1100 0 1260 0 {}
N 1100 100 1100 0 {}
N 1100 160 1100 230 {}
N 1100 230 1220 230 {}
N 1160 310 1900 310 {}
N 1160 420 1160 310 {}
N 1180 420 1160 420 {}
N 1220 230 1540 230 {}
N 1220 390 1220 230 {}
N 1220 420 1240 420 {}
N 1220 450 1220 500 {}
N 1220 500 1380 500 {}
N 1240 420 1240 1000 {}
N 1240 1000 1400 1000 {}
N 1260 0 1900 0 {}
N 1260 100 1260 0 {}
N 1260 160 1260 270 {}
N 1260 270 1380 270 {}
N 1320 350 2060 350 {}
N 1320 420 1320 350 {}
N 1320 580 2440 580 {}
N 1320 650 1320 580 {}
N 1340 420 1320 420 {}
N 1340 650 1320 650 {}
N 1380 270 1480 270 {}
N 1380 390 1380 270 {}
N 1380 420 1400 420 {}
N 1380 450 1380 500 {}
N 1380 620 1380 500 {}
N 1380 650 1400 650 {}
N 1380 680 1380 760 {}
N 1380 760 1540 760 {}
N 1400 420 1400 650 {}
N 1400 650 1400 1000 {}
N 1400 1000 1540 1000 {}
N 1480 270 1700 270 {}
N 1480 420 1480 270 {}
N 1480 880 1480 960 {}
N 1480 960 2280 960 {}
N 1500 420 1480 420 {}
N 1500 880 1480 880 {}
N 1540 230 1640 230 {}
N 1540 390 1540 230 {}
N 1540 420 1560 420 {}
N 1540 450 1540 540 {}
N 1540 540 1700 540 {}
N 1540 760 1700 760 {}
N 1540 850 1540 760 {}
N 1540 880 1560 880 {}
N 1540 910 1540 1000 {}
N 1540 1000 1560 1000 {}
N 1560 420 1560 880 {}
N 1560 880 1560 1000 {}
N 1560 1000 1720 1000 {}
N 1640 230 2120 230 {}
N 1640 420 1640 230 {}
N 1640 650 1640 720 {}
N 1640 720 2120 720 {}
N 1660 420 1640 420 {}
N 1660 650 1640 650 {}
N 1700 270 1960 270 {}
N 1700 390 1700 270 {}
N 1700 420 1720 420 {}
N 1700 450 1700 540 {}
N 1700 620 1700 540 {}
N 1700 650 1720 650 {}
N 1700 680 1700 760 {}
N 1720 420 1720 650 {}
N 1720 650 1720 1000 {}
N 1720 1000 2040 1000 {}
N 1900 0 2060 0 {}
N 1900 100 1900 0 {}
N 1900 160 1900 310 {}
N 1900 310 2020 310 {}
N 1960 420 1960 270 {}
N 1980 420 1960 420 {}
N 2020 310 2340 310 {}
N 2020 390 2020 310 {}
N 2020 420 2040 420 {}
N 2020 450 2020 500 {}
N 2020 500 2180 500 {}
N 2040 420 2040 1000 {}
N 2040 1000 2200 1000 {}
N 2060 0 2700 0 {}
N 2060 100 2060 0 {}
N 2060 160 2060 350 {}
N 2060 350 2180 350 {}
N 2120 420 2120 230 {}
N 2120 650 2120 720 {}
N 2140 420 2120 420 {}
N 2140 650 2120 650 {}
N 2180 350 2280 350 {}
N 2180 390 2180 350 {}
N 2180 420 2200 420 {}
N 2180 450 2180 500 {}
N 2180 620 2180 500 {}
N 2180 650 2200 650 {}
N 2180 680 2180 760 {}
N 2180 760 2340 760 {}
N 2200 420 2200 650 {}
N 2200 650 2200 1000 {}
N 2200 1000 2340 1000 {}
N 2280 350 2500 350 {}
N 2280 420 2280 350 {}
N 2280 880 2280 960 {}
N 2300 420 2280 420 {}
N 2300 880 2280 880 {}
N 2340 310 2440 310 {}
N 2340 390 2340 310 {}
N 2340 420 2360 420 {}
N 2340 450 2340 540 {}
N 2340 540 2500 540 {}
N 2340 760 2500 760 {}
N 2340 850 2340 760 {}
N 2340 880 2360 880 {}
N 2340 910 2340 1000 {}
N 2340 1000 2360 1000 {}
N 2360 420 2360 880 {}
N 2360 880 2360 1000 {}
N 2360 1000 2520 1000 {}
N 2440 310 2700 310 {}
N 2440 420 2440 310 {}
N 2440 650 2440 580 {}
N 2460 420 2440 420 {}
N 2460 650 2440 650 {}
N 2500 350 2700 350 {}
N 2500 390 2500 350 {}
N 2500 420 2520 420 {}
N 2500 450 2500 540 {}
N 2500 620 2500 540 {}
N 2500 650 2520 650 {}
N 2500 680 2500 760 {}
N 2520 420 2520 650 {}
N 2520 650 2520 1000 {}
N 2520 1000 2700 1000 {}
