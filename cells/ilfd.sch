v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M1 w=96u l=0.13u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M3 w=10u l=0.13u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=C1 w=6.27u l=6.27u m=1 spiceprefix=X model=cap_cmim}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=R1 w=0.5u l=19.189u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=M5 w=64u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=M7 w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {sg13g2_pr/cap_cmim.sym} 2800 400 0 0 {name=C11 w=18.204u l=18.204u m=1 spiceprefix=X model=cap_cmim}
C {sg13g2_pr/cap_cmim.sym} 3200 400 0 0 {name=C13 w=18.204u l=18.204u m=1 spiceprefix=X model=cap_cmim}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 400 0 0 {name=MT w=144u l=1u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4000 400 0 0 {name=CT w=36.462u l=36.462u m=1 spiceprefix=X model=cap_cmim}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 400 0 0 {name=MR1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 400 0 0 {name=MR2 w=2.4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 400 0 0 {name=MR5 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 400 0 0 {name=MR6 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 6000 400 0 0 {name=RT w=0.5u l=67.162u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 6400 400 0 0 {name=R10 w=0.5u l=28.784u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 400 0 0 {name=MR3 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 7200 400 0 0 {name=C10 w=11.49u l=11.49u m=1 spiceprefix=X model=cap_cmim}
C {sg13g2_pr/cap_cmim.sym} 7600 400 0 0 {name=C9 w=17.25u l=17.25u m=1 spiceprefix=X model=cap_cmim}
C {sg13g2_pr/rppd.sym} 8000 400 0 0 {name=R9 w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=M2 w=96u l=0.13u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=M4 w=10u l=0.13u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1400 800 0 0 {name=C2 w=6.27u l=6.27u m=1 spiceprefix=X model=cap_cmim}
C {sg13g2_pr/rppd.sym} 1800 800 0 0 {name=R2 w=0.5u l=19.189u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 800 0 0 {name=M6 w=64u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 800 0 0 {name=M8 w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {sg13g2_pr/cap_cmim.sym} 3000 800 0 0 {name=C12 w=18.204u l=18.204u m=1 spiceprefix=X model=cap_cmim}
C {sg13g2_pr/cap_cmim.sym} 3400 800 0 0 {name=C14 w=18.204u l=18.204u m=1 spiceprefix=X model=cap_cmim}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 800 0 0 {name=M10 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 800 0 0 {name=M11 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4600 800 0 0 {name=C3 w=5.385u l=5.385u m=1 spiceprefix=X model=cap_cmim}
C {sg13g2_pr/cap_cmim.sym} 5000 800 0 0 {name=C4 w=5.385u l=5.385u m=1 spiceprefix=X model=cap_cmim}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 800 0 0 {name=M9 w=12u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 5800 800 0 0 {name=R3 w=0.5u l=38.651u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 6200 800 0 0 {name=R4 w=0.5u l=38.651u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 800 0 0 {name=M13 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 800 0 0 {name=M14 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 7400 800 0 0 {name=C5 w=7.654u l=7.654u m=1 spiceprefix=X model=cap_cmim}
C {sg13g2_pr/cap_cmim.sym} 7800 800 0 0 {name=C6 w=7.654u l=7.654u m=1 spiceprefix=X model=cap_cmim}
C {sg13g2_pr/sg13_lv_nmos.sym} 8200 800 0 0 {name=M12 w=24u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 8600 800 0 0 {name=R5 w=0.5u l=38.651u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 9000 800 0 0 {name=R6 w=0.5u l=38.651u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 9400 800 0 0 {name=M16 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 9800 800 0 0 {name=M17 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 10200 800 0 0 {name=C7 w=10.862u l=10.862u m=1 spiceprefix=X model=cap_cmim}
C {sg13g2_pr/cap_cmim.sym} 10600 800 0 0 {name=C8 w=10.862u l=10.862u m=1 spiceprefix=X model=cap_cmim}
C {sg13g2_pr/sg13_lv_nmos.sym} 11000 800 0 0 {name=M15 w=48u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 11400 800 0 0 {name=R7 w=0.5u l=38.651u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 11800 800 0 0 {name=R8 w=0.5u l=38.651u model=rppd body=vss spiceprefix=X b=0 m=1}
C {iopin.sym} 100 -60 0 1 {name=p1 lab=vdd}
C {iopin.sym} 100 -100 0 1 {name=p2 lab=vss}
C {ipin.sym} 100 -140 0 0 {name=p3 lab=vbn}
C {ipin.sym} 100 -180 0 0 {name=p4 lab=inj}
C {ipin.sym} 100 -220 0 0 {name=p5 lab=k0}
C {ipin.sym} 100 -260 0 0 {name=p6 lab=k1}
C {ipin.sym} 100 -300 0 0 {name=p7 lab=k2}
C {iopin.sym} 100 -340 0 1 {name=p8 lab=gp}
C {iopin.sym} 100 -380 0 1 {name=p9 lab=gn}
C {iopin.sym} 100 -420 0 1 {name=p10 lab=dp}
C {iopin.sym} 100 -460 0 1 {name=p11 lab=dn}
C {lab_wire.sym} 140 -500 0 0 {name=l_bp sig_type=std_logic lab=bp}
C {lab_wire.sym} 140 -540 0 0 {name=l_tail sig_type=std_logic lab=tail}
C {lab_wire.sym} 140 -580 0 0 {name=l_nb sig_type=std_logic lab=nb}
C {lab_wire.sym} 140 -620 0 0 {name=l_ig sig_type=std_logic lab=ig}
C {lab_wire.sym} 140 -660 0 0 {name=l_r sig_type=std_logic lab=r}
C {lab_wire.sym} 140 -700 0 0 {name=l_nbs sig_type=std_logic lab=nbs}
C {lab_wire.sym} 140 -740 0 0 {name=l_vigb sig_type=std_logic lab=vigb}
C {lab_wire.sym} 140 -780 0 0 {name=l_bn sig_type=std_logic lab=bn}
C {lab_wire.sym} 140 -820 0 0 {name=l_k0b sig_type=std_logic lab=k0b}
C {lab_wire.sym} 140 -860 0 0 {name=l_k0p sig_type=std_logic lab=k0p}
C {lab_wire.sym} 140 -900 0 0 {name=l_k0n sig_type=std_logic lab=k0n}
C {lab_wire.sym} 140 -940 0 0 {name=l_k1b sig_type=std_logic lab=k1b}
C {lab_wire.sym} 140 -980 0 0 {name=l_k1p sig_type=std_logic lab=k1p}
C {lab_wire.sym} 140 -1020 0 0 {name=l_k1n sig_type=std_logic lab=k1n}
C {lab_wire.sym} 140 -1060 0 0 {name=l_k2b sig_type=std_logic lab=k2b}
C {lab_wire.sym} 140 -1100 0 0 {name=l_k2p sig_type=std_logic lab=k2p}
C {lab_wire.sym} 140 -1140 0 0 {name=l_k2n sig_type=std_logic lab=k2n}
T {ilfd: pMOS-core differential Colpitts divide-by-two, coils outside from gp to dp and gn to dn} 100 -1300 0 0 0.3 0.3 {}
T {96u core pMOS, g_m about twice the
pair's so the pair neither latches
nor relaxes} 340 450 0 0 0.12 0.12 {}
T {10u pair in 0.5u fingers, the
finger of MR6} 740 450 0 0 0.12 0.12 {}
T {60 fF from the far drain, light
enough that the pair's current
stays near the tail's} 1140 450 0 0 0.12 0.12 {}
T {10 kohm from nb} 1540 450 0 0 0.12 0.12 {}
T {64u injection switch across the
coil, no DC} 1940 450 0 0 0.12 0.12 {}
T {2u gate-drain varactor, small
since capacitance across the coil
weakens the divider} 2340 450 0 0 0.12 0.12 {}
T {0.5 pF, with the bank the gate
side of the divider; the common
mode dies with it at every corner} 2740 450 0 0 0.12 0.12 {}
T {0.5 pF, the drain side of the
divider} 3140 450 0 0 0.12 0.12 {}
T {tail, 36 times the bias cell's
4u/1u diode: 1.5 mA whatever the
swing} 3540 450 0 0 0.12 0.12 {}
T {2 pF holds the tail at AC ground,
so the pair still loads the common
mode} 3940 450 0 0 0.12 0.12 {}
T {replica of the core's V_SG, r at
the drains' level} 4340 450 0 0 0.12 0.12 {}
T {25 uA from vbn} 4740 450 0 0 0.12 0.12 {}
T {mirror of MR1} 5140 450 0 0 0.12 0.12 {}
T {one finger of the pair} 5540 450 0 0 0.12 0.12 {}
T {35 kohm lifts nb so the tail keeps
0.19 V at slow} 5940 450 0 0 0.12 0.12 {}
T {15 kohm feed of vigb, as close to
conduction as slow needs for its
lock range} 6340 450 0 0 0.12 0.12 {}
T {8u diode on r, vigb just below the
switches' conduction} 6740 450 0 0 0.12 0.12 {}
T {200 fF on vigb} 7140 450 0 0 0.12 0.12 {}
T {450 fF passes the injection and
blocks the buffer's level} 7540 450 0 0 0.12 0.12 {}
T {5 kohm, 2.25 ns with C9} 7940 450 0 0 0.12 0.12 {}
T {as M1} 540 850 0 0 0.12 0.12 {}
T {as M3} 940 850 0 0 0.12 0.12 {}
T {as C1} 1340 850 0 0 0.12 0.12 {}
T {as R1} 1740 850 0 0 0.12 0.12 {}
T {as M5} 2140 850 0 0 0.12 0.12 {}
T {as M7} 2540 850 0 0 0.12 0.12 {}
T {as C11} 2940 850 0 0 0.12 0.12 {}
T {as C13} 3340 850 0 0 0.12 0.12 {}
T {inverter biasing the switch nodes,
minimum pMOS} 3740 850 0 0 0.12 0.12 {}
T {inverter, minimum nMOS} 4140 850 0 0 0.12 0.12 {}
T {45 fF unit, three times the first
cut's since the gate side moves
the tank weakly} 4540 850 0 0 0.12 0.12 {}
T {45 fF unit, three times the first
cut's since the gate side moves
the tank weakly, on gn} 4940 850 0 0 0.12 0.12 {}
T {switch, scaled with its caps} 5340 850 0 0 0.12 0.12 {}
T {holds an open switch at vdd} 5740 850 0 0 0.12 0.12 {}
T {as its partner, on the gn side} 6140 850 0 0 0.12 0.12 {}
T {inverter biasing the switch nodes,
minimum pMOS} 6540 850 0 0 0.12 0.12 {}
T {inverter, minimum nMOS} 6940 850 0 0 0.12 0.12 {}
T {90 fF, twice the unit} 7340 850 0 0 0.12 0.12 {}
T {90 fF, twice the unit, on gn} 7740 850 0 0 0.12 0.12 {}
T {switch, scaled with its caps} 8140 850 0 0 0.12 0.12 {}
T {holds an open switch at vdd} 8540 850 0 0 0.12 0.12 {}
T {as its partner, on the gn side} 8940 850 0 0 0.12 0.12 {}
T {inverter biasing the switch nodes,
minimum pMOS} 9340 850 0 0 0.12 0.12 {}
T {inverter, minimum nMOS} 9740 850 0 0 0.12 0.12 {}
T {180 fF, four units} 10140 850 0 0 0.12 0.12 {}
T {180 fF, four units, on gn} 10540 850 0 0 0.12 0.12 {}
T {switch, scaled with its caps} 10940 850 0 0 0.12 0.12 {}
T {holds an open switch at vdd} 11340 850 0 0 0.12 0.12 {}
T {as its partner, on the gn side} 11740 850 0 0 0.12 0.12 {}
N 420 370 420 -60 {}
N 420 400 460 400 {}
N 460 400 460 -60 {}
N 420 430 500 430 {}
N 500 430 500 -420 {}
N 380 400 340 400 {}
N 340 400 340 -340 {}
N 820 370 820 -420 {}
N 820 400 860 400 {}
N 860 400 860 -100 {}
N 820 430 900 430 {}
N 900 430 900 -540 {}
N 780 400 740 400 {}
N 740 400 740 -500 {}
N 1200 370 1200 -460 {}
N 1200 430 1260 430 {}
N 1260 430 1260 -500 {}
N 1600 370 1600 -580 {}
N 1600 430 1660 430 {}
N 1660 430 1660 -500 {}
N 2020 370 2020 -420 {}
N 2020 400 2060 400 {}
N 2060 400 2060 -100 {}
N 2020 430 2100 430 {}
N 2100 430 2100 -340 {}
N 1980 400 1940 400 {}
N 1940 400 1940 -620 {}
N 2420 370 2420 -340 {}
N 2420 400 2460 400 {}
N 2460 400 2460 -100 {}
N 2420 430 2500 430 {}
N 2500 430 2500 -340 {}
N 2380 400 2340 400 {}
N 2340 400 2340 -420 {}
N 2800 370 2800 -340 {}
N 2800 430 2860 430 {}
N 2860 430 2860 -100 {}
N 3200 370 3200 -420 {}
N 3200 430 3260 430 {}
N 3260 430 3260 -100 {}
N 3620 370 3620 -540 {}
N 3620 400 3660 400 {}
N 3660 400 3660 -100 {}
N 3620 430 3700 430 {}
N 3700 430 3700 -100 {}
N 3580 400 3540 400 {}
N 3540 400 3540 -140 {}
N 4000 370 4000 -540 {}
N 4000 430 4060 430 {}
N 4060 430 4060 -100 {}
N 4420 370 4420 -60 {}
N 4420 400 4460 400 {}
N 4460 400 4460 -60 {}
N 4420 430 4500 430 {}
N 4500 430 4500 -660 {}
N 4380 400 4340 400 {}
N 4340 400 4340 -660 {}
N 4820 370 4820 -660 {}
N 4820 400 4860 400 {}
N 4860 400 4860 -100 {}
N 4820 430 4900 430 {}
N 4900 430 4900 -100 {}
N 4780 400 4740 400 {}
N 4740 400 4740 -140 {}
N 5220 370 5220 -60 {}
N 5220 400 5260 400 {}
N 5260 400 5260 -60 {}
N 5220 430 5300 430 {}
N 5300 430 5300 -580 {}
N 5180 400 5140 400 {}
N 5140 400 5140 -660 {}
N 5620 370 5620 -580 {}
N 5620 400 5660 400 {}
N 5660 400 5660 -100 {}
N 5620 430 5700 430 {}
N 5700 430 5700 -700 {}
N 5580 400 5540 400 {}
N 5540 400 5540 -580 {}
N 6000 370 6000 -700 {}
N 6000 430 6060 430 {}
N 6060 430 6060 -100 {}
N 6400 370 6400 -60 {}
N 6400 430 6460 430 {}
N 6460 430 6460 -740 {}
N 6820 370 6820 -740 {}
N 6820 400 6860 400 {}
N 6860 400 6860 -100 {}
N 6820 430 6900 430 {}
N 6900 430 6900 -660 {}
N 6780 400 6740 400 {}
N 6740 400 6740 -740 {}
N 7200 370 7200 -740 {}
N 7200 430 7260 430 {}
N 7260 430 7260 -100 {}
N 7600 370 7600 -180 {}
N 7600 430 7660 430 {}
N 7660 430 7660 -620 {}
N 8000 370 8000 -740 {}
N 8000 430 8060 430 {}
N 8060 430 8060 -620 {}
N 620 770 620 -60 {}
N 620 800 660 800 {}
N 660 800 660 -60 {}
N 620 830 700 830 {}
N 700 830 700 -460 {}
N 580 800 540 800 {}
N 540 800 540 -380 {}
N 1020 770 1020 -460 {}
N 1020 800 1060 800 {}
N 1060 800 1060 -100 {}
N 1020 830 1100 830 {}
N 1100 830 1100 -540 {}
N 980 800 940 800 {}
N 940 800 940 -780 {}
N 1400 770 1400 -420 {}
N 1400 830 1460 830 {}
N 1460 830 1460 -780 {}
N 1800 770 1800 -580 {}
N 1800 830 1860 830 {}
N 1860 830 1860 -780 {}
N 2220 770 2220 -460 {}
N 2220 800 2260 800 {}
N 2260 800 2260 -100 {}
N 2220 830 2300 830 {}
N 2300 830 2300 -380 {}
N 2180 800 2140 800 {}
N 2140 800 2140 -620 {}
N 2620 770 2620 -380 {}
N 2620 800 2660 800 {}
N 2660 800 2660 -100 {}
N 2620 830 2700 830 {}
N 2700 830 2700 -380 {}
N 2580 800 2540 800 {}
N 2540 800 2540 -460 {}
N 3000 770 3000 -380 {}
N 3000 830 3060 830 {}
N 3060 830 3060 -100 {}
N 3400 770 3400 -460 {}
N 3400 830 3460 830 {}
N 3460 830 3460 -100 {}
N 3820 770 3820 -60 {}
N 3820 800 3860 800 {}
N 3860 800 3860 -60 {}
N 3820 830 3900 830 {}
N 3900 830 3900 -820 {}
N 3780 800 3740 800 {}
N 3740 800 3740 -220 {}
N 4220 770 4220 -820 {}
N 4220 800 4260 800 {}
N 4260 800 4260 -100 {}
N 4220 830 4300 830 {}
N 4300 830 4300 -100 {}
N 4180 800 4140 800 {}
N 4140 800 4140 -220 {}
N 4600 770 4600 -340 {}
N 4600 830 4660 830 {}
N 4660 830 4660 -860 {}
N 5000 770 5000 -380 {}
N 5000 830 5060 830 {}
N 5060 830 5060 -900 {}
N 5420 770 5420 -860 {}
N 5420 800 5460 800 {}
N 5460 800 5460 -100 {}
N 5420 830 5500 830 {}
N 5500 830 5500 -900 {}
N 5380 800 5340 800 {}
N 5340 800 5340 -220 {}
N 5800 770 5800 -820 {}
N 5800 830 5860 830 {}
N 5860 830 5860 -860 {}
N 6200 770 6200 -820 {}
N 6200 830 6260 830 {}
N 6260 830 6260 -900 {}
N 6620 770 6620 -60 {}
N 6620 800 6660 800 {}
N 6660 800 6660 -60 {}
N 6620 830 6700 830 {}
N 6700 830 6700 -940 {}
N 6580 800 6540 800 {}
N 6540 800 6540 -260 {}
N 7020 770 7020 -940 {}
N 7020 800 7060 800 {}
N 7060 800 7060 -100 {}
N 7020 830 7100 830 {}
N 7100 830 7100 -100 {}
N 6980 800 6940 800 {}
N 6940 800 6940 -260 {}
N 7400 770 7400 -340 {}
N 7400 830 7460 830 {}
N 7460 830 7460 -980 {}
N 7800 770 7800 -380 {}
N 7800 830 7860 830 {}
N 7860 830 7860 -1020 {}
N 8220 770 8220 -980 {}
N 8220 800 8260 800 {}
N 8260 800 8260 -100 {}
N 8220 830 8300 830 {}
N 8300 830 8300 -1020 {}
N 8180 800 8140 800 {}
N 8140 800 8140 -260 {}
N 8600 770 8600 -940 {}
N 8600 830 8660 830 {}
N 8660 830 8660 -980 {}
N 9000 770 9000 -940 {}
N 9000 830 9060 830 {}
N 9060 830 9060 -1020 {}
N 9420 770 9420 -60 {}
N 9420 800 9460 800 {}
N 9460 800 9460 -60 {}
N 9420 830 9500 830 {}
N 9500 830 9500 -1060 {}
N 9380 800 9340 800 {}
N 9340 800 9340 -300 {}
N 9820 770 9820 -1060 {}
N 9820 800 9860 800 {}
N 9860 800 9860 -100 {}
N 9820 830 9900 830 {}
N 9900 830 9900 -100 {}
N 9780 800 9740 800 {}
N 9740 800 9740 -300 {}
N 10200 770 10200 -340 {}
N 10200 830 10260 830 {}
N 10260 830 10260 -1100 {}
N 10600 770 10600 -380 {}
N 10600 830 10660 830 {}
N 10660 830 10660 -1140 {}
N 11020 770 11020 -1100 {}
N 11020 800 11060 800 {}
N 11060 800 11060 -100 {}
N 11020 830 11100 830 {}
N 11100 830 11100 -1140 {}
N 10980 800 10940 800 {}
N 10940 800 10940 -300 {}
N 11400 770 11400 -1060 {}
N 11400 830 11460 830 {}
N 11460 830 11460 -1100 {}
N 11800 770 11800 -1060 {}
N 11800 830 11860 830 {}
N 11860 830 11860 -1140 {}
N 100 -60 9460 -60 {}
N 100 -100 11060 -100 {}
N 100 -140 4740 -140 {}
N 100 -180 7600 -180 {}
N 100 -220 5340 -220 {}
N 100 -260 8140 -260 {}
N 100 -300 10940 -300 {}
N 100 -340 10200 -340 {}
N 100 -380 10600 -380 {}
N 100 -420 3200 -420 {}
N 100 -460 3400 -460 {}
N 100 -500 1660 -500 {}
N 100 -540 4000 -540 {}
N 100 -580 5620 -580 {}
N 100 -620 8060 -620 {}
N 100 -660 6900 -660 {}
N 100 -700 6000 -700 {}
N 100 -740 8000 -740 {}
N 100 -780 1860 -780 {}
N 100 -820 6200 -820 {}
N 100 -860 5860 -860 {}
N 100 -900 6260 -900 {}
N 100 -940 9000 -940 {}
N 100 -980 8660 -980 {}
N 100 -1020 9060 -1020 {}
N 100 -1060 11800 -1060 {}
N 100 -1100 11460 -1100 {}
N 100 -1140 11860 -1140 {}
