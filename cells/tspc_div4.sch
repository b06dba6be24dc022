v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_div4: two TSPC stages} -200 -320 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=d}
C {opin.sym} -200 -80 0 0 {name=p4 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 2 0 {name=l1 sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=z1}
C {lab_pin.sym} 20 -30 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {TSPC input stage} -40 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 30 2 0 {name=l5 sig_type=std_logic lab=x1}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=d}
C {lab_pin.sym} 320 -30 2 0 {name=l7 sig_type=std_logic lab=a1}
C {lab_pin.sym} 320 0 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN11
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 2 0 {name=l9 sig_type=std_logic lab=x1}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=z1}
C {lab_pin.sym} 620 30 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP13
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 30 2 0 {name=l13 sig_type=std_logic lab=y1}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=d}
C {lab_pin.sym} 920 -30 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {precharge stage} 860 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN12
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 2 0 {name=l17 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1220 30 2 0 {name=l19 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1220 0 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN13
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -30 2 0 {name=l21 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=d}
C {lab_pin.sym} 1520 30 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP14
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 30 2 0 {name=l25 sig_type=std_logic lab=z1}
C {lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1820 -30 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 0 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {output latch} 1760 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MN14
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 2 0 {name=l29 sig_type=std_logic lab=z1}
C {lab_pin.sym} 2080 0 0 0 {name=l30 sig_type=std_logic lab=d}
C {lab_pin.sym} 2120 30 2 0 {name=l31 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2120 0 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN15
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 2 0 {name=l33 sig_type=std_logic lab=c1}
C {lab_pin.sym} -20 260 0 0 {name=l34 sig_type=std_logic lab=y1}
C {lab_pin.sym} 20 290 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 2 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=MPB1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 290 2 0 {name=l37 sig_type=std_logic lab=k2}
C {lab_pin.sym} 280 260 0 0 {name=l38 sig_type=std_logic lab=z1}
C {lab_pin.sym} 320 230 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 260 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {keeps the next clock off the dynamic node} 260 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MNB1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 230 2 0 {name=l41 sig_type=std_logic lab=k2}
C {lab_pin.sym} 580 260 0 0 {name=l42 sig_type=std_logic lab=z1}
C {lab_pin.sym} 620 290 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 260 2 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=MP21
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 290 2 0 {name=l45 sig_type=std_logic lab=a2}
C {lab_pin.sym} 880 260 0 0 {name=l46 sig_type=std_logic lab=z2}
C {lab_pin.sym} 920 230 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 260 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {TSPC input stage} 860 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MP22
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 290 2 0 {name=l49 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1180 260 0 0 {name=l50 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1220 230 2 0 {name=l51 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1220 260 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=MN21
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 230 2 0 {name=l53 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1480 260 0 0 {name=l54 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1520 290 2 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 260 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=MP23
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 290 2 0 {name=l57 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1780 260 0 0 {name=l58 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1820 230 2 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 260 2 0 {name=l60 sig_type=std_logic lab=vdd}
T {precharge stage} 1760 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=MN22
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 230 2 0 {name=l61 sig_type=std_logic lab=y2}
C {lab_pin.sym} 2080 260 0 0 {name=l62 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2120 290 2 0 {name=l63 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2120 260 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MN23
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 490 2 0 {name=l65 sig_type=std_logic lab=b2}
C {lab_pin.sym} -20 520 0 0 {name=l66 sig_type=std_logic lab=k2}
C {lab_pin.sym} 20 550 2 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 520 2 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 520 0 0 {name=MP24
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 550 2 0 {name=l69 sig_type=std_logic lab=z2}
C {lab_pin.sym} 280 520 0 0 {name=l70 sig_type=std_logic lab=y2}
C {lab_pin.sym} 320 490 2 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 520 2 0 {name=l72 sig_type=std_logic lab=vdd}
T {output latch} 260 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=MN24
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 490 2 0 {name=l73 sig_type=std_logic lab=z2}
C {lab_pin.sym} 580 520 0 0 {name=l74 sig_type=std_logic lab=k2}
C {lab_pin.sym} 620 550 2 0 {name=l75 sig_type=std_logic lab=c2}
C {lab_pin.sym} 620 520 2 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=MN25
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 490 2 0 {name=l77 sig_type=std_logic lab=c2}
C {lab_pin.sym} 880 520 0 0 {name=l78 sig_type=std_logic lab=y2}
C {lab_pin.sym} 920 550 2 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 520 2 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=MPO2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 550 2 0 {name=l81 sig_type=std_logic lab=q}
C {lab_pin.sym} 1180 520 0 0 {name=l82 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1220 490 2 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 520 2 0 {name=l84 sig_type=std_logic lab=vdd}
T {output driver} 1160 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=MNO2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 490 2 0 {name=l85 sig_type=std_logic lab=q}
C {lab_pin.sym} 1480 520 0 0 {name=l86 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1520 550 2 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 520 2 0 {name=l88 sig_type=std_logic lab=vss}
