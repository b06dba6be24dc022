v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=C1 w=17.25u l=17.25u m=1 spiceprefix=X model=cap_cmim}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=R1 w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R3 w=0.5u l=28.784u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MR3 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2000 400 0 0 {name=C3 w=11.49u l=11.49u m=1 spiceprefix=X model=cap_cmim}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=MR1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MR2 w=2.4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M1 w=64u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=M2 w=64u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1400 800 0 0 {name=R2 w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=C2 w=25.77u l=25.77u m=1 spiceprefix=X model=cap_cmim}
C {iopin.sym} 100 -60 0 1 {name=p1 lab=vdd}
C {iopin.sym} 100 -100 0 1 {name=p2 lab=vss}
C {ipin.sym} 100 -140 0 0 {name=p3 lab=vbn}
C {ipin.sym} 100 -180 0 0 {name=p4 lab=inj}
C {lab_wire.sym} 140 -220 0 0 {name=l_gate sig_type=std_logic lab=gate}
C {lab_wire.sym} 140 -260 0 0 {name=l_vigb sig_type=std_logic lab=vigb}
C {lab_wire.sym} 140 -300 0 0 {name=l_r sig_type=std_logic lab=r}
C {lab_wire.sym} 140 -340 0 0 {name=l_channel sig_type=std_logic lab=channel}
T {injection_dummy: copy of the ILFD's injection input for the buffer's other output} 100 -500 0 0 0.3 0.3 {}
T {450 fF, as the ILFD's C9} 340 450 0 0 0.12 0.12 {}
T {5 kohm from vigb, as R9} 740 450 0 0 0.12 0.12 {}
T {15 kohm, as R10} 1140 450 0 0 0.12 0.12 {}
T {8u diode on r, as MR3} 1540 450 0 0 0.12 0.12 {}
T {200 fF, as C10} 1940 450 0 0 0.12 0.12 {}
T {replica diode, as MR1} 2340 450 0 0 0.12 0.12 {}
T {24 uA from vbn, as MR2} 2740 450 0 0 0.12 0.12 {}
T {64u, as M5} 540 850 0 0 0.12 0.12 {}
T {64u, as M6} 940 850 0 0 0.12 0.12 {}
T {5 kohm, holds the tied channels at
the drains' level} 1340 850 0 0 0.12 0.12 {}
T {1 pF, 5 ns with R2, keeps the
channels' 8 GHz charge off r} 1740 850 0 0 0.12 0.12 {}
N 400 370 400 -180 {}
N 400 430 460 430 {}
N 460 430 460 -220 {}
N 800 370 800 -260 {}
N 800 430 860 430 {}
N 860 430 860 -220 {}
N 1200 370 1200 -60 {}
N 1200 430 1260 430 {}
N 1260 430 1260 -260 {}
N 1620 370 1620 -260 {}
N 1620 400 1660 400 {}
N 1660 400 1660 -100 {}
N 1620 430 1700 430 {}
N 1700 430 1700 -300 {}
N 1580 400 1540 400 {}
N 1540 400 1540 -260 {}
N 2000 370 2000 -260 {}
N 2000 430 2060 430 {}
N 2060 430 2060 -100 {}
N 2420 370 2420 -60 {}
N 2420 400 2460 400 {}
N 2460 400 2460 -60 {}
N 2420 430 2500 430 {}
N 2500 430 2500 -300 {}
N 2380 400 2340 400 {}
N 2340 400 2340 -300 {}
N 2820 370 2820 -300 {}
N 2820 400 2860 400 {}
N 2860 400 2860 -100 {}
N 2820 430 2900 430 {}
N 2900 430 2900 -100 {}
N 2780 400 2740 400 {}
N 2740 400 2740 -140 {}
N 620 770 620 -340 {}
N 620 800 660 800 {}
N 660 800 660 -100 {}
N 620 830 700 830 {}
N 700 830 700 -340 {}
N 580 800 540 800 {}
N 540 800 540 -220 {}
N 1020 770 1020 -340 {}
N 1020 800 1060 800 {}
N 1060 800 1060 -100 {}
N 1020 830 1100 830 {}
N 1100 830 1100 -340 {}
N 980 800 940 800 {}
N 940 800 940 -220 {}
N 1400 770 1400 -300 {}
N 1400 830 1460 830 {}
N 1460 830 1460 -340 {}
N 1800 770 1800 -340 {}
N 1800 830 1860 830 {}
N 1860 830 1860 -100 {}
N 100 -60 2460 -60 {}
N 100 -100 2900 -100 {}
N 100 -140 2740 -140 {}
N 100 -180 400 -180 {}
N 100 -220 940 -220 {}
N 100 -260 2000 -260 {}
N 100 -300 2820 -300 {}
N 100 -340 1800 -340 {}
