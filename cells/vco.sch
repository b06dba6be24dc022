v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 60 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 60 820 0 1 {name=p2 lab=vss}
C {ipin.sym} 120 320 0 0 {name=p3 lab=vbn}
C {ipin.sym} 120 120 0 0 {name=p4 lab=vpg}
C {ipin.sym} 120 220 0 0 {name=p5 lab=vvar}
C {ipin.sym} 1420 420 0 0 {name=p6 lab=vt}
C {ipin.sym} 1920 560 0 0 {name=p7 lab=b0}
C {ipin.sym} 2820 560 0 0 {name=p8 lab=b1}
C {ipin.sym} 3980 560 0 0 {name=p9 lab=b2}
C {ipin.sym} 5940 560 0 0 {name=p10 lab=b3}
C {iopin.sym} 9600 340 0 0 {name=p11 lab=tp}
C {iopin.sym} 9600 780 0 0 {name=p12 lab=tn}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 80 0 1 {name=MD w=20u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 220 0 0 {name=MBC w=5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 320 0 0 {name=MB w=5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 260 50 260 0 {}
N 260 80 230 80 {}
N 230 80 230 0 {}
N 260 110 260 140 {lab=pbias}
N 260 140 260 190 {lab=pbias}
N 260 140 320 140 {}
N 320 140 320 80 {}
N 300 80 320 80 {lab=pbias}
N 320 80 710 80 {lab=pbias}
N 260 250 260 290 {lab=pcas}
N 260 220 290 220 {}
N 290 220 290 320 {lab=vss}
N 290 320 290 820 {lab=vss}
N 260 320 290 320 {}
N 260 350 260 820 {}
N 120 220 220 220 {}
N 120 320 220 320 {}
T {mirror diode at 50 uA} 100 20 0 0 0.15 0.15 {}
T {cascode, so the mirror current does not follow vdd} 310 180 0 0 0.15 0.15 {}
T {50 uA from vbn at 10 uA/um} 310 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 730 80 0 0 {name=MT w=800u l=1u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
N 750 50 750 0 {}
N 750 80 1000 80 {}
N 1000 80 1000 0 {}
N 750 110 750 150 {}
T {2 mA, 40 times the diode, long for output resistance at 0.2 V of V_DS} 1020 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 230 0 0 {name=MP1 w=40u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 230 0 1 {name=MP2 w=40u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 440 0 0 {name=MN1 w=40u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 440 0 1 {name=MN2 w=40u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 660 200 660 150 {}
N 1060 200 1060 150 {}
N 660 230 690 230 {}
N 690 230 690 150 {}
N 1060 230 1030 230 {}
N 1030 230 1030 150 {}
N 660 150 690 150 {lab=vtail}
N 690 150 750 150 {lab=vtail}
N 750 150 1030 150 {lab=vtail}
N 1030 150 1060 150 {lab=vtail}
N 1060 150 1080 150 {lab=vtail}
C {lab_wire.sym} 750 150 0 0 {name=l1 sig_type=std_logic lab=vtail}
N 660 260 660 340 {lab=tp}
N 660 340 660 410 {lab=tp}
N 1060 260 1060 320 {lab=tn}
N 1060 320 1060 370 {lab=tn}
N 1060 370 1060 410 {lab=tn}
N 660 440 690 440 {}
N 1060 440 1030 440 {}
N 660 470 660 820 {}
N 690 440 690 820 {}
N 1030 440 1030 820 {}
N 1060 470 1060 820 {}
N 620 440 600 440 {}
N 600 440 600 320 {}
N 540 320 600 320 {lab=tn}
N 600 320 1060 320 {lab=tn}
N 1100 440 1120 440 {}
N 1120 440 1120 340 {}
T {gates coupled from the far node and set by vpg, so narrow: less nonlinear tank capacitance} 530 380 0 0 0.15 0.15 {}
T {wide and short, low V_GS keeps the tank low for the tail} 330 500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 540 290 2 1 {name=CP1 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1180 290 2 1 {name=CP2 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 540 170 0 0 {name=RP1 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1180 170 0 0 {name=RP2 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
N 540 200 540 230 {lab=gpp}
N 540 230 540 260 {lab=gpp}
N 540 230 620 230 {}
N 1180 200 1180 230 {lab=gpn}
N 1180 230 1180 260 {lab=gpn}
N 1180 230 1100 230 {}
N 1180 320 1180 340 {}
N 120 120 540 120 {}
N 540 120 540 140 {}
N 540 120 1180 120 {}
N 1180 120 1180 140 {}
T {1 pF, about 8 times the PMOS gate} 1200 270 0 0 0.15 0.15 {}
T {10 kohm from vpg, 10 ns with CP} 1200 160 0 0 0.15 0.15 {}
N 1060 370 1220 370 {}
N 1220 370 1220 780 {}
C {sg13g2_pr/cap_cmim.sym} 1300 440 0 0 {name=CV1 model=cap_cmim w=23.041u l=23.041u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1360 500 0 0 {name=MV1 w=80u l=0.25u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} 1300 560 2 1 {name=RV1 w=0.5u l=9.35u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1300 410 1300 340 {}
N 1300 470 1300 500 {lab=gp}
N 1300 500 1300 530 {lab=gp}
N 1300 500 1340 500 {}
C {sg13g2_pr/rppd.sym} 1520 620 0 0 {name=RV2 w=0.5u l=9.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1480 680 0 1 {name=MV2 w=80u l=0.25u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/cap_cmim.sym} 1520 720 2 1 {name=CV2 model=cap_cmim w=23.041u l=23.041u m=1 spiceprefix=X}
N 1520 650 1520 680 {lab=gn}
N 1520 680 1520 690 {lab=gn}
N 1520 680 1500 680 {}
N 1520 750 1520 780 {}
N 1260 590 1300 590 {lab=vvar}
N 1300 590 1520 590 {lab=vvar}
C {lab_pin.sym} 1260 590 0 0 {name=l2 sig_type=std_logic lab=vvar}
N 1380 470 1420 470 {}
N 1380 530 1420 530 {}
N 1460 650 1420 650 {}
N 1460 710 1420 710 {}
N 1420 420 1420 470 {lab=vt}
N 1420 470 1420 530 {lab=vt}
N 1420 530 1420 650 {lab=vt}
N 1420 650 1420 710 {lab=vt}
N 1380 500 1400 500 {}
N 1400 500 1400 820 {}
N 1460 680 1440 680 {}
N 1440 680 1440 820 {}
T {5 kohm to vvar, the filtered vss-referenced level} 1180 620 0 0 0.15 0.15 {}
T {sets K_v, short for Q in the transition} 1330 420 0 0 0.15 0.15 {}
T {about 8 times the varactor, little range lost} 1320 375 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1620 560 0 0 {name=CF model=cap_cmim w=9.947u l=9.947u m=1 spiceprefix=X}
N 1620 530 1620 340 {}
N 1620 590 1620 780 {}
T {centres the range on 8.0 GHz, and takes the place of the PMOS pair's former width} 1640 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 500 0 0 {name=MI0P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 620 0 0 {name=MI0N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2040 40 2040 440 {lab=vtail}
N 2040 440 2040 470 {lab=vtail}
N 2040 500 2070 500 {}
N 2070 500 2070 440 {}
N 2070 440 2040 440 {}
N 2040 650 2040 680 {lab=vss}
N 2040 680 2040 820 {lab=vss}
N 2040 620 2070 620 {}
N 2070 620 2070 680 {}
N 2070 680 2040 680 {}
N 2040 530 2040 560 {lab=bb0}
N 2040 560 2040 590 {lab=bb0}
N 1980 380 1980 500 {lab=b0}
N 1980 500 1980 560 {lab=b0}
N 1980 560 1980 620 {lab=b0}
N 2000 500 1980 500 {}
N 2000 620 1980 620 {}
N 1920 560 1980 560 {}
N 2040 560 2100 560 {}
N 2100 560 2100 360 {}
T {an off bit lifts its switch to vtail, a stiff node that holds against vdd} 1900 720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2220 440 0 0 {name=CB0_0P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 590 0 0 {name=MS0_0 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2220 710 2 1 {name=CB0_0N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2320 530 2 1 {name=RB0_0P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2320 590 0 0 {name=RB0_0N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2220 410 2220 340 {}
N 2220 470 2220 500 {lab=sp0_0}
N 2220 500 2220 560 {lab=sp0_0}
N 2220 500 2320 500 {}
N 2220 620 2220 650 {lab=sn0_0}
N 2220 650 2220 680 {lab=sn0_0}
N 2220 650 2320 650 {}
N 2320 650 2320 620 {}
N 2220 740 2220 780 {}
N 2320 560 2360 560 {}
N 2360 560 2360 360 {}
N 2180 590 2160 590 {}
N 2160 590 2160 380 {}
N 2220 590 2260 590 {}
N 2260 590 2260 820 {}
T {24 fF, a unit moves the tank by 1 %} 2170 250 0 0 0.15 0.15 {}
T {switch Q about 40 when on} 2170 280 0 0 0.15 0.15 {}
T {bit k is 2^k equal units, so the bank scales exactly} 2170 310 0 0 0.15 0.15 {}
N 1980 380 2160 380 {lab=b0}
N 2100 360 2360 360 {lab=bb0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 500 0 0 {name=MI1P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 620 0 0 {name=MI1N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2940 40 2940 440 {lab=vtail}
N 2940 440 2940 470 {lab=vtail}
N 2940 500 2970 500 {}
N 2970 500 2970 440 {}
N 2970 440 2940 440 {}
N 2940 650 2940 680 {lab=vss}
N 2940 680 2940 820 {lab=vss}
N 2940 620 2970 620 {}
N 2970 620 2970 680 {}
N 2970 680 2940 680 {}
N 2940 530 2940 560 {lab=bb1}
N 2940 560 2940 590 {lab=bb1}
N 2880 380 2880 500 {lab=b1}
N 2880 500 2880 560 {lab=b1}
N 2880 560 2880 620 {lab=b1}
N 2900 500 2880 500 {}
N 2900 620 2880 620 {}
N 2820 560 2880 560 {}
N 2940 560 3000 560 {}
N 3000 560 3000 360 {}
C {sg13g2_pr/cap_cmim.sym} 3120 440 0 0 {name=CB1_0P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 590 0 0 {name=MS1_0 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3120 710 2 1 {name=CB1_0N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3220 530 2 1 {name=RB1_0P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3220 590 0 0 {name=RB1_0N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
N 3120 410 3120 340 {}
N 3120 470 3120 500 {lab=sp1_0}
N 3120 500 3120 560 {lab=sp1_0}
N 3120 500 3220 500 {}
N 3120 620 3120 650 {lab=sn1_0}
N 3120 650 3120 680 {lab=sn1_0}
N 3120 650 3220 650 {}
N 3220 650 3220 620 {}
N 3120 740 3120 780 {}
N 3220 560 3260 560 {}
N 3260 560 3260 360 {}
N 3080 590 3060 590 {}
N 3060 590 3060 380 {}
N 3120 590 3160 590 {}
N 3160 590 3160 820 {}
C {sg13g2_pr/cap_cmim.sym} 3520 440 0 0 {name=CB1_1P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 590 0 0 {name=MS1_1 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3520 710 2 1 {name=CB1_1N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3620 530 2 1 {name=RB1_1P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3620 590 0 0 {name=RB1_1N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
N 3520 410 3520 340 {}
N 3520 470 3520 500 {lab=sp1_1}
N 3520 500 3520 560 {lab=sp1_1}
N 3520 500 3620 500 {}
N 3520 620 3520 650 {lab=sn1_1}
N 3520 650 3520 680 {lab=sn1_1}
N 3520 650 3620 650 {}
N 3620 650 3620 620 {}
N 3520 740 3520 780 {}
N 3620 560 3660 560 {}
N 3660 560 3660 360 {}
N 3480 590 3460 590 {}
N 3460 590 3460 380 {}
N 3520 590 3560 590 {}
N 3560 590 3560 820 {}
N 2880 380 3060 380 {lab=b1}
N 3060 380 3460 380 {lab=b1}
N 3000 360 3260 360 {lab=bb1}
N 3260 360 3660 360 {lab=bb1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 500 0 0 {name=MI2P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 620 0 0 {name=MI2N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4100 40 4100 440 {lab=vtail}
N 4100 440 4100 470 {lab=vtail}
N 4100 500 4130 500 {}
N 4130 500 4130 440 {}
N 4130 440 4100 440 {}
N 4100 650 4100 680 {lab=vss}
N 4100 680 4100 820 {lab=vss}
N 4100 620 4130 620 {}
N 4130 620 4130 680 {}
N 4130 680 4100 680 {}
N 4100 530 4100 560 {lab=bb2}
N 4100 560 4100 590 {lab=bb2}
N 4040 380 4040 500 {lab=b2}
N 4040 500 4040 560 {lab=b2}
N 4040 560 4040 620 {lab=b2}
N 4060 500 4040 500 {}
N 4060 620 4040 620 {}
N 3980 560 4040 560 {}
N 4100 560 4160 560 {}
N 4160 560 4160 360 {}
C {sg13g2_pr/cap_cmim.sym} 4280 440 0 0 {name=CB2_0P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4260 590 0 0 {name=MS2_0 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4280 710 2 1 {name=CB2_0N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4380 530 2 1 {name=RB2_0P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4380 590 0 0 {name=RB2_0N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
N 4280 410 4280 340 {}
N 4280 470 4280 500 {lab=sp2_0}
N 4280 500 4280 560 {lab=sp2_0}
N 4280 500 4380 500 {}
N 4280 620 4280 650 {lab=sn2_0}
N 4280 650 4280 680 {lab=sn2_0}
N 4280 650 4380 650 {}
N 4380 650 4380 620 {}
N 4280 740 4280 780 {}
N 4380 560 4420 560 {}
N 4420 560 4420 360 {}
N 4240 590 4220 590 {}
N 4220 590 4220 380 {}
N 4280 590 4320 590 {}
N 4320 590 4320 820 {}
C {sg13g2_pr/cap_cmim.sym} 4680 440 0 0 {name=CB2_1P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4660 590 0 0 {name=MS2_1 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4680 710 2 1 {name=CB2_1N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4780 530 2 1 {name=RB2_1P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4780 590 0 0 {name=RB2_1N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
N 4680 410 4680 340 {}
N 4680 470 4680 500 {lab=sp2_1}
N 4680 500 4680 560 {lab=sp2_1}
N 4680 500 4780 500 {}
N 4680 620 4680 650 {lab=sn2_1}
N 4680 650 4680 680 {lab=sn2_1}
N 4680 650 4780 650 {}
N 4780 650 4780 620 {}
N 4680 740 4680 780 {}
N 4780 560 4820 560 {}
N 4820 560 4820 360 {}
N 4640 590 4620 590 {}
N 4620 590 4620 380 {}
N 4680 590 4720 590 {}
N 4720 590 4720 820 {}
C {sg13g2_pr/cap_cmim.sym} 5080 440 0 0 {name=CB2_2P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5060 590 0 0 {name=MS2_2 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5080 710 2 1 {name=CB2_2N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 5180 530 2 1 {name=RB2_2P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 5180 590 0 0 {name=RB2_2N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
N 5080 410 5080 340 {}
N 5080 470 5080 500 {lab=sp2_2}
N 5080 500 5080 560 {lab=sp2_2}
N 5080 500 5180 500 {}
N 5080 620 5080 650 {lab=sn2_2}
N 5080 650 5080 680 {lab=sn2_2}
N 5080 650 5180 650 {}
N 5180 650 5180 620 {}
N 5080 740 5080 780 {}
N 5180 560 5220 560 {}
N 5220 560 5220 360 {}
N 5040 590 5020 590 {}
N 5020 590 5020 380 {}
N 5080 590 5120 590 {}
N 5120 590 5120 820 {}
C {sg13g2_pr/cap_cmim.sym} 5480 440 0 0 {name=CB2_3P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5460 590 0 0 {name=MS2_3 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5480 710 2 1 {name=CB2_3N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 5580 530 2 1 {name=RB2_3P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 5580 590 0 0 {name=RB2_3N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
N 5480 410 5480 340 {}
N 5480 470 5480 500 {lab=sp2_3}
N 5480 500 5480 560 {lab=sp2_3}
N 5480 500 5580 500 {}
N 5480 620 5480 650 {lab=sn2_3}
N 5480 650 5480 680 {lab=sn2_3}
N 5480 650 5580 650 {}
N 5580 650 5580 620 {}
N 5480 740 5480 780 {}
N 5580 560 5620 560 {}
N 5620 560 5620 360 {}
N 5440 590 5420 590 {}
N 5420 590 5420 380 {}
N 5480 590 5520 590 {}
N 5520 590 5520 820 {}
N 4040 380 4220 380 {lab=b2}
N 4220 380 4620 380 {lab=b2}
N 4620 380 5020 380 {lab=b2}
N 5020 380 5420 380 {lab=b2}
N 4160 360 4420 360 {lab=bb2}
N 4420 360 4820 360 {lab=bb2}
N 4820 360 5220 360 {lab=bb2}
N 5220 360 5620 360 {lab=bb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 6040 500 0 0 {name=MI3P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6040 620 0 0 {name=MI3N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 6060 40 6060 440 {lab=vtail}
N 6060 440 6060 470 {lab=vtail}
N 6060 500 6090 500 {}
N 6090 500 6090 440 {}
N 6090 440 6060 440 {}
N 6060 650 6060 680 {lab=vss}
N 6060 680 6060 820 {lab=vss}
N 6060 620 6090 620 {}
N 6090 620 6090 680 {}
N 6090 680 6060 680 {}
N 6060 530 6060 560 {lab=bb3}
N 6060 560 6060 590 {lab=bb3}
N 6000 380 6000 500 {lab=b3}
N 6000 500 6000 560 {lab=b3}
N 6000 560 6000 620 {lab=b3}
N 6020 500 6000 500 {}
N 6020 620 6000 620 {}
N 5940 560 6000 560 {}
N 6060 560 6120 560 {}
N 6120 560 6120 360 {}
C {sg13g2_pr/cap_cmim.sym} 6240 440 0 0 {name=CB3_0P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6220 590 0 0 {name=MS3_0 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 6240 710 2 1 {name=CB3_0N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 6340 530 2 1 {name=RB3_0P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 6340 590 0 0 {name=RB3_0N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
N 6240 410 6240 340 {}
N 6240 470 6240 500 {lab=sp3_0}
N 6240 500 6240 560 {lab=sp3_0}
N 6240 500 6340 500 {}
N 6240 620 6240 650 {lab=sn3_0}
N 6240 650 6240 680 {lab=sn3_0}
N 6240 650 6340 650 {}
N 6340 650 6340 620 {}
N 6240 740 6240 780 {}
N 6340 560 6380 560 {}
N 6380 560 6380 360 {}
N 6200 590 6180 590 {}
N 6180 590 6180 380 {}
N 6240 590 6280 590 {}
N 6280 590 6280 820 {}
C {sg13g2_pr/cap_cmim.sym} 6640 440 0 0 {name=CB3_1P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6620 590 0 0 {name=MS3_1 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 6640 710 2 1 {name=CB3_1N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 6740 530 2 1 {name=RB3_1P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 6740 590 0 0 {name=RB3_1N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
N 6640 410 6640 340 {}
N 6640 470 6640 500 {lab=sp3_1}
N 6640 500 6640 560 {lab=sp3_1}
N 6640 500 6740 500 {}
N 6640 620 6640 650 {lab=sn3_1}
N 6640 650 6640 680 {lab=sn3_1}
N 6640 650 6740 650 {}
N 6740 650 6740 620 {}
N 6640 740 6640 780 {}
N 6740 560 6780 560 {}
N 6780 560 6780 360 {}
N 6600 590 6580 590 {}
N 6580 590 6580 380 {}
N 6640 590 6680 590 {}
N 6680 590 6680 820 {}
C {sg13g2_pr/cap_cmim.sym} 7040 440 0 0 {name=CB3_2P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7020 590 0 0 {name=MS3_2 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 7040 710 2 1 {name=CB3_2N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 7140 530 2 1 {name=RB3_2P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 7140 590 0 0 {name=RB3_2N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
N 7040 410 7040 340 {}
N 7040 470 7040 500 {lab=sp3_2}
N 7040 500 7040 560 {lab=sp3_2}
N 7040 500 7140 500 {}
N 7040 620 7040 650 {lab=sn3_2}
N 7040 650 7040 680 {lab=sn3_2}
N 7040 650 7140 650 {}
N 7140 650 7140 620 {}
N 7040 740 7040 780 {}
N 7140 560 7180 560 {}
N 7180 560 7180 360 {}
N 7000 590 6980 590 {}
N 6980 590 6980 380 {}
N 7040 590 7080 590 {}
N 7080 590 7080 820 {}
C {sg13g2_pr/cap_cmim.sym} 7440 440 0 0 {name=CB3_3P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7420 590 0 0 {name=MS3_3 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 7440 710 2 1 {name=CB3_3N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 7540 530 2 1 {name=RB3_3P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 7540 590 0 0 {name=RB3_3N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
N 7440 410 7440 340 {}
N 7440 470 7440 500 {lab=sp3_3}
N 7440 500 7440 560 {lab=sp3_3}
N 7440 500 7540 500 {}
N 7440 620 7440 650 {lab=sn3_3}
N 7440 650 7440 680 {lab=sn3_3}
N 7440 650 7540 650 {}
N 7540 650 7540 620 {}
N 7440 740 7440 780 {}
N 7540 560 7580 560 {}
N 7580 560 7580 360 {}
N 7400 590 7380 590 {}
N 7380 590 7380 380 {}
N 7440 590 7480 590 {}
N 7480 590 7480 820 {}
C {sg13g2_pr/cap_cmim.sym} 7840 440 0 0 {name=CB3_4P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7820 590 0 0 {name=MS3_4 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 7840 710 2 1 {name=CB3_4N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 7940 530 2 1 {name=RB3_4P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 7940 590 0 0 {name=RB3_4N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
N 7840 410 7840 340 {}
N 7840 470 7840 500 {lab=sp3_4}
N 7840 500 7840 560 {lab=sp3_4}
N 7840 500 7940 500 {}
N 7840 620 7840 650 {lab=sn3_4}
N 7840 650 7840 680 {lab=sn3_4}
N 7840 650 7940 650 {}
N 7940 650 7940 620 {}
N 7840 740 7840 780 {}
N 7940 560 7980 560 {}
N 7980 560 7980 360 {}
N 7800 590 7780 590 {}
N 7780 590 7780 380 {}
N 7840 590 7880 590 {}
N 7880 590 7880 820 {}
C {sg13g2_pr/cap_cmim.sym} 8240 440 0 0 {name=CB3_5P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8220 590 0 0 {name=MS3_5 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 8240 710 2 1 {name=CB3_5N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 8340 530 2 1 {name=RB3_5P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 8340 590 0 0 {name=RB3_5N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
N 8240 410 8240 340 {}
N 8240 470 8240 500 {lab=sp3_5}
N 8240 500 8240 560 {lab=sp3_5}
N 8240 500 8340 500 {}
N 8240 620 8240 650 {lab=sn3_5}
N 8240 650 8240 680 {lab=sn3_5}
N 8240 650 8340 650 {}
N 8340 650 8340 620 {}
N 8240 740 8240 780 {}
N 8340 560 8380 560 {}
N 8380 560 8380 360 {}
N 8200 590 8180 590 {}
N 8180 590 8180 380 {}
N 8240 590 8280 590 {}
N 8280 590 8280 820 {}
C {sg13g2_pr/cap_cmim.sym} 8640 440 0 0 {name=CB3_6P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8620 590 0 0 {name=MS3_6 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 8640 710 2 1 {name=CB3_6N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 8740 530 2 1 {name=RB3_6P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 8740 590 0 0 {name=RB3_6N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
N 8640 410 8640 340 {}
N 8640 470 8640 500 {lab=sp3_6}
N 8640 500 8640 560 {lab=sp3_6}
N 8640 500 8740 500 {}
N 8640 620 8640 650 {lab=sn3_6}
N 8640 650 8640 680 {lab=sn3_6}
N 8640 650 8740 650 {}
N 8740 650 8740 620 {}
N 8640 740 8640 780 {}
N 8740 560 8780 560 {}
N 8780 560 8780 360 {}
N 8600 590 8580 590 {}
N 8580 590 8580 380 {}
N 8640 590 8680 590 {}
N 8680 590 8680 820 {}
C {sg13g2_pr/cap_cmim.sym} 9040 440 0 0 {name=CB3_7P model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 9020 590 0 0 {name=MS3_7 w=16.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 9040 710 2 1 {name=CB3_7N model=cap_cmim w=3.947u l=3.947u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 9140 530 2 1 {name=RB3_7P w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 9140 590 0 0 {name=RB3_7N w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
N 9040 410 9040 340 {}
N 9040 470 9040 500 {lab=sp3_7}
N 9040 500 9040 560 {lab=sp3_7}
N 9040 500 9140 500 {}
N 9040 620 9040 650 {lab=sn3_7}
N 9040 650 9040 680 {lab=sn3_7}
N 9040 650 9140 650 {}
N 9140 650 9140 620 {}
N 9040 740 9040 780 {}
N 9140 560 9180 560 {}
N 9180 560 9180 360 {}
N 9000 590 8980 590 {}
N 8980 590 8980 380 {}
N 9040 590 9080 590 {}
N 9080 590 9080 820 {}
N 6000 380 6180 380 {lab=b3}
N 6180 380 6580 380 {lab=b3}
N 6580 380 6980 380 {lab=b3}
N 6980 380 7380 380 {lab=b3}
N 7380 380 7780 380 {lab=b3}
N 7780 380 8180 380 {lab=b3}
N 8180 380 8580 380 {lab=b3}
N 8580 380 8980 380 {lab=b3}
N 6120 360 6380 360 {lab=bb3}
N 6380 360 6780 360 {lab=bb3}
N 6780 360 7180 360 {lab=bb3}
N 7180 360 7580 360 {lab=bb3}
N 7580 360 7980 360 {lab=bb3}
N 7980 360 8380 360 {lab=bb3}
N 8380 360 8780 360 {lab=bb3}
N 8780 360 9180 360 {lab=bb3}
N 660 340 1120 340 {lab=tp}
N 1120 340 1180 340 {lab=tp}
N 1180 340 1300 340 {lab=tp}
N 1300 340 1620 340 {lab=tp}
N 1620 340 2220 340 {lab=tp}
N 2220 340 3120 340 {lab=tp}
N 3120 340 3520 340 {lab=tp}
N 3520 340 4280 340 {lab=tp}
N 4280 340 4680 340 {lab=tp}
N 4680 340 5080 340 {lab=tp}
N 5080 340 5480 340 {lab=tp}
N 5480 340 6240 340 {lab=tp}
N 6240 340 6640 340 {lab=tp}
N 6640 340 7040 340 {lab=tp}
N 7040 340 7440 340 {lab=tp}
N 7440 340 7840 340 {lab=tp}
N 7840 340 8240 340 {lab=tp}
N 8240 340 8640 340 {lab=tp}
N 8640 340 9040 340 {lab=tp}
N 9040 340 9600 340 {lab=tp}
N 1220 780 1520 780 {lab=tn}
N 1520 780 1620 780 {lab=tn}
N 1620 780 2220 780 {lab=tn}
N 2220 780 3120 780 {lab=tn}
N 3120 780 3520 780 {lab=tn}
N 3520 780 4280 780 {lab=tn}
N 4280 780 4680 780 {lab=tn}
N 4680 780 5080 780 {lab=tn}
N 5080 780 5480 780 {lab=tn}
N 5480 780 6240 780 {lab=tn}
N 6240 780 6640 780 {lab=tn}
N 6640 780 7040 780 {lab=tn}
N 7040 780 7440 780 {lab=tn}
N 7440 780 7840 780 {lab=tn}
N 7840 780 8240 780 {lab=tn}
N 8240 780 8640 780 {lab=tn}
N 8640 780 9040 780 {lab=tn}
N 9040 780 9600 780 {lab=tn}
N 1060 150 1080 150 {}
N 1080 40 1080 150 {lab=vtail}
N 1080 40 2040 40 {lab=vtail}
N 2040 40 2940 40 {lab=vtail}
N 2940 40 4100 40 {lab=vtail}
N 4100 40 6060 40 {lab=vtail}
N 60 0 230 0 {lab=vdd}
N 230 0 260 0 {lab=vdd}
N 260 0 750 0 {lab=vdd}
N 750 0 1000 0 {lab=vdd}
N 60 820 260 820 {lab=vss}
N 260 820 290 820 {lab=vss}
N 290 820 660 820 {lab=vss}
N 660 820 690 820 {lab=vss}
N 690 820 1030 820 {lab=vss}
N 1030 820 1060 820 {lab=vss}
N 1060 820 1400 820 {lab=vss}
N 1400 820 1440 820 {lab=vss}
N 1440 820 2040 820 {lab=vss}
N 2040 820 2260 820 {lab=vss}
N 2260 820 2940 820 {lab=vss}
N 2940 820 3160 820 {lab=vss}
N 3160 820 3560 820 {lab=vss}
N 3560 820 4100 820 {lab=vss}
N 4100 820 4320 820 {lab=vss}
N 4320 820 4720 820 {lab=vss}
N 4720 820 5120 820 {lab=vss}
N 5120 820 5520 820 {lab=vss}
N 5520 820 6060 820 {lab=vss}
N 6060 820 6280 820 {lab=vss}
N 6280 820 6680 820 {lab=vss}
N 6680 820 7080 820 {lab=vss}
N 7080 820 7480 820 {lab=vss}
N 7480 820 7880 820 {lab=vss}
N 7880 820 8280 820 {lab=vss}
N 8280 820 8680 820 {lab=vss}
N 8680 820 9080 820 {lab=vss}
