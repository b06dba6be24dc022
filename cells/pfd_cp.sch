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
C {ipin.sym} 0 280 0 0 {name=p8 lab=wide}
C {ipin.sym} 0 320 0 0 {name=p9 lab=clr}
C {opin.sym} 0 360 0 0 {name=p10 lab=slip}
C {iopin.sym} 0 400 0 0 {name=p11 lab=vc}
T {pfd_cp: lean PFD, bias-set dead zone, 40 uA pump, sticky slip flag} 0 -200 0 0 0.3 0.3 {}
T {reset: both up and dn high, or en low, holds the flip-flops in reset} 340 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mbp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 0 440 0 {lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l1 sig_type=std_logic lab=vdd}
T {nand, 2:1 p:n as a minimum inverter} 470 -8 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 110 0 0 {name=Mbn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 110 440 110 {lab=vss}
C {lab_pin.sym} 440 110 0 1 {name=l2 sig_type=std_logic lab=vss}
T {stacked pair at 2x} 470 102 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=Mbn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 220 440 220 {lab=vss}
C {lab_pin.sym} 440 220 0 1 {name=l3 sig_type=std_logic lab=vss}
T {stacked pair at 2x} 470 212 0 0 0.15 0.15 {}
N 420 30 420 80 {lab=x}
N 380 0 380 110 {lab=up}
N 420 140 420 190 {lab=bm}
N 420 -30 440 -30 {lab=vdd}
C {lab_pin.sym} 440 -30 0 1 {name=l4 sig_type=std_logic lab=vdd}
N 420 30 440 30 {lab=x}
C {lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=x}
N 360 0 380 0 {lab=up}
C {lab_pin.sym} 360 0 0 0 {name=l6 sig_type=std_logic lab=up}
N 420 140 440 140 {lab=bm}
C {lab_pin.sym} 440 140 0 1 {name=l7 sig_type=std_logic lab=bm}
N 420 250 440 250 {lab=vss}
C {lab_pin.sym} 440 250 0 1 {name=l8 sig_type=std_logic lab=vss}
N 360 220 380 220 {lab=dn}
C {lab_pin.sym} 360 220 0 0 {name=l9 sig_type=std_logic lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 0 0 {name=Mbp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 680 0 700 0 {lab=vdd}
C {lab_pin.sym} 700 0 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {parallel pull-up, as bp1} 730 -8 0 0 0.15 0.15 {}
N 680 -30 700 -30 {lab=vdd}
C {lab_pin.sym} 700 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 680 30 700 30 {lab=x}
C {lab_pin.sym} 700 30 0 1 {name=l12 sig_type=std_logic lab=x}
N 620 0 640 0 {lab=dn}
C {lab_pin.sym} 620 0 0 0 {name=l13 sig_type=std_logic lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 0 0 0 {name=Mrp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 940 0 960 0 {lab=vdd}
C {lab_pin.sym} 960 0 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {rst = !(en & x)} 990 -8 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 110 0 0 {name=Mrn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 940 110 960 110 {lab=vss}
C {lab_pin.sym} 960 110 0 1 {name=l15 sig_type=std_logic lab=vss}
T {drives four reset gates} 990 102 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 220 0 0 {name=Mrn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 940 220 960 220 {lab=vss}
C {lab_pin.sym} 960 220 0 1 {name=l16 sig_type=std_logic lab=vss}
T {stacked pair at 2x} 990 212 0 0 0.15 0.15 {}
N 940 30 940 80 {lab=rst}
N 900 0 900 110 {lab=en}
N 940 140 940 190 {lab=rm}
N 940 -30 960 -30 {lab=vdd}
C {lab_pin.sym} 960 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 940 30 960 30 {lab=rst}
C {lab_pin.sym} 960 30 0 1 {name=l18 sig_type=std_logic lab=rst}
N 880 0 900 0 {lab=en}
C {lab_pin.sym} 880 0 0 0 {name=l19 sig_type=std_logic lab=en}
N 940 140 960 140 {lab=rm}
C {lab_pin.sym} 960 140 0 1 {name=l20 sig_type=std_logic lab=rm}
N 940 250 960 250 {lab=vss}
C {lab_pin.sym} 960 250 0 1 {name=l21 sig_type=std_logic lab=vss}
N 880 220 900 220 {lab=x}
C {lab_pin.sym} 880 220 0 0 {name=l22 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 0 0 0 {name=Mrp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1200 0 1220 0 {lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {parallel pull-up, as rp1} 1250 -8 0 0 0.15 0.15 {}
N 1200 -30 1220 -30 {lab=vdd}
C {lab_pin.sym} 1220 -30 0 1 {name=l24 sig_type=std_logic lab=vdd}
N 1200 30 1220 30 {lab=rst}
C {lab_pin.sym} 1220 30 0 1 {name=l25 sig_type=std_logic lab=rst}
N 1140 0 1160 0 {lab=x}
C {lab_pin.sym} 1140 0 0 0 {name=l26 sig_type=std_logic lab=x}
T {up flip-flop: ref sets, rst clears; au and bu are dynamic only while ref is high} 340 510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=Mup1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 600 440 600 {lab=vdd}
C {lab_pin.sym} 440 600 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {precharges au while ref is low} 470 592 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 710 0 0 {name=Mup2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 710 440 710 {lab=vdd}
C {lab_pin.sym} 440 710 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {in series with up1, same size} 470 702 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 820 0 0 {name=Mun1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 820 440 820 {lab=vss}
C {lab_pin.sym} 440 820 0 1 {name=l29 sig_type=std_logic lab=vss}
T {minimum, clears au} 470 812 0 0 0.15 0.15 {}
N 420 630 420 680 {lab=ua}
N 420 740 420 790 {lab=au}
N 380 710 380 820 {lab=rst}
N 420 570 440 570 {lab=vdd}
C {lab_pin.sym} 440 570 0 1 {name=l30 sig_type=std_logic lab=vdd}
N 420 630 440 630 {lab=ua}
C {lab_pin.sym} 440 630 0 1 {name=l31 sig_type=std_logic lab=ua}
N 360 600 380 600 {lab=ref}
C {lab_pin.sym} 360 600 0 0 {name=l32 sig_type=std_logic lab=ref}
N 420 740 440 740 {lab=au}
C {lab_pin.sym} 440 740 0 1 {name=l33 sig_type=std_logic lab=au}
N 360 710 380 710 {lab=rst}
C {lab_pin.sym} 360 710 0 0 {name=l34 sig_type=std_logic lab=rst}
N 420 850 440 850 {lab=vss}
C {lab_pin.sym} 440 850 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 600 0 0 {name=Mup3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 680 600 700 600 {lab=vdd}
C {lab_pin.sym} 700 600 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {pulls bu high through the reset} 730 592 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 710 0 0 {name=Mun2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 680 710 700 710 {lab=vss}
C {lab_pin.sym} 700 710 0 1 {name=l37 sig_type=std_logic lab=vss}
T {ref edge discharges bu} 730 702 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 820 0 0 {name=Mun3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 680 820 700 820 {lab=vss}
C {lab_pin.sym} 700 820 0 1 {name=l38 sig_type=std_logic lab=vss}
T {2x for the stack} 730 812 0 0 0.15 0.15 {}
N 680 630 680 680 {lab=bu}
N 680 740 680 790 {lab=um}
N 680 570 700 570 {lab=vdd}
C {lab_pin.sym} 700 570 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 680 630 700 630 {lab=bu}
C {lab_pin.sym} 700 630 0 1 {name=l40 sig_type=std_logic lab=bu}
N 620 600 640 600 {lab=au}
C {lab_pin.sym} 620 600 0 0 {name=l41 sig_type=std_logic lab=au}
N 680 740 700 740 {lab=um}
C {lab_pin.sym} 700 740 0 1 {name=l42 sig_type=std_logic lab=um}
N 620 710 640 710 {lab=ref}
C {lab_pin.sym} 620 710 0 0 {name=l43 sig_type=std_logic lab=ref}
N 680 850 700 850 {lab=vss}
C {lab_pin.sym} 700 850 0 1 {name=l44 sig_type=std_logic lab=vss}
N 620 820 640 820 {lab=au}
C {lab_pin.sym} 620 820 0 0 {name=l45 sig_type=std_logic lab=au}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 600 0 0 {name=Mupk l=0.5u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 940 600 960 600 {lab=vdd}
C {lab_pin.sym} 960 600 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {weak keeper, holds bu while ref is low} 990 592 0 0 0.15 0.15 {}
N 940 570 960 570 {lab=vdd}
C {lab_pin.sym} 960 570 0 1 {name=l47 sig_type=std_logic lab=vdd}
N 940 630 960 630 {lab=bu}
C {lab_pin.sym} 960 630 0 1 {name=l48 sig_type=std_logic lab=bu}
N 880 600 900 600 {lab=up}
C {lab_pin.sym} 880 600 0 0 {name=l49 sig_type=std_logic lab=up}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 600 0 0 {name=Mup4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1200 600 1220 600 {lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {drives the delay, nand3 and reset gates} 1250 592 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 710 0 0 {name=Mun4 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1200 710 1220 710 {lab=vss}
C {lab_pin.sym} 1220 710 0 1 {name=l51 sig_type=std_logic lab=vss}
T {half the pmos, minimum inverter ratio} 1250 702 0 0 0.15 0.15 {}
N 1200 630 1200 680 {lab=up}
N 1160 600 1160 710 {lab=bu}
N 1200 570 1220 570 {lab=vdd}
C {lab_pin.sym} 1220 570 0 1 {name=l52 sig_type=std_logic lab=vdd}
N 1200 630 1220 630 {lab=up}
C {lab_pin.sym} 1220 630 0 1 {name=l53 sig_type=std_logic lab=up}
N 1140 600 1160 600 {lab=bu}
C {lab_pin.sym} 1140 600 0 0 {name=l54 sig_type=std_logic lab=bu}
N 1200 740 1220 740 {lab=vss}
C {lab_pin.sym} 1220 740 0 1 {name=l55 sig_type=std_logic lab=vss}
T {dn flip-flop: fb sets, rst clears} 340 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=Mdp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 1200 440 1200 {lab=vdd}
C {lab_pin.sym} 440 1200 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {as the up flip-flop} 470 1192 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1310 0 0 {name=Mdp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 1310 440 1310 {lab=vdd}
C {lab_pin.sym} 440 1310 0 1 {name=l57 sig_type=std_logic lab=vdd}
T {as up2} 470 1302 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1420 0 0 {name=Mdn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 1420 440 1420 {lab=vss}
C {lab_pin.sym} 440 1420 0 1 {name=l58 sig_type=std_logic lab=vss}
T {as un1} 470 1412 0 0 0.15 0.15 {}
N 420 1230 420 1280 {lab=da}
N 420 1340 420 1390 {lab=ad}
N 380 1310 380 1420 {lab=rst}
N 420 1170 440 1170 {lab=vdd}
C {lab_pin.sym} 440 1170 0 1 {name=l59 sig_type=std_logic lab=vdd}
N 420 1230 440 1230 {lab=da}
C {lab_pin.sym} 440 1230 0 1 {name=l60 sig_type=std_logic lab=da}
N 360 1200 380 1200 {lab=fb}
C {lab_pin.sym} 360 1200 0 0 {name=l61 sig_type=std_logic lab=fb}
N 420 1340 440 1340 {lab=ad}
C {lab_pin.sym} 440 1340 0 1 {name=l62 sig_type=std_logic lab=ad}
N 360 1310 380 1310 {lab=rst}
C {lab_pin.sym} 360 1310 0 0 {name=l63 sig_type=std_logic lab=rst}
N 420 1450 440 1450 {lab=vss}
C {lab_pin.sym} 440 1450 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1200 0 0 {name=Mdp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 680 1200 700 1200 {lab=vdd}
C {lab_pin.sym} 700 1200 0 1 {name=l65 sig_type=std_logic lab=vdd}
T {as up3} 730 1192 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1310 0 0 {name=Mdn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 680 1310 700 1310 {lab=vss}
C {lab_pin.sym} 700 1310 0 1 {name=l66 sig_type=std_logic lab=vss}
T {as un2} 730 1302 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1420 0 0 {name=Mdn3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 680 1420 700 1420 {lab=vss}
C {lab_pin.sym} 700 1420 0 1 {name=l67 sig_type=std_logic lab=vss}
T {as un3} 730 1412 0 0 0.15 0.15 {}
N 680 1230 680 1280 {lab=bd}
N 680 1340 680 1390 {lab=dm}
N 680 1170 700 1170 {lab=vdd}
C {lab_pin.sym} 700 1170 0 1 {name=l68 sig_type=std_logic lab=vdd}
N 680 1230 700 1230 {lab=bd}
C {lab_pin.sym} 700 1230 0 1 {name=l69 sig_type=std_logic lab=bd}
N 620 1200 640 1200 {lab=ad}
C {lab_pin.sym} 620 1200 0 0 {name=l70 sig_type=std_logic lab=ad}
N 680 1340 700 1340 {lab=dm}
C {lab_pin.sym} 700 1340 0 1 {name=l71 sig_type=std_logic lab=dm}
N 620 1310 640 1310 {lab=fb}
C {lab_pin.sym} 620 1310 0 0 {name=l72 sig_type=std_logic lab=fb}
N 680 1450 700 1450 {lab=vss}
C {lab_pin.sym} 700 1450 0 1 {name=l73 sig_type=std_logic lab=vss}
N 620 1420 640 1420 {lab=ad}
C {lab_pin.sym} 620 1420 0 0 {name=l74 sig_type=std_logic lab=ad}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1200 0 0 {name=Mdpk l=0.5u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 940 1200 960 1200 {lab=vdd}
C {lab_pin.sym} 960 1200 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {weak keeper} 990 1192 0 0 0.15 0.15 {}
N 940 1170 960 1170 {lab=vdd}
C {lab_pin.sym} 960 1170 0 1 {name=l76 sig_type=std_logic lab=vdd}
N 940 1230 960 1230 {lab=bd}
C {lab_pin.sym} 960 1230 0 1 {name=l77 sig_type=std_logic lab=bd}
N 880 1200 900 1200 {lab=dn}
C {lab_pin.sym} 880 1200 0 0 {name=l78 sig_type=std_logic lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1200 0 0 {name=Mdp4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1200 1200 1220 1200 {lab=vdd}
C {lab_pin.sym} 1220 1200 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {as up4} 1250 1192 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1310 0 0 {name=Mdn4 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1200 1310 1220 1310 {lab=vss}
C {lab_pin.sym} 1220 1310 0 1 {name=l80 sig_type=std_logic lab=vss}
T {as un4} 1250 1302 0 0 0.15 0.15 {}
N 1200 1230 1200 1280 {lab=dn}
N 1160 1200 1160 1310 {lab=bd}
N 1200 1170 1220 1170 {lab=vdd}
C {lab_pin.sym} 1220 1170 0 1 {name=l81 sig_type=std_logic lab=vdd}
N 1200 1230 1220 1230 {lab=dn}
C {lab_pin.sym} 1220 1230 0 1 {name=l82 sig_type=std_logic lab=dn}
N 1140 1200 1160 1200 {lab=bd}
C {lab_pin.sym} 1140 1200 0 0 {name=l83 sig_type=std_logic lab=bd}
N 1200 1340 1220 1340 {lab=vss}
C {lab_pin.sym} 1220 1340 0 1 {name=l84 sig_type=std_logic lab=vss}
T {up zone delay: ux falls at the starved current, so upd rises about 1 ns after up (1.5 ns with wide)} 2340 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=Muzp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 0 2440 0 {lab=vdd}
C {lab_pin.sym} 2440 0 0 1 {name=l85 sig_type=std_logic lab=vdd}
T {fast recharge of ux when up falls} 2470 -8 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 110 0 0 {name=Muzn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 110 2440 110 {lab=vss}
C {lab_pin.sym} 2440 110 0 1 {name=l86 sig_type=std_logic lab=vss}
T {switch, well above the starved current} 2470 102 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 220 0 0 {name=Muz1 l=1u w=1.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 220 2440 220 {lab=vss}
C {lab_pin.sym} 2440 220 0 1 {name=l87 sig_type=std_logic lab=vss}
T {mirror of the bias diode, alone sets the wide zone} 2470 212 0 0 0.15 0.15 {}
N 2420 30 2420 80 {lab=ux}
N 2380 0 2380 110 {lab=up}
N 2420 140 2420 190 {lab=us}
N 2420 -30 2440 -30 {lab=vdd}
C {lab_pin.sym} 2440 -30 0 1 {name=l88 sig_type=std_logic lab=vdd}
N 2420 30 2440 30 {lab=ux}
C {lab_pin.sym} 2440 30 0 1 {name=l89 sig_type=std_logic lab=ux}
N 2360 0 2380 0 {lab=up}
C {lab_pin.sym} 2360 0 0 0 {name=l90 sig_type=std_logic lab=up}
N 2420 140 2440 140 {lab=us}
C {lab_pin.sym} 2440 140 0 1 {name=l91 sig_type=std_logic lab=us}
N 2420 250 2440 250 {lab=vss}
C {lab_pin.sym} 2440 250 0 1 {name=l92 sig_type=std_logic lab=vss}
N 2360 220 2380 220 {lab=vbn}
C {lab_pin.sym} 2360 220 0 0 {name=l93 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 0 0 0 {name=Muz2 l=1u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2680 0 2700 0 {lab=vss}
C {lab_pin.sym} 2700 0 0 1 {name=l94 sig_type=std_logic lab=vss}
T {adds current for the narrow zone} 2730 -8 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 110 0 0 {name=Muz3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2680 110 2700 110 {lab=vss}
C {lab_pin.sym} 2700 110 0 1 {name=l95 sig_type=std_logic lab=vss}
T {off while wide is high} 2730 102 0 0 0.15 0.15 {}
N 2680 30 2680 80 {lab=uw}
N 2680 -30 2700 -30 {lab=us}
C {lab_pin.sym} 2700 -30 0 1 {name=l96 sig_type=std_logic lab=us}
N 2680 30 2700 30 {lab=uw}
C {lab_pin.sym} 2700 30 0 1 {name=l97 sig_type=std_logic lab=uw}
N 2620 0 2640 0 {lab=vbn}
C {lab_pin.sym} 2620 0 0 0 {name=l98 sig_type=std_logic lab=vbn}
N 2680 140 2700 140 {lab=vss}
C {lab_pin.sym} 2700 140 0 1 {name=l99 sig_type=std_logic lab=vss}
N 2620 110 2640 110 {lab=widen}
C {lab_pin.sym} 2620 110 0 0 {name=l100 sig_type=std_logic lab=widen}
C {sg13g2_pr/cap_cmim.sym} 2940 0 0 0 {name=Cuzc model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
T {MIM timing cap, about 24 fF, tracks the bias far better than gate cap} 2990 -8 0 0 0.15 0.15 {}
N 2940 -30 2960 -30 {lab=ux}
C {lab_pin.sym} 2960 -30 0 1 {name=l101 sig_type=std_logic lab=ux}
N 2940 30 2960 30 {lab=vss}
C {lab_pin.sym} 2960 30 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 0 0 0 {name=Muzip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3200 0 3220 0 {lab=vdd}
C {lab_pin.sym} 3220 0 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {threshold near vdd/2} 3250 -8 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 110 0 0 {name=Muzin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3200 110 3220 110 {lab=vss}
C {lab_pin.sym} 3220 110 0 1 {name=l104 sig_type=std_logic lab=vss}
T {half the pmos} 3250 102 0 0 0.15 0.15 {}
N 3200 30 3200 80 {lab=upd}
N 3160 0 3160 110 {lab=ux}
N 3200 -30 3220 -30 {lab=vdd}
C {lab_pin.sym} 3220 -30 0 1 {name=l105 sig_type=std_logic lab=vdd}
N 3200 30 3220 30 {lab=upd}
C {lab_pin.sym} 3220 30 0 1 {name=l106 sig_type=std_logic lab=upd}
N 3140 0 3160 0 {lab=ux}
C {lab_pin.sym} 3140 0 0 0 {name=l107 sig_type=std_logic lab=ux}
N 3200 140 3220 140 {lab=vss}
C {lab_pin.sym} 3220 140 0 1 {name=l108 sig_type=std_logic lab=vss}
T {dn zone delay} 2340 510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=Mdzp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 600 2440 600 {lab=vdd}
C {lab_pin.sym} 2440 600 0 1 {name=l109 sig_type=std_logic lab=vdd}
T {as the up delay} 2470 592 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 710 0 0 {name=Mdzn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 710 2440 710 {lab=vss}
C {lab_pin.sym} 2440 710 0 1 {name=l110 sig_type=std_logic lab=vss}
T {as uzn} 2470 702 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 820 0 0 {name=Mdz1 l=1u w=1.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 820 2440 820 {lab=vss}
C {lab_pin.sym} 2440 820 0 1 {name=l111 sig_type=std_logic lab=vss}
T {as uz1} 2470 812 0 0 0.15 0.15 {}
N 2420 630 2420 680 {lab=dx}
N 2380 600 2380 710 {lab=dn}
N 2420 740 2420 790 {lab=ds}
N 2420 570 2440 570 {lab=vdd}
C {lab_pin.sym} 2440 570 0 1 {name=l112 sig_type=std_logic lab=vdd}
N 2420 630 2440 630 {lab=dx}
C {lab_pin.sym} 2440 630 0 1 {name=l113 sig_type=std_logic lab=dx}
N 2360 600 2380 600 {lab=dn}
C {lab_pin.sym} 2360 600 0 0 {name=l114 sig_type=std_logic lab=dn}
N 2420 740 2440 740 {lab=ds}
C {lab_pin.sym} 2440 740 0 1 {name=l115 sig_type=std_logic lab=ds}
N 2420 850 2440 850 {lab=vss}
C {lab_pin.sym} 2440 850 0 1 {name=l116 sig_type=std_logic lab=vss}
N 2360 820 2380 820 {lab=vbn}
C {lab_pin.sym} 2360 820 0 0 {name=l117 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 600 0 0 {name=Mdz2 l=1u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2680 600 2700 600 {lab=vss}
C {lab_pin.sym} 2700 600 0 1 {name=l118 sig_type=std_logic lab=vss}
T {as uz2} 2730 592 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 710 0 0 {name=Mdz3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2680 710 2700 710 {lab=vss}
C {lab_pin.sym} 2700 710 0 1 {name=l119 sig_type=std_logic lab=vss}
T {as uz3} 2730 702 0 0 0.15 0.15 {}
N 2680 630 2680 680 {lab=dw}
N 2680 570 2700 570 {lab=ds}
C {lab_pin.sym} 2700 570 0 1 {name=l120 sig_type=std_logic lab=ds}
N 2680 630 2700 630 {lab=dw}
C {lab_pin.sym} 2700 630 0 1 {name=l121 sig_type=std_logic lab=dw}
N 2620 600 2640 600 {lab=vbn}
C {lab_pin.sym} 2620 600 0 0 {name=l122 sig_type=std_logic lab=vbn}
N 2680 740 2700 740 {lab=vss}
C {lab_pin.sym} 2700 740 0 1 {name=l123 sig_type=std_logic lab=vss}
N 2620 710 2640 710 {lab=widen}
C {lab_pin.sym} 2620 710 0 0 {name=l124 sig_type=std_logic lab=widen}
C {sg13g2_pr/cap_cmim.sym} 2940 600 0 0 {name=Cdzc model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
T {as uzc} 2990 592 0 0 0.15 0.15 {}
N 2940 570 2960 570 {lab=dx}
C {lab_pin.sym} 2960 570 0 1 {name=l125 sig_type=std_logic lab=dx}
N 2940 630 2960 630 {lab=vss}
C {lab_pin.sym} 2960 630 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 600 0 0 {name=Mdzip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3200 600 3220 600 {lab=vdd}
C {lab_pin.sym} 3220 600 0 1 {name=l127 sig_type=std_logic lab=vdd}
T {as uzip} 3250 592 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 710 0 0 {name=Mdzin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3200 710 3220 710 {lab=vss}
C {lab_pin.sym} 3220 710 0 1 {name=l128 sig_type=std_logic lab=vss}
T {as uzin} 3250 702 0 0 0.15 0.15 {}
N 3200 630 3200 680 {lab=dnd}
N 3160 600 3160 710 {lab=dx}
N 3200 570 3220 570 {lab=vdd}
C {lab_pin.sym} 3220 570 0 1 {name=l129 sig_type=std_logic lab=vdd}
N 3200 630 3220 630 {lab=dnd}
C {lab_pin.sym} 3220 630 0 1 {name=l130 sig_type=std_logic lab=dnd}
N 3140 600 3160 600 {lab=dx}
C {lab_pin.sym} 3140 600 0 0 {name=l131 sig_type=std_logic lab=dx}
N 3200 740 3220 740 {lab=vss}
C {lab_pin.sym} 3220 740 0 1 {name=l132 sig_type=std_logic lab=vss}
T {wide inverter} 2340 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=Mwp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 1200 2440 1200 {lab=vdd}
C {lab_pin.sym} 2440 1200 0 1 {name=l133 sig_type=std_logic lab=vdd}
T {minimum, static} 2470 1192 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1310 0 0 {name=Mwn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 1310 2440 1310 {lab=vss}
C {lab_pin.sym} 2440 1310 0 1 {name=l134 sig_type=std_logic lab=vss}
T {minimum, static} 2470 1302 0 0 0.15 0.15 {}
N 2420 1230 2420 1280 {lab=widen}
N 2380 1200 2380 1310 {lab=wide}
N 2420 1170 2440 1170 {lab=vdd}
C {lab_pin.sym} 2440 1170 0 1 {name=l135 sig_type=std_logic lab=vdd}
N 2420 1230 2440 1230 {lab=widen}
C {lab_pin.sym} 2440 1230 0 1 {name=l136 sig_type=std_logic lab=widen}
N 2360 1200 2380 1200 {lab=wide}
C {lab_pin.sym} 2360 1200 0 0 {name=l137 sig_type=std_logic lab=wide}
N 2420 1340 2440 1340 {lab=vss}
C {lab_pin.sym} 2440 1340 0 1 {name=l138 sig_type=std_logic lab=vss}
T {pump gates: on once upd (dnd) is high, off when the other side arrives (x falls)} 4340 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 0 0 0 {name=Mgup1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4420 0 4440 0 {lab=vdd}
C {lab_pin.sym} 4440 0 0 1 {name=l139 sig_type=std_logic lab=vdd}
T {nand3} 4470 -8 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 110 0 0 {name=Mgun1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4420 110 4440 110 {lab=vss}
C {lab_pin.sym} 4440 110 0 1 {name=l140 sig_type=std_logic lab=vss}
T {stack of three at 3x} 4470 102 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 220 0 0 {name=Mgun2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4420 220 4440 220 {lab=vss}
C {lab_pin.sym} 4440 220 0 1 {name=l141 sig_type=std_logic lab=vss}
T {stack of three at 3x} 4470 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 330 0 0 {name=Mgun3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4420 330 4440 330 {lab=vss}
C {lab_pin.sym} 4440 330 0 1 {name=l142 sig_type=std_logic lab=vss}
T {stack of three at 3x} 4470 322 0 0 0.15 0.15 {}
N 4420 30 4420 80 {lab=upb}
N 4380 0 4380 110 {lab=up}
N 4420 140 4420 190 {lab=gu1}
N 4420 250 4420 300 {lab=gu2}
N 4420 -30 4440 -30 {lab=vdd}
C {lab_pin.sym} 4440 -30 0 1 {name=l143 sig_type=std_logic lab=vdd}
N 4420 30 4440 30 {lab=upb}
C {lab_pin.sym} 4440 30 0 1 {name=l144 sig_type=std_logic lab=upb}
N 4360 0 4380 0 {lab=up}
C {lab_pin.sym} 4360 0 0 0 {name=l145 sig_type=std_logic lab=up}
N 4420 140 4440 140 {lab=gu1}
C {lab_pin.sym} 4440 140 0 1 {name=l146 sig_type=std_logic lab=gu1}
N 4420 250 4440 250 {lab=gu2}
C {lab_pin.sym} 4440 250 0 1 {name=l147 sig_type=std_logic lab=gu2}
N 4360 220 4380 220 {lab=upd}
C {lab_pin.sym} 4360 220 0 0 {name=l148 sig_type=std_logic lab=upd}
N 4420 360 4440 360 {lab=vss}
C {lab_pin.sym} 4440 360 0 1 {name=l149 sig_type=std_logic lab=vss}
N 4360 330 4380 330 {lab=x}
C {lab_pin.sym} 4360 330 0 0 {name=l150 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 4660 0 0 0 {name=Mgup2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4680 0 4700 0 {lab=vdd}
C {lab_pin.sym} 4700 0 0 1 {name=l151 sig_type=std_logic lab=vdd}
T {parallel pull-up, 2:1 of a minimum nmos} 4730 -8 0 0 0.15 0.15 {}
N 4680 -30 4700 -30 {lab=vdd}
C {lab_pin.sym} 4700 -30 0 1 {name=l152 sig_type=std_logic lab=vdd}
N 4680 30 4700 30 {lab=upb}
C {lab_pin.sym} 4700 30 0 1 {name=l153 sig_type=std_logic lab=upb}
N 4620 0 4640 0 {lab=upd}
C {lab_pin.sym} 4620 0 0 0 {name=l154 sig_type=std_logic lab=upd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4920 0 0 0 {name=Mgup3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4940 0 4960 0 {lab=vdd}
C {lab_pin.sym} 4960 0 0 1 {name=l155 sig_type=std_logic lab=vdd}
T {parallel pull-up} 4990 -8 0 0 0.15 0.15 {}
N 4940 -30 4960 -30 {lab=vdd}
C {lab_pin.sym} 4960 -30 0 1 {name=l156 sig_type=std_logic lab=vdd}
N 4940 30 4960 30 {lab=upb}
C {lab_pin.sym} 4960 30 0 1 {name=l157 sig_type=std_logic lab=upb}
N 4880 0 4900 0 {lab=x}
C {lab_pin.sym} 4880 0 0 0 {name=l158 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 5180 0 0 0 {name=Mgdp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5200 0 5220 0 {lab=vdd}
C {lab_pin.sym} 5220 0 0 1 {name=l159 sig_type=std_logic lab=vdd}
T {nand3} 5250 -8 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5180 110 0 0 {name=Mgdn1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5200 110 5220 110 {lab=vss}
C {lab_pin.sym} 5220 110 0 1 {name=l160 sig_type=std_logic lab=vss}
T {stack of three at 3x} 5250 102 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5180 220 0 0 {name=Mgdn2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5200 220 5220 220 {lab=vss}
C {lab_pin.sym} 5220 220 0 1 {name=l161 sig_type=std_logic lab=vss}
T {stack of three at 3x} 5250 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5180 330 0 0 {name=Mgdn3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5200 330 5220 330 {lab=vss}
C {lab_pin.sym} 5220 330 0 1 {name=l162 sig_type=std_logic lab=vss}
T {stack of three at 3x} 5250 322 0 0 0.15 0.15 {}
N 5200 30 5200 80 {lab=dnb}
N 5160 0 5160 110 {lab=dn}
N 5200 140 5200 190 {lab=gd1}
N 5200 250 5200 300 {lab=gd2}
N 5200 -30 5220 -30 {lab=vdd}
C {lab_pin.sym} 5220 -30 0 1 {name=l163 sig_type=std_logic lab=vdd}
N 5200 30 5220 30 {lab=dnb}
C {lab_pin.sym} 5220 30 0 1 {name=l164 sig_type=std_logic lab=dnb}
N 5140 0 5160 0 {lab=dn}
C {lab_pin.sym} 5140 0 0 0 {name=l165 sig_type=std_logic lab=dn}
N 5200 140 5220 140 {lab=gd1}
C {lab_pin.sym} 5220 140 0 1 {name=l166 sig_type=std_logic lab=gd1}
N 5200 250 5220 250 {lab=gd2}
C {lab_pin.sym} 5220 250 0 1 {name=l167 sig_type=std_logic lab=gd2}
N 5140 220 5160 220 {lab=dnd}
C {lab_pin.sym} 5140 220 0 0 {name=l168 sig_type=std_logic lab=dnd}
N 5200 360 5220 360 {lab=vss}
C {lab_pin.sym} 5220 360 0 1 {name=l169 sig_type=std_logic lab=vss}
N 5140 330 5160 330 {lab=x}
C {lab_pin.sym} 5140 330 0 0 {name=l170 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 5440 0 0 0 {name=Mgdp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5460 0 5480 0 {lab=vdd}
C {lab_pin.sym} 5480 0 0 1 {name=l171 sig_type=std_logic lab=vdd}
T {parallel pull-up} 5510 -8 0 0 0.15 0.15 {}
N 5460 -30 5480 -30 {lab=vdd}
C {lab_pin.sym} 5480 -30 0 1 {name=l172 sig_type=std_logic lab=vdd}
N 5460 30 5480 30 {lab=dnb}
C {lab_pin.sym} 5480 30 0 1 {name=l173 sig_type=std_logic lab=dnb}
N 5400 0 5420 0 {lab=dnd}
C {lab_pin.sym} 5400 0 0 0 {name=l174 sig_type=std_logic lab=dnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 0 0 0 {name=Mgdp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5720 0 5740 0 {lab=vdd}
C {lab_pin.sym} 5740 0 0 1 {name=l175 sig_type=std_logic lab=vdd}
T {parallel pull-up} 5770 -8 0 0 0.15 0.15 {}
N 5720 -30 5740 -30 {lab=vdd}
C {lab_pin.sym} 5740 -30 0 1 {name=l176 sig_type=std_logic lab=vdd}
N 5720 30 5740 30 {lab=dnb}
C {lab_pin.sym} 5740 30 0 1 {name=l177 sig_type=std_logic lab=dnb}
N 5660 0 5680 0 {lab=x}
C {lab_pin.sym} 5660 0 0 0 {name=l178 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 5960 0 0 0 {name=Mgip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5980 0 6000 0 {lab=vdd}
C {lab_pin.sym} 6000 0 0 1 {name=l179 sig_type=std_logic lab=vdd}
T {dn switch needs a high gate} 6030 -8 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5960 110 0 0 {name=Mgin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5980 110 6000 110 {lab=vss}
C {lab_pin.sym} 6000 110 0 1 {name=l180 sig_type=std_logic lab=vss}
T {half the pmos} 6030 102 0 0 0.15 0.15 {}
N 5980 30 5980 80 {lab=dnp}
N 5940 0 5940 110 {lab=dnb}
N 5980 -30 6000 -30 {lab=vdd}
C {lab_pin.sym} 6000 -30 0 1 {name=l181 sig_type=std_logic lab=vdd}
N 5980 30 6000 30 {lab=dnp}
C {lab_pin.sym} 6000 30 0 1 {name=l182 sig_type=std_logic lab=dnp}
N 5920 0 5940 0 {lab=dnb}
C {lab_pin.sym} 5920 0 0 0 {name=l183 sig_type=std_logic lab=dnb}
N 5980 140 6000 140 {lab=vss}
C {lab_pin.sym} 6000 140 0 1 {name=l184 sig_type=std_logic lab=vss}
T {pump, 40 uA each way} 4340 610 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 700 0 0 {name=MM1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4420 700 4440 700 {lab=vdd}
C {lab_pin.sym} 4440 700 0 1 {name=l185 sig_type=std_logic lab=vdd}
T {40 uA, equal to the vbp diode} 4470 692 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 810 0 0 {name=MM2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4420 810 4440 810 {lab=vdd}
C {lab_pin.sym} 4440 810 0 1 {name=l186 sig_type=std_logic lab=vdd}
T {up switch} 4470 802 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 920 0 0 {name=MM4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4420 920 4440 920 {lab=vss}
C {lab_pin.sym} 4440 920 0 1 {name=l187 sig_type=std_logic lab=vss}
T {dn switch} 4470 912 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1030 0 0 {name=MM3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4420 1030 4440 1030 {lab=vss}
C {lab_pin.sym} 4440 1030 0 1 {name=l188 sig_type=std_logic lab=vss}
T {40 uA, equal to the vbn diode} 4470 1022 0 0 0.15 0.15 {}
N 4420 730 4420 780 {lab=pu}
N 4420 840 4420 890 {lab=vc}
N 4420 950 4420 1000 {lab=pd}
N 4420 670 4440 670 {lab=vdd}
C {lab_pin.sym} 4440 670 0 1 {name=l189 sig_type=std_logic lab=vdd}
N 4420 730 4440 730 {lab=pu}
C {lab_pin.sym} 4440 730 0 1 {name=l190 sig_type=std_logic lab=pu}
N 4360 700 4380 700 {lab=vbp}
C {lab_pin.sym} 4360 700 0 0 {name=l191 sig_type=std_logic lab=vbp}
N 4420 840 4440 840 {lab=vc}
C {lab_pin.sym} 4440 840 0 1 {name=l192 sig_type=std_logic lab=vc}
N 4360 810 4380 810 {lab=upb}
C {lab_pin.sym} 4360 810 0 0 {name=l193 sig_type=std_logic lab=upb}
N 4420 950 4440 950 {lab=pd}
C {lab_pin.sym} 4440 950 0 1 {name=l194 sig_type=std_logic lab=pd}
N 4360 920 4380 920 {lab=dnp}
C {lab_pin.sym} 4360 920 0 0 {name=l195 sig_type=std_logic lab=dnp}
N 4420 1060 4440 1060 {lab=vss}
C {lab_pin.sym} 4440 1060 0 1 {name=l196 sig_type=std_logic lab=vss}
N 4360 1030 4380 1030 {lab=vbn}
C {lab_pin.sym} 4360 1030 0 0 {name=l197 sig_type=std_logic lab=vbn}
T {slip flag: set by pump pulses wide enough to fire the latch, cleared by clr} 4340 1210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 1300 0 0 {name=Mfp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4420 1300 4440 1300 {lab=vdd}
C {lab_pin.sym} 4440 1300 0 1 {name=l198 sig_type=std_logic lab=vdd}
T {minimum nand, fired = up or dn pulse} 4470 1292 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1410 0 0 {name=Mfn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4420 1410 4440 1410 {lab=vss}
C {lab_pin.sym} 4440 1410 0 1 {name=l199 sig_type=std_logic lab=vss}
T {minimum, slip needs no speed} 4470 1402 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1520 0 0 {name=Mfn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4420 1520 4440 1520 {lab=vss}
C {lab_pin.sym} 4440 1520 0 1 {name=l200 sig_type=std_logic lab=vss}
T {minimum} 4470 1512 0 0 0.15 0.15 {}
N 4420 1330 4420 1380 {lab=fired}
N 4380 1300 4380 1410 {lab=upb}
N 4420 1440 4420 1490 {lab=fm}
N 4420 1270 4440 1270 {lab=vdd}
C {lab_pin.sym} 4440 1270 0 1 {name=l201 sig_type=std_logic lab=vdd}
N 4420 1330 4440 1330 {lab=fired}
C {lab_pin.sym} 4440 1330 0 1 {name=l202 sig_type=std_logic lab=fired}
N 4360 1300 4380 1300 {lab=upb}
C {lab_pin.sym} 4360 1300 0 0 {name=l203 sig_type=std_logic lab=upb}
N 4420 1440 4440 1440 {lab=fm}
C {lab_pin.sym} 4440 1440 0 1 {name=l204 sig_type=std_logic lab=fm}
N 4420 1550 4440 1550 {lab=vss}
C {lab_pin.sym} 4440 1550 0 1 {name=l205 sig_type=std_logic lab=vss}
N 4360 1520 4380 1520 {lab=dnb}
C {lab_pin.sym} 4360 1520 0 0 {name=l206 sig_type=std_logic lab=dnb}
C {sg13g2_pr/sg13_lv_pmos.sym} 4660 1300 0 0 {name=Mfp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4680 1300 4700 1300 {lab=vdd}
C {lab_pin.sym} 4700 1300 0 1 {name=l207 sig_type=std_logic lab=vdd}
T {minimum} 4730 1292 0 0 0.15 0.15 {}
N 4680 1270 4700 1270 {lab=vdd}
C {lab_pin.sym} 4700 1270 0 1 {name=l208 sig_type=std_logic lab=vdd}
N 4680 1330 4700 1330 {lab=fired}
C {lab_pin.sym} 4700 1330 0 1 {name=l209 sig_type=std_logic lab=fired}
N 4620 1300 4640 1300 {lab=dnb}
C {lab_pin.sym} 4620 1300 0 0 {name=l210 sig_type=std_logic lab=dnb}
C {sg13g2_pr/sg13_lv_pmos.sym} 4920 1300 0 0 {name=Msp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4940 1300 4960 1300 {lab=vdd}
C {lab_pin.sym} 4960 1300 0 1 {name=l211 sig_type=std_logic lab=vdd}
T {nor latch, static so slip holds} 4990 1292 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4920 1410 0 0 {name=Msp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4940 1410 4960 1410 {lab=vdd}
C {lab_pin.sym} 4960 1410 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {in series with sp1} 4990 1402 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4920 1520 0 0 {name=Msn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4940 1520 4960 1520 {lab=vss}
C {lab_pin.sym} 4960 1520 0 1 {name=l213 sig_type=std_logic lab=vss}
T {minimum} 4990 1512 0 0 0.15 0.15 {}
N 4940 1330 4940 1380 {lab=sa}
N 4940 1440 4940 1490 {lab=slipb}
N 4940 1270 4960 1270 {lab=vdd}
C {lab_pin.sym} 4960 1270 0 1 {name=l214 sig_type=std_logic lab=vdd}
N 4940 1330 4960 1330 {lab=sa}
C {lab_pin.sym} 4960 1330 0 1 {name=l215 sig_type=std_logic lab=sa}
N 4880 1300 4900 1300 {lab=fired}
C {lab_pin.sym} 4880 1300 0 0 {name=l216 sig_type=std_logic lab=fired}
N 4940 1440 4960 1440 {lab=slipb}
C {lab_pin.sym} 4960 1440 0 1 {name=l217 sig_type=std_logic lab=slipb}
N 4880 1410 4900 1410 {lab=slip}
C {lab_pin.sym} 4880 1410 0 0 {name=l218 sig_type=std_logic lab=slip}
N 4940 1550 4960 1550 {lab=vss}
C {lab_pin.sym} 4960 1550 0 1 {name=l219 sig_type=std_logic lab=vss}
N 4880 1520 4900 1520 {lab=fired}
C {lab_pin.sym} 4880 1520 0 0 {name=l220 sig_type=std_logic lab=fired}
C {sg13g2_pr/sg13_lv_nmos.sym} 5180 1300 0 0 {name=Msn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5200 1300 5220 1300 {lab=vss}
C {lab_pin.sym} 5220 1300 0 1 {name=l221 sig_type=std_logic lab=vss}
T {minimum} 5250 1292 0 0 0.15 0.15 {}
N 5200 1270 5220 1270 {lab=slipb}
C {lab_pin.sym} 5220 1270 0 1 {name=l222 sig_type=std_logic lab=slipb}
N 5200 1330 5220 1330 {lab=vss}
C {lab_pin.sym} 5220 1330 0 1 {name=l223 sig_type=std_logic lab=vss}
N 5140 1300 5160 1300 {lab=slip}
C {lab_pin.sym} 5140 1300 0 0 {name=l224 sig_type=std_logic lab=slip}
C {sg13g2_pr/sg13_lv_pmos.sym} 5440 1300 0 0 {name=Msp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5460 1300 5480 1300 {lab=vdd}
C {lab_pin.sym} 5480 1300 0 1 {name=l225 sig_type=std_logic lab=vdd}
T {nor, as sp1} 5510 1292 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5440 1410 0 0 {name=Msp4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5460 1410 5480 1410 {lab=vdd}
C {lab_pin.sym} 5480 1410 0 1 {name=l226 sig_type=std_logic lab=vdd}
T {in series with sp3} 5510 1402 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5440 1520 0 0 {name=Msn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5460 1520 5480 1520 {lab=vss}
C {lab_pin.sym} 5480 1520 0 1 {name=l227 sig_type=std_logic lab=vss}
T {clr wins over fired} 5510 1512 0 0 0.15 0.15 {}
N 5460 1330 5460 1380 {lab=sb}
N 5460 1440 5460 1490 {lab=slip}
N 5460 1270 5480 1270 {lab=vdd}
C {lab_pin.sym} 5480 1270 0 1 {name=l228 sig_type=std_logic lab=vdd}
N 5460 1330 5480 1330 {lab=sb}
C {lab_pin.sym} 5480 1330 0 1 {name=l229 sig_type=std_logic lab=sb}
N 5400 1300 5420 1300 {lab=clr}
C {lab_pin.sym} 5400 1300 0 0 {name=l230 sig_type=std_logic lab=clr}
N 5460 1440 5480 1440 {lab=slip}
C {lab_pin.sym} 5480 1440 0 1 {name=l231 sig_type=std_logic lab=slip}
N 5400 1410 5420 1410 {lab=slipb}
C {lab_pin.sym} 5400 1410 0 0 {name=l232 sig_type=std_logic lab=slipb}
N 5460 1550 5480 1550 {lab=vss}
C {lab_pin.sym} 5480 1550 0 1 {name=l233 sig_type=std_logic lab=vss}
N 5400 1520 5420 1520 {lab=clr}
C {lab_pin.sym} 5400 1520 0 0 {name=l234 sig_type=std_logic lab=clr}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 1300 0 0 {name=Msn4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5720 1300 5740 1300 {lab=vss}
C {lab_pin.sym} 5740 1300 0 1 {name=l235 sig_type=std_logic lab=vss}
T {minimum} 5770 1292 0 0 0.15 0.15 {}
N 5720 1270 5740 1270 {lab=slip}
C {lab_pin.sym} 5740 1270 0 1 {name=l236 sig_type=std_logic lab=slip}
N 5720 1330 5740 1330 {lab=vss}
C {lab_pin.sym} 5740 1330 0 1 {name=l237 sig_type=std_logic lab=vss}
N 5660 1300 5680 1300 {lab=slipb}
C {lab_pin.sym} 5660 1300 0 0 {name=l238 sig_type=std_logic lab=slipb}
