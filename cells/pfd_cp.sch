v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 80 0 0 {name=p3 lab=vbn}
C {ipin.sym} 0 120 0 0 {name=p4 lab=vbp}
C {ipin.sym} 0 160 0 0 {name=p5 lab=ref}
C {ipin.sym} 0 200 0 0 {name=p6 lab=fb}
C {ipin.sym} 0 240 0 0 {name=p7 lab=en}
C {ipin.sym} 0 280 0 0 {name=p8 lab=clr}
C {opin.sym} 0 320 0 0 {name=p9 lab=slip}
C {iopin.sym} 0 360 0 0 {name=p10 lab=vc}
T {pfd_cp: PFD with reset delay, 1 ns dead zone, 40 uA pump, sticky slip flag} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 310 -20 0 0 {name=l2 sig_type=std_logic lab=ref}
C {lab_pin.sym} 310 0 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 310 20 0 0 {name=l4 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 490 -20 0 1 {name=l5 sig_type=std_logic lab=up}
C {lab_pin.sym} 490 0 0 1 {name=l6 sig_type=std_logic lab=upn}
T {ref first gives UP} 340 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 710 -20 0 0 {name=l9 sig_type=std_logic lab=fb}
C {lab_pin.sym} 710 0 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 710 20 0 0 {name=l11 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 890 -20 0 1 {name=l12 sig_type=std_logic lab=dn}
C {lab_pin.sym} 890 0 0 1 {name=l13 sig_type=std_logic lab=dnn}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1200 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 -20 0 0 {name=l15 sig_type=std_logic lab=up}
C {lab_pin.sym} 1140 20 0 0 {name=l16 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1260 0 0 1 {name=l17 sig_type=std_logic lab=both}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1600 0 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 0 0 0 {name=l19 sig_type=std_logic lab=both}
C {lab_pin.sym} 1640 0 0 1 {name=l20 sig_type=std_logic lab=rstb}
T {reset delay, without it the kit flip-flops can miss the reset} 1540 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 2000 0 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1960 0 0 0 {name=l23 sig_type=std_logic lab=up}
C {lab_pin.sym} 2040 0 0 1 {name=l24 sig_type=std_logic lab=upd1}
T {dead zone delay, sets T_ref/4} 1940 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 2400 0 0 0 {name=x20 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2360 0 0 0 {name=l27 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2440 0 0 1 {name=l28 sig_type=std_logic lab=dnd1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 2800 0 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2760 0 0 0 {name=l30 sig_type=std_logic lab=upd1}
C {lab_pin.sym} 2840 0 0 1 {name=l31 sig_type=std_logic lab=upd2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 3200 0 0 0 {name=x21 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3160 0 0 0 {name=l33 sig_type=std_logic lab=dnd1}
C {lab_pin.sym} 3240 0 0 1 {name=l34 sig_type=std_logic lab=dnd2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 400 300 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 300 0 0 {name=l36 sig_type=std_logic lab=upd2}
C {lab_pin.sym} 440 300 0 1 {name=l37 sig_type=std_logic lab=upd3}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 800 300 0 0 {name=x22 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 300 0 0 {name=l39 sig_type=std_logic lab=dnd2}
C {lab_pin.sym} 840 300 0 1 {name=l40 sig_type=std_logic lab=dnd3}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1200 300 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 300 0 0 {name=l42 sig_type=std_logic lab=upd3}
C {lab_pin.sym} 1240 300 0 1 {name=l43 sig_type=std_logic lab=upd4}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1600 300 0 0 {name=x23 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 300 0 0 {name=l45 sig_type=std_logic lab=dnd3}
C {lab_pin.sym} 1640 300 0 1 {name=l46 sig_type=std_logic lab=dnd4}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 2000 300 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1940 260 0 0 {name=l48 sig_type=std_logic lab=up}
C {lab_pin.sym} 1940 300 0 0 {name=l49 sig_type=std_logic lab=upd4}
C {lab_pin.sym} 1940 340 0 0 {name=l50 sig_type=std_logic lab=en}
C {lab_pin.sym} 2060 300 0 1 {name=l51 sig_type=std_logic lab=upb}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 2400 300 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2340 260 0 0 {name=l53 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2340 300 0 0 {name=l54 sig_type=std_logic lab=dnd4}
C {lab_pin.sym} 2340 340 0 0 {name=l55 sig_type=std_logic lab=en}
C {lab_pin.sym} 2460 300 0 1 {name=l56 sig_type=std_logic lab=dnb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2800 300 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2760 300 0 0 {name=l58 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2840 300 0 1 {name=l59 sig_type=std_logic lab=dnp}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 300 0 0 {name=M1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 330 0 1 {name=l61 sig_type=std_logic lab=pu}
C {lab_pin.sym} 3180 300 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3220 270 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 300 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {40 uA from vbp} 3140 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l67 sig_type=std_logic lab=vc}
C {lab_pin.sym} 380 600 0 0 {name=l68 sig_type=std_logic lab=upb}
C {lab_pin.sym} 420 570 0 1 {name=l69 sig_type=std_logic lab=pu}
C {lab_pin.sym} 420 600 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l72 sig_type=std_logic lab=pd}
C {lab_pin.sym} 780 600 0 0 {name=l73 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 630 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l75 sig_type=std_logic lab=vss}
T {40 uA from vbn} 740 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l78 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1180 600 0 0 {name=l79 sig_type=std_logic lab=dnp}
C {lab_pin.sym} 1220 630 0 1 {name=l80 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 600 0 1 {name=l81 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 600 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1540 580 0 0 {name=l83 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1540 620 0 0 {name=l84 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1660 600 0 1 {name=l85 sig_type=std_logic lab=fired}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 600 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1960 600 0 0 {name=l87 sig_type=std_logic lab=clr}
C {lab_pin.sym} 2040 600 0 1 {name=l88 sig_type=std_logic lab=clrb}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2400 600 0 0 {name=x30 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2310 580 0 0 {name=l90 sig_type=std_logic lab=fired}
C {lab_pin.sym} 2310 600 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2310 620 0 0 {name=l92 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 2490 580 0 1 {name=l93 sig_type=std_logic lab=slip}
C {lab_pin.sym} 2490 600 0 1 {name=l94 sig_type=std_logic lab=slipn}
