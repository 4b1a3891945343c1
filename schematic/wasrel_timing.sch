v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {RAMP A} 0 -260 0 0 0.3 0.3 {}
T {RAMP B} 700 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=ia}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=ib}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=ramp_a}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=ramp_b}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=g_a}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=r_a}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=g_b}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=r_b}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MCHA l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=l1 lab=ia}
C {lab_pin.sym} -20 -160 0 0 {name=l2 lab=g_a}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=ramp_a}
C {lab_pin.sym} 20 -160 0 0 {name=l4 lab=ia}
T {charge switch, bulk at source; small so its gate edge couples little into the ramp} 60 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MDSA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=ia}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=ia}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=dis_a}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {discharge diode; parks ia a little above the switch's V_on, which cancels the gate kick} 60 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MSWA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l9 lab=dis_a}
C {lab_pin.sym} -20 120 0 0 {name=l10 lab=g_a}
C {lab_pin.sym} 20 150 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l12 lab=vss}
T {discharge switch, drop under 40 mV} 60 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MRSA l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l13 lab=ramp_a}
C {lab_pin.sym} -20 240 0 0 {name=l14 lab=r_a}
C {lab_pin.sym} 20 270 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l16 lab=vss}
T {reset, time constant under 1 ns on the ramp} 60 225 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 380 0 0 {name=CRA model=cap_cmim w=23.4u l=23.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 350 0 0 {name=l17 lab=ramp_a}
C {lab_pin.sym} 0 410 0 0 {name=l18 lab=vss}
T {ramp capacitor, 0.82 pF: (10.42 ns - 1.26 ns loop delay at tt) x 38 uA / 0.4 V, less 40 fF of ramp-node parasitics} 60 365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=CWIA model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l19 lab=ia}
C {lab_pin.sym} 0 530 0 0 {name=l20 lab=vss}
T {wire load estimate, mirror to switch} 60 485 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CWRA model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l21 lab=ramp_a}
C {lab_pin.sym} 0 630 0 0 {name=l22 lab=vss}
T {wire load estimate, ramp to comparator} 60 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -160 0 0 {name=MCHB l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -190 0 0 {name=l31 lab=ib}
C {lab_pin.sym} 680 -160 0 0 {name=l32 lab=g_b}
C {lab_pin.sym} 720 -130 0 0 {name=l33 lab=ramp_b}
C {lab_pin.sym} 720 -160 0 0 {name=l34 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MDSB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l35 lab=ib}
C {lab_pin.sym} 680 0 0 0 {name=l36 lab=ib}
C {lab_pin.sym} 720 30 0 0 {name=l37 lab=dis_b}
C {lab_pin.sym} 720 0 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=MSWB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 90 0 0 {name=l39 lab=dis_b}
C {lab_pin.sym} 680 120 0 0 {name=l40 lab=g_b}
C {lab_pin.sym} 720 150 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 720 120 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 240 0 0 {name=MRSB l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 210 0 0 {name=l43 lab=ramp_b}
C {lab_pin.sym} 680 240 0 0 {name=l44 lab=r_b}
C {lab_pin.sym} 720 270 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 720 240 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 380 0 0 {name=CRB model=cap_cmim w=23.4u l=23.4u m=1 spiceprefix=X}
C {lab_pin.sym} 700 350 0 0 {name=l47 lab=ramp_b}
C {lab_pin.sym} 700 410 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 500 0 0 {name=CWIB model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 700 470 0 0 {name=l49 lab=ib}
C {lab_pin.sym} 700 530 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 600 0 0 {name=CWRB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l51 lab=ramp_b}
C {lab_pin.sym} 700 630 0 0 {name=l52 lab=vss}
