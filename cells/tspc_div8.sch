v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_div8: CML-to-CMOS and 3 TSPC stages} -200 -320 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=ip}
C {ipin.sym} -200 -80 0 0 {name=p4 lab=in}
C {opin.sym} -200 -40 0 0 {name=p5 lab=q}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cip
model=cap_cmim
w=6e-6
l=6e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -30 2 0 {name=l1 sig_type=std_logic lab=ip}
C {lab_pin.sym} 0 30 2 0 {name=l2 sig_type=std_logic lab=ga}
T {input coupling} -40 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=Cin
model=cap_cmim
w=6e-6
l=6e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 -30 2 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 300 30 2 0 {name=l4 sig_type=std_logic lab=gd}
T {matching load on in} 260 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rfb
w=0.5e-6
l=38e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -30 2 0 {name=l5 sig_type=std_logic lab=ka}
C {lab_pin.sym} 600 30 2 0 {name=l6 sig_type=std_logic lab=ga}
T {self-bias at the trip point} 560 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=Rdm
w=0.5e-6
l=38e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 -30 2 0 {name=l7 sig_type=std_logic lab=ga}
C {lab_pin.sym} 900 30 2 0 {name=l8 sig_type=std_logic lab=gd}
T {biases the dummy gate} 860 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPA
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 30 2 0 {name=l9 sig_type=std_logic lab=ka}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1220 -30 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {self-biased amplifier} 1160 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -30 2 0 {name=l13 sig_type=std_logic lab=ka}
C {lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1520 30 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPD
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 30 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l18 sig_type=std_logic lab=gd}
C {lab_pin.sym} 1820 -30 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 0 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {dummy gate, matches in to ip} 1760 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MND
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 2 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=gd}
C {lab_pin.sym} 2120 30 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 0 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPK
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 290 2 0 {name=l25 sig_type=std_logic lab=k1}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=ka}
C {lab_pin.sym} 20 230 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 260 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {squares the clock} -40 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=MNK
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 230 2 0 {name=l29 sig_type=std_logic lab=k1}
C {lab_pin.sym} 280 260 0 0 {name=l30 sig_type=std_logic lab=ka}
C {lab_pin.sym} 320 290 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 260 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MP11
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 290 2 0 {name=l33 sig_type=std_logic lab=a1}
C {lab_pin.sym} 580 260 0 0 {name=l34 sig_type=std_logic lab=z1}
C {lab_pin.sym} 620 230 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 260 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {TSPC input stage} 560 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=MP12
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 290 2 0 {name=l37 sig_type=std_logic lab=x1}
C {lab_pin.sym} 880 260 0 0 {name=l38 sig_type=std_logic lab=k1}
C {lab_pin.sym} 920 230 2 0 {name=l39 sig_type=std_logic lab=a1}
C {lab_pin.sym} 920 260 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MN11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 230 2 0 {name=l41 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1180 260 0 0 {name=l42 sig_type=std_logic lab=z1}
C {lab_pin.sym} 1220 290 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 260 2 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 260 0 0 {name=MP13
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 290 2 0 {name=l45 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1480 260 0 0 {name=l46 sig_type=std_logic lab=k1}
C {lab_pin.sym} 1520 230 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 260 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {precharge stage} 1460 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=MN12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 230 2 0 {name=l49 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1780 260 0 0 {name=l50 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1820 290 2 0 {name=l51 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1820 260 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=MN13
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 230 2 0 {name=l53 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2080 260 0 0 {name=l54 sig_type=std_logic lab=k1}
C {lab_pin.sym} 2120 290 2 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 260 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MP14
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 550 2 0 {name=l57 sig_type=std_logic lab=z1}
C {lab_pin.sym} -20 520 0 0 {name=l58 sig_type=std_logic lab=y1}
C {lab_pin.sym} 20 490 2 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 520 2 0 {name=l60 sig_type=std_logic lab=vdd}
T {output latch} -40 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=MN14
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 490 2 0 {name=l61 sig_type=std_logic lab=z1}
C {lab_pin.sym} 280 520 0 0 {name=l62 sig_type=std_logic lab=k1}
C {lab_pin.sym} 320 550 2 0 {name=l63 sig_type=std_logic lab=c1}
C {lab_pin.sym} 320 520 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=MN15
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 490 2 0 {name=l65 sig_type=std_logic lab=c1}
C {lab_pin.sym} 580 520 0 0 {name=l66 sig_type=std_logic lab=y1}
C {lab_pin.sym} 620 550 2 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 520 2 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=MPB1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 550 2 0 {name=l69 sig_type=std_logic lab=k2}
C {lab_pin.sym} 880 520 0 0 {name=l70 sig_type=std_logic lab=z1}
C {lab_pin.sym} 920 490 2 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 520 2 0 {name=l72 sig_type=std_logic lab=vdd}
T {keeps the next clock off the dynamic node} 860 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MNB1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 490 2 0 {name=l73 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1180 520 0 0 {name=l74 sig_type=std_logic lab=z1}
C {lab_pin.sym} 1220 550 2 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 520 2 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 520 0 0 {name=MP21
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 550 2 0 {name=l77 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1480 520 0 0 {name=l78 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1520 490 2 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 520 2 0 {name=l80 sig_type=std_logic lab=vdd}
T {TSPC input stage} 1460 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=MP22
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 550 2 0 {name=l81 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1780 520 0 0 {name=l82 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1820 490 2 0 {name=l83 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1820 520 2 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MN21
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 490 2 0 {name=l85 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2080 520 0 0 {name=l86 sig_type=std_logic lab=z2}
C {lab_pin.sym} 2120 550 2 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 520 2 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MP23
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 810 2 0 {name=l89 sig_type=std_logic lab=y2}
C {lab_pin.sym} -20 780 0 0 {name=l90 sig_type=std_logic lab=k2}
C {lab_pin.sym} 20 750 2 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 780 2 0 {name=l92 sig_type=std_logic lab=vdd}
T {precharge stage} -40 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 780 0 0 {name=MN22
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 750 2 0 {name=l93 sig_type=std_logic lab=y2}
C {lab_pin.sym} 280 780 0 0 {name=l94 sig_type=std_logic lab=x2}
C {lab_pin.sym} 320 810 2 0 {name=l95 sig_type=std_logic lab=b2}
C {lab_pin.sym} 320 780 2 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=MN23
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 750 2 0 {name=l97 sig_type=std_logic lab=b2}
C {lab_pin.sym} 580 780 0 0 {name=l98 sig_type=std_logic lab=k2}
C {lab_pin.sym} 620 810 2 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 780 2 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 780 0 0 {name=MP24
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 810 2 0 {name=l101 sig_type=std_logic lab=z2}
C {lab_pin.sym} 880 780 0 0 {name=l102 sig_type=std_logic lab=y2}
C {lab_pin.sym} 920 750 2 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 780 2 0 {name=l104 sig_type=std_logic lab=vdd}
T {output latch} 860 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=MN24
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 750 2 0 {name=l105 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1180 780 0 0 {name=l106 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1220 810 2 0 {name=l107 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1220 780 2 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 780 0 0 {name=MN25
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 750 2 0 {name=l109 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1480 780 0 0 {name=l110 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1520 810 2 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 780 2 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 780 0 0 {name=MPB2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 810 2 0 {name=l113 sig_type=std_logic lab=k3}
C {lab_pin.sym} 1780 780 0 0 {name=l114 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1820 750 2 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 780 2 0 {name=l116 sig_type=std_logic lab=vdd}
T {keeps the next clock off the dynamic node} 1760 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=MNB2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 750 2 0 {name=l117 sig_type=std_logic lab=k3}
C {lab_pin.sym} 2080 780 0 0 {name=l118 sig_type=std_logic lab=z2}
C {lab_pin.sym} 2120 810 2 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 780 2 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MP31
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1070 2 0 {name=l121 sig_type=std_logic lab=a3}
C {lab_pin.sym} -20 1040 0 0 {name=l122 sig_type=std_logic lab=z3}
C {lab_pin.sym} 20 1010 2 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1040 2 0 {name=l124 sig_type=std_logic lab=vdd}
T {TSPC input stage} -40 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1040 0 0 {name=MP32
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 1070 2 0 {name=l125 sig_type=std_logic lab=x3}
C {lab_pin.sym} 280 1040 0 0 {name=l126 sig_type=std_logic lab=k3}
C {lab_pin.sym} 320 1010 2 0 {name=l127 sig_type=std_logic lab=a3}
C {lab_pin.sym} 320 1040 2 0 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1040 0 0 {name=MN31
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1010 2 0 {name=l129 sig_type=std_logic lab=x3}
C {lab_pin.sym} 580 1040 0 0 {name=l130 sig_type=std_logic lab=z3}
C {lab_pin.sym} 620 1070 2 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1040 2 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1040 0 0 {name=MP33
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 1070 2 0 {name=l133 sig_type=std_logic lab=y3}
C {lab_pin.sym} 880 1040 0 0 {name=l134 sig_type=std_logic lab=k3}
C {lab_pin.sym} 920 1010 2 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1040 2 0 {name=l136 sig_type=std_logic lab=vdd}
T {precharge stage} 860 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=MN32
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1010 2 0 {name=l137 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1180 1040 0 0 {name=l138 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1220 1070 2 0 {name=l139 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1220 1040 2 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1040 0 0 {name=MN33
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1010 2 0 {name=l141 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1480 1040 0 0 {name=l142 sig_type=std_logic lab=k3}
C {lab_pin.sym} 1520 1070 2 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1040 2 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1040 0 0 {name=MP34
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1070 2 0 {name=l145 sig_type=std_logic lab=z3}
C {lab_pin.sym} 1780 1040 0 0 {name=l146 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1820 1010 2 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1040 2 0 {name=l148 sig_type=std_logic lab=vdd}
T {output latch} 1760 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=MN34
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1010 2 0 {name=l149 sig_type=std_logic lab=z3}
C {lab_pin.sym} 2080 1040 0 0 {name=l150 sig_type=std_logic lab=k3}
C {lab_pin.sym} 2120 1070 2 0 {name=l151 sig_type=std_logic lab=c3}
C {lab_pin.sym} 2120 1040 2 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MN35
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1270 2 0 {name=l153 sig_type=std_logic lab=c3}
C {lab_pin.sym} -20 1300 0 0 {name=l154 sig_type=std_logic lab=y3}
C {lab_pin.sym} 20 1330 2 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 2 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1300 0 0 {name=MPO3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 1330 2 0 {name=l157 sig_type=std_logic lab=q}
C {lab_pin.sym} 280 1300 0 0 {name=l158 sig_type=std_logic lab=z3}
C {lab_pin.sym} 320 1270 2 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1300 2 0 {name=l160 sig_type=std_logic lab=vdd}
T {output driver} 260 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=MNO3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1270 2 0 {name=l161 sig_type=std_logic lab=q}
C {lab_pin.sym} 580 1300 0 0 {name=l162 sig_type=std_logic lab=z3}
C {lab_pin.sym} 620 1330 2 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1300 2 0 {name=l164 sig_type=std_logic lab=vss}
