v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 600 0 1 {name=p1 lab=vss}
C {ipin.sym} 0 0 0 0 {name=p2 lab=inj}
C {ipin.sym} 0 -100 0 0 {name=p3 lab=vig}
C {ipin.sym} 0 420 0 0 {name=p4 lab=vtap}
T {injection_dummy: copy of the ILFD's injection input for the buffer's other output} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=C1 w=17.25u l=17.25u m=1 spiceprefix=X model=cap_cmim}
C {lab_wire.sym} 400 200 0 0 {name=l1 sig_type=std_logic lab=gate}
C {lab_wire.sym} 760 380 0 0 {name=l2 sig_type=std_logic lab=channel}
T {450 fF, as the ILFD's C9} 110 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 100 0 0 {name=R1 w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {5 kohm from vig, as R9} 540 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=M1 w=64u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 320 0 1 {name=M2 w=64u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {64u, as M5} 670 280 0 0 0.15 0.15 {}
T {64u, as M6} 1080 300 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 550 420 3 0 {name=R2 w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {5 kohm, holds the tied channels at the tap's DC level} 400 445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 500 0 0 {name=C2 w=25.77u l=25.77u m=1 spiceprefix=X model=cap_cmim}
T {1 pF, 5 ns with R2, keeps the channels' 8 GHz charge off the ILFD's tap} 330 550 0 0 0.15 0.15 {}
N 0 0 300 0 {}
N 300 0 300 70 {}
N 300 130 300 200 {}
N 0 -100 500 -100 {}
N 500 -100 500 70 {}
N 500 130 500 200 {}
N 300 200 1060 200 {}
N 740 200 740 320 {}
N 740 320 780 320 {}
N 1020 320 1060 320 {}
N 1060 320 1060 200 {}
N 820 290 820 260 {}
N 820 260 980 260 {}
N 980 260 980 290 {}
N 820 350 820 380 {}
N 820 380 980 380 {}
N 980 380 980 350 {}
N 900 260 900 380 {}
N 820 320 860 320 {}
N 860 320 860 600 {}
N 980 320 940 320 {}
N 940 320 940 600 {}
N 820 380 700 380 {}
N 700 380 700 470 {}
N 700 530 700 600 {}
N 580 420 700 420 {}
N 0 420 520 420 {}
N 0 600 1100 600 {}
