v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=inm}
C {opin.sym} -400 -360 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=vbp}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=pd}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=pdb}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=vss}
T {Not fired: d1 above d2, x low, y high, out low.} -400 -500 0 0 0.25 0.25 {}
T {FIRST STAGE} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MT l=0.5u w=24u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=vdd}
T {tail, about 36 uA from vbp; L=0.5u gives three times the current per gate area of the L=1u diode, about 0.1 pF on vbp} 60 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.25u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=d1}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=tail}
T {input pair in its own n-well; wide and L=0.25u for a V_SG near 0.55 V at ss, 1.08 V, -40 C} 60 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=M2 l=0.25u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l9 lab=tail}
C {lab_pin.sym} -20 150 0 0 {name=l10 lab=inm}
C {lab_pin.sym} 20 180 0 0 {name=l11 lab=d2}
C {lab_pin.sym} 20 150 0 0 {name=l12 lab=tail}
T {matched to M1} 60 135 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 20 300 0 0 {name=R1 w=0.5e-6 l=9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=d1}
C {lab_pin.sym} 20 330 0 0 {name=l14 lab=vss}
T {resistor load, about 27 kOhm; it has no threshold to mismatch, which keeps the offset near 3 mV sigma} 80 285 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 20 450 0 0 {name=R2 w=0.5e-6 l=9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 420 0 0 {name=l15 lab=d2}
C {lab_pin.sym} 20 480 0 0 {name=l16 lab=vss}
T {matched to R1} 80 435 0 0 0.2 0.2 {}
T {SECOND STAGE} 900 -260 0 0 0.3 0.3 {}
T {NMOS common-source stage, push-pull: it balances at d1 = d2 whatever the level of d1, so the resistors' spread moves no threshold} 900 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=M5 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 0 {name=l17 lab=x}
C {lab_pin.sym} 880 -150 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 920 -120 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 920 -150 0 0 {name=l20 lab=vss}
T {pulls x down while not fired} 960 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M7 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l21 lab=m}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=d2}
C {lab_pin.sym} 920 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l24 lab=vss}
T {matched to M5, feeds the PMOS mirror from the reference side} 960 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 150 0 0 {name=M8 l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 880 150 0 0 {name=l26 lab=m}
C {lab_pin.sym} 920 180 0 0 {name=l27 lab=m}
C {lab_pin.sym} 920 150 0 0 {name=l28 lab=vdd}
T {mirror diode} 960 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=M6 l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=l30 lab=m}
C {lab_pin.sym} 920 330 0 0 {name=l31 lab=x}
C {lab_pin.sym} 920 300 0 0 {name=l32 lab=vdd}
T {pulls x up once d2 passes d1 (fired)} 960 285 0 0 0.2 0.2 {}
T {OUTPUT} 1800 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -150 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1780 -150 0 0 {name=l34 lab=x}
C {lab_pin.sym} 1820 -120 0 0 {name=l35 lab=y}
C {lab_pin.sym} 1820 -150 0 0 {name=l36 lab=vdd}
T {small, so x carries little load} 1860 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l37 lab=y}
C {lab_pin.sym} 1780 0 0 0 {name=l38 lab=x}
C {lab_pin.sym} 1820 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 150 0 0 {name=MI2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 120 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1780 150 0 0 {name=l42 lab=y}
C {lab_pin.sym} 1820 180 0 0 {name=l43 lab=out}
C {lab_pin.sym} 1820 150 0 0 {name=l44 lab=vdd}
T {drives one latch input} 1860 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l45 lab=out}
C {lab_pin.sym} 1780 300 0 0 {name=l46 lab=y}
C {lab_pin.sym} 1820 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l48 lab=vss}
T {POWER-DOWN} 0 600 0 0 0.3 0.3 {}
T {With the tail off the resistors take d1 and d2 to vss with no current. x and m are clamped at their not-fired levels. On release the pair steers the tail into d1 while the ramp sits at 0 V, so d2, the only drive of the pull-up, stays low and x cannot be pulled toward fired.} 0 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l49 lab=x}
C {lab_pin.sym} -20 750 0 0 {name=l50 lab=pd}
C {lab_pin.sym} 20 780 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 750 0 0 {name=l52 lab=vss}
T {x to vss, not fired; M6 is off, so no current flows} 60 735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MC2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l54 lab=pdb}
C {lab_pin.sym} 20 930 0 0 {name=l55 lab=m}
C {lab_pin.sym} 20 900 0 0 {name=l56 lab=vdd}
T {m to vdd, holds M6 off; M7 is off with d2 at vss} 60 885 0 0 0.2 0.2 {}
T {WIRE LOADS} 900 600 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 900 750 0 0 {name=CWTAIL model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 900 720 0 0 {name=l57 lab=tail}
C {lab_pin.sym} 900 780 0 0 {name=l58 lab=vss}
T {tail and pair sources, shared n-well} 960 735 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 900 0 0 {name=CWD1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l59 lab=d1}
C {lab_pin.sym} 900 930 0 0 {name=l60 lab=vss}
T {wire load estimate} 960 885 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1050 0 0 {name=CWD2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1020 0 0 {name=l61 lab=d2}
C {lab_pin.sym} 900 1080 0 0 {name=l62 lab=vss}
T {wire load estimate} 960 1035 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1200 0 0 {name=CWM model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l63 lab=m}
C {lab_pin.sym} 900 1230 0 0 {name=l64 lab=vss}
T {wire load estimate} 960 1185 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1350 0 0 {name=CWX model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1320 0 0 {name=l65 lab=x}
C {lab_pin.sym} 900 1380 0 0 {name=l66 lab=vss}
T {wire load estimate} 960 1335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1500 0 0 {name=CWOUT model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1470 0 0 {name=l67 lab=out}
C {lab_pin.sym} 900 1530 0 0 {name=l68 lab=vss}
T {wire load estimate} 960 1485 0 0 0.2 0.2 {}
