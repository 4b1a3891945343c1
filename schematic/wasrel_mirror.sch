v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=vbp}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=vbpc}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=t0}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=t1}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=t2}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=t3}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=t4}
C {opin.sym} -400 -260 0 0 {name=p8 lab=out}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=pd}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vss}
T {BASE AND BINARY LEGS} 0 -260 0 0 0.3 0.3 {}
T {every leg is one device of 0.5u/1u fingers, the same unit as the reference diode, so narrow-width effects cancel} 0 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MBASE l=1u w=30u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=n_base}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=vdd}
T {60 units, 30 uA} 60 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCBASE l=0.3u w=30u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=n_base}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=vbpc}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=out}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd}
T {cascode, short L for a small drain on out} 60 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=MLEG0 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -150 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 320 -120 0 0 {name=l11 lab=n_leg0}
C {lab_pin.sym} 320 -150 0 0 {name=l12 lab=vdd}
T {1 unit} 360 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MCLEG0 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=n_leg0}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=c_leg0}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=out}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MSEL0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l17 lab=c_leg0}
C {lab_pin.sym} 280 150 0 0 {name=l18 lab=t0}
C {lab_pin.sym} 320 180 0 0 {name=l19 lab=vbpc}
C {lab_pin.sym} 320 150 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MOFF0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=t0}
C {lab_pin.sym} 320 330 0 0 {name=l23 lab=c_leg0}
C {lab_pin.sym} 320 300 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MLEG1 l=1u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 580 -150 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 620 -120 0 0 {name=l27 lab=n_leg1}
C {lab_pin.sym} 620 -150 0 0 {name=l28 lab=vdd}
T {2 units} 660 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MCLEG1 l=0.3u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l29 lab=n_leg1}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=c_leg1}
C {lab_pin.sym} 620 30 0 0 {name=l31 lab=out}
C {lab_pin.sym} 620 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MSEL1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l33 lab=c_leg1}
C {lab_pin.sym} 580 150 0 0 {name=l34 lab=t1}
C {lab_pin.sym} 620 180 0 0 {name=l35 lab=vbpc}
C {lab_pin.sym} 620 150 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MOFF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=t1}
C {lab_pin.sym} 620 330 0 0 {name=l39 lab=c_leg1}
C {lab_pin.sym} 620 300 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=MLEG2 l=1u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 880 -150 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 920 -120 0 0 {name=l43 lab=n_leg2}
C {lab_pin.sym} 920 -150 0 0 {name=l44 lab=vdd}
T {4 units} 960 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MCLEG2 l=0.3u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l45 lab=n_leg2}
C {lab_pin.sym} 880 0 0 0 {name=l46 lab=c_leg2}
C {lab_pin.sym} 920 30 0 0 {name=l47 lab=out}
C {lab_pin.sym} 920 0 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MSEL2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l49 lab=c_leg2}
C {lab_pin.sym} 880 150 0 0 {name=l50 lab=t2}
C {lab_pin.sym} 920 180 0 0 {name=l51 lab=vbpc}
C {lab_pin.sym} 920 150 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MOFF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=l54 lab=t2}
C {lab_pin.sym} 920 330 0 0 {name=l55 lab=c_leg2}
C {lab_pin.sym} 920 300 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=MLEG3 l=1u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1180 -150 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 1220 -120 0 0 {name=l59 lab=n_leg3}
C {lab_pin.sym} 1220 -150 0 0 {name=l60 lab=vdd}
T {8 units} 1260 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MCLEG3 l=0.3u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l61 lab=n_leg3}
C {lab_pin.sym} 1180 0 0 0 {name=l62 lab=c_leg3}
C {lab_pin.sym} 1220 30 0 0 {name=l63 lab=out}
C {lab_pin.sym} 1220 0 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MSEL3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 0 {name=l65 lab=c_leg3}
C {lab_pin.sym} 1180 150 0 0 {name=l66 lab=t3}
C {lab_pin.sym} 1220 180 0 0 {name=l67 lab=vbpc}
C {lab_pin.sym} 1220 150 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MOFF3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l70 lab=t3}
C {lab_pin.sym} 1220 330 0 0 {name=l71 lab=c_leg3}
C {lab_pin.sym} 1220 300 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -150 0 0 {name=MLEG4 l=1u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1480 -150 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 1520 -120 0 0 {name=l75 lab=n_leg4}
C {lab_pin.sym} 1520 -150 0 0 {name=l76 lab=vdd}
T {16 units} 1560 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MCLEG4 l=0.3u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l77 lab=n_leg4}
C {lab_pin.sym} 1480 0 0 0 {name=l78 lab=c_leg4}
C {lab_pin.sym} 1520 30 0 0 {name=l79 lab=out}
C {lab_pin.sym} 1520 0 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=MSEL4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 120 0 0 {name=l81 lab=c_leg4}
C {lab_pin.sym} 1480 150 0 0 {name=l82 lab=t4}
C {lab_pin.sym} 1520 180 0 0 {name=l83 lab=vbpc}
C {lab_pin.sym} 1520 150 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MOFF4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1480 300 0 0 {name=l86 lab=t4}
C {lab_pin.sym} 1520 330 0 0 {name=l87 lab=c_leg4}
C {lab_pin.sym} 1520 300 0 0 {name=l88 lab=vdd}
T {LEG SELECT} 300 80 0 0 0.3 0.3 {}
T {a high trim bit passes vbpc to the leg's cascode gate, a low one pulls it to vdd; no switch sits in the output path} 300 400 0 0 0.2 0.2 {}
T {POWER-DOWN AND WIRE LOADS} 0 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MPDO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l100 lab=out}
C {lab_pin.sym} -20 600 0 0 {name=l101 lab=pd}
C {lab_pin.sym} 20 630 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l103 lab=vss}
T {minimum, holds out at vss in power-down} 60 585 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=CWOUT model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l104 lab=out}
C {lab_pin.sym} 400 630 0 0 {name=l105 lab=vss}
T {cascode drains joined over about 25 um} 460 585 0 0 0.2 0.2 {}
