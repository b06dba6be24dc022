v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_div2: master-slave CML divide-by-two} -200 -320 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=vbn}
C {ipin.sym} -200 -80 0 0 {name=p4 lab=vcm}
C {ipin.sym} -200 -40 0 0 {name=p5 lab=cp}
C {ipin.sym} -200 0 0 0 {name=p6 lab=cn}
C {opin.sym} -200 40 0 0 {name=p7 lab=qp}
C {opin.sym} -200 80 0 0 {name=p8 lab=qn}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Ccp
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -30 2 0 {name=l1 sig_type=std_logic lab=cp}
C {lab_pin.sym} 0 30 2 0 {name=l2 sig_type=std_logic lab=gp}
T {clock coupling, about 5x the two gates} -40 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=Ccn
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 -30 2 0 {name=l3 sig_type=std_logic lab=cn}
C {lab_pin.sym} 300 30 2 0 {name=l4 sig_type=std_logic lab=gn}
T {clock coupling} 260 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rbp
w=0.5e-6
l=38e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -30 2 0 {name=l5 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 600 30 2 0 {name=l6 sig_type=std_logic lab=gp}
T {20 kohm gate bias from vcm} 560 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=Rbn
w=0.5e-6
l=38e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 -30 2 0 {name=l7 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 900 30 2 0 {name=l8 sig_type=std_logic lab=gn}
T {20 kohm gate bias from vcm} 860 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MTM
l=0.5u
w=384u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 2 0 {name=l9 sig_type=std_logic lab=tm}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1220 30 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 2 0 {name=l12 sig_type=std_logic lab=vss}
T {tail, 96x the local diode: 1.55 mA at typ} 1160 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MCM1
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -30 2 0 {name=l13 sig_type=std_logic lab=sam}
C {lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1520 30 2 0 {name=l15 sig_type=std_logic lab=tm}
C {lab_pin.sym} 1520 0 2 0 {name=l16 sig_type=std_logic lab=vss}
T {clock pair, wide for headroom} 1460 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MCM2
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 2 0 {name=l17 sig_type=std_logic lab=shm}
C {lab_pin.sym} 1780 0 0 0 {name=l18 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1820 30 2 0 {name=l19 sig_type=std_logic lab=tm}
C {lab_pin.sym} 1820 0 2 0 {name=l20 sig_type=std_logic lab=vss}
T {clock pair} 1760 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MSM1
l=0.13u
w=40u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 2 0 {name=l21 sig_type=std_logic lab=mn}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=qn}
C {lab_pin.sym} 2120 30 2 0 {name=l23 sig_type=std_logic lab=sam}
C {lab_pin.sym} 2120 0 2 0 {name=l24 sig_type=std_logic lab=vss}
T {sense pair} 2060 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MSM2
l=0.13u
w=40u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -30 2 0 {name=l25 sig_type=std_logic lab=mp}
C {lab_pin.sym} 2380 0 0 0 {name=l26 sig_type=std_logic lab=qp}
C {lab_pin.sym} 2420 30 2 0 {name=l27 sig_type=std_logic lab=sam}
C {lab_pin.sym} 2420 0 2 0 {name=l28 sig_type=std_logic lab=vss}
T {sense pair} 2360 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MHM1
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 2 0 {name=l29 sig_type=std_logic lab=mp}
C {lab_pin.sym} -20 260 0 0 {name=l30 sig_type=std_logic lab=mn}
C {lab_pin.sym} 20 290 2 0 {name=l31 sig_type=std_logic lab=shm}
C {lab_pin.sym} 20 260 2 0 {name=l32 sig_type=std_logic lab=vss}
T {regeneration pair} -40 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=MHM2
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 230 2 0 {name=l33 sig_type=std_logic lab=mn}
C {lab_pin.sym} 280 260 0 0 {name=l34 sig_type=std_logic lab=mp}
C {lab_pin.sym} 320 290 2 0 {name=l35 sig_type=std_logic lab=shm}
C {lab_pin.sym} 320 260 2 0 {name=l36 sig_type=std_logic lab=vss}
T {regeneration pair} 260 320 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 260 0 0 {name=RLM1
w=2e-6
l=3.0e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 230 2 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 290 2 0 {name=l38 sig_type=std_logic lab=mp}
T {load, long enough that the hold pair keeps gm R above one with bcs passives} 560 320 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 260 0 0 {name=RLM2
w=2e-6
l=3.0e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 230 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 290 2 0 {name=l40 sig_type=std_logic lab=mn}
T {load} 860 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MTS
l=0.5u
w=384u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 230 2 0 {name=l41 sig_type=std_logic lab=ts}
C {lab_pin.sym} 1180 260 0 0 {name=l42 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1220 290 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 260 2 0 {name=l44 sig_type=std_logic lab=vss}
T {tail, as the master's} 1160 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=MCS1
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 230 2 0 {name=l45 sig_type=std_logic lab=sas}
C {lab_pin.sym} 1480 260 0 0 {name=l46 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 290 2 0 {name=l47 sig_type=std_logic lab=ts}
C {lab_pin.sym} 1520 260 2 0 {name=l48 sig_type=std_logic lab=vss}
T {clock pair, wide for headroom} 1460 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=MCS2
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 230 2 0 {name=l49 sig_type=std_logic lab=shs}
C {lab_pin.sym} 1780 260 0 0 {name=l50 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1820 290 2 0 {name=l51 sig_type=std_logic lab=ts}
C {lab_pin.sym} 1820 260 2 0 {name=l52 sig_type=std_logic lab=vss}
T {clock pair} 1760 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=MSS1
l=0.13u
w=40u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 230 2 0 {name=l53 sig_type=std_logic lab=qn}
C {lab_pin.sym} 2080 260 0 0 {name=l54 sig_type=std_logic lab=mp}
C {lab_pin.sym} 2120 290 2 0 {name=l55 sig_type=std_logic lab=sas}
C {lab_pin.sym} 2120 260 2 0 {name=l56 sig_type=std_logic lab=vss}
T {sense pair} 2060 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 260 0 0 {name=MSS2
l=0.13u
w=40u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 230 2 0 {name=l57 sig_type=std_logic lab=qp}
C {lab_pin.sym} 2380 260 0 0 {name=l58 sig_type=std_logic lab=mn}
C {lab_pin.sym} 2420 290 2 0 {name=l59 sig_type=std_logic lab=sas}
C {lab_pin.sym} 2420 260 2 0 {name=l60 sig_type=std_logic lab=vss}
T {sense pair} 2360 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MHS1
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 490 2 0 {name=l61 sig_type=std_logic lab=qp}
C {lab_pin.sym} -20 520 0 0 {name=l62 sig_type=std_logic lab=qn}
C {lab_pin.sym} 20 550 2 0 {name=l63 sig_type=std_logic lab=shs}
C {lab_pin.sym} 20 520 2 0 {name=l64 sig_type=std_logic lab=vss}
T {regeneration pair} -40 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=MHS2
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 490 2 0 {name=l65 sig_type=std_logic lab=qn}
C {lab_pin.sym} 280 520 0 0 {name=l66 sig_type=std_logic lab=qp}
C {lab_pin.sym} 320 550 2 0 {name=l67 sig_type=std_logic lab=shs}
C {lab_pin.sym} 320 520 2 0 {name=l68 sig_type=std_logic lab=vss}
T {regeneration pair} 260 580 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 520 0 0 {name=RLS1
w=2e-6
l=3.0e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 490 2 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 550 2 0 {name=l70 sig_type=std_logic lab=qp}
T {load, long enough that the hold pair keeps gm R above one with bcs passives} 560 580 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 520 0 0 {name=RLS2
w=2e-6
l=3.0e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 490 2 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 550 2 0 {name=l72 sig_type=std_logic lab=qn}
T {load} 860 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MB1
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 750 2 0 {name=lMB1d sig_type=std_logic lab=pd}
C {lab_pin.sym} -20 780 0 0 {name=lMB1g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 810 2 0 {name=lMB1s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 780 2 0 {name=lMB1b sig_type=std_logic lab=vss}
T {10 uA from vbn, a quarter of the reference diode} -40 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 780 0 0 {name=MB2
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 750 2 0 {name=lMB2d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 780 0 0 {name=lMB2g sig_type=std_logic lab=pd}
C {lab_pin.sym} 320 810 2 0 {name=lMB2s sig_type=std_logic lab=pd}
C {lab_pin.sym} 320 780 2 0 {name=lMB2b sig_type=std_logic lab=vdd}
T {pmos diode} 260 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 780 0 0 {name=MB3
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 750 2 0 {name=lMB3d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 780 0 0 {name=lMB3g sig_type=std_logic lab=pd}
C {lab_pin.sym} 620 810 2 0 {name=lMB3s sig_type=std_logic lab=nd}
C {lab_pin.sym} 620 780 2 0 {name=lMB3b sig_type=std_logic lab=vdd}
T {copy into the local diode} 560 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 780 0 0 {name=MB4
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 750 2 0 {name=lMB4d sig_type=std_logic lab=nd}
C {lab_pin.sym} 880 780 0 0 {name=lMB4g sig_type=std_logic lab=nd}
C {lab_pin.sym} 920 810 2 0 {name=lMB4s sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 780 2 0 {name=lMB4b sig_type=std_logic lab=vss}
T {local diode, 4x the reference's W/L so the tails need about 0.1 V} 860 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 780 0 0 {name=CB
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 750 2 0 {name=lCBp sig_type=std_logic lab=nd}
C {lab_pin.sym} 1200 810 2 0 {name=lCBn sig_type=std_logic lab=vss}
T {quiets nd against the tails' drain swing} 1160 840 0 0 0.15 0.15 {}
