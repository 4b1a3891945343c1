v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=iref}
C {opin.sym} -400 -380 0 0 {name=p2 lab=vbp}
C {opin.sym} -400 -360 0 0 {name=p3 lab=vbpc}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=pd}
C {opin.sym} -400 -320 0 0 {name=p5 lab=pdb}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vss}
T {REFERENCE} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MREF l=1u w=10u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=vdd}
T {20 mirror units of 0.5u/1u at 0.5 uA each; weak inversion keeps V_SG near 0.5 V at ss, -40 C} 60 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSER l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=pdb}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=iref}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {series NMOS, opens the pin in power-down; wide so it drops a few mV and leaves the SoC sink its 0.2 V} 60 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MCLP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l9 lab=iref}
C {lab_pin.sym} -20 150 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 20 180 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l12 lab=vss}
T {pin clamp: in power-down the SoC sink draws from vss and never pulls the pin below it} 60 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPUP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=pdb}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=vdd}
T {vbp to vdd in power-down, so every mirror device is off} 60 285 0 0 0.2 0.2 {}
T {CASCODE BIAS} 700 -260 0 0 0.3 0.3 {}
T {vbpc = V(vbr) - I R: a replica diode and a resistor, not stacked on the reference diode} 700 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -150 0 0 {name=MCPY l=1u w=5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -180 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 680 -150 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 720 -120 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 720 -150 0 0 {name=l20 lab=vdd}
T {copy of 10 units, 5 uA} 760 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MNDI l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 680 0 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 720 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l24 lab=vss}
T {NMOS diode for the cascode branch sink} 760 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 150 0 0 {name=MNCL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 120 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} 680 150 0 0 {name=l26 lab=pd}
C {lab_pin.sym} 720 180 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 720 150 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=MREP l=1u w=5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1180 -150 0 0 {name=l30 lab=vbr}
C {lab_pin.sym} 1220 -120 0 0 {name=l31 lab=vbr}
C {lab_pin.sym} 1220 -150 0 0 {name=l32 lab=vdd}
T {replica of the reference diode at the same current density, so vbr tracks vbp} 1260 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1220 0 0 0 {name=RCAS w=0.5e-6 l=6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l33 lab=vbr}
C {lab_pin.sym} 1220 30 0 0 {name=l34 lab=vbpc}
T {about 26 kOhm at 5 uA sets the mirror V_SD near 0.13 V} 1280 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MNSK l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 0 {name=l35 lab=vbpc}
C {lab_pin.sym} 1180 150 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 1220 180 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1220 150 0 0 {name=l38 lab=vss}
T {sink mirrored from the NMOS diode, 5 uA} 1260 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPUC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l40 lab=pdb}
C {lab_pin.sym} 1220 330 0 0 {name=l41 lab=vbpc}
C {lab_pin.sym} 1220 300 0 0 {name=l42 lab=vdd}
T {vbpc to vdd in power-down} 1260 285 0 0 0.2 0.2 {}
T {POWER-DOWN INVERTER} 0 450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 550 0 0 {name=MPDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} -20 550 0 0 {name=l44 lab=pd}
C {lab_pin.sym} 20 580 0 0 {name=l45 lab=pdb}
C {lab_pin.sym} 20 550 0 0 {name=l46 lab=vdd}
T {drives pdb to the comparators and the series NMOS} 60 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 670 0 0 {name=MPDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 640 0 0 {name=l47 lab=pdb}
C {lab_pin.sym} -20 670 0 0 {name=l48 lab=pd}
C {lab_pin.sym} 20 700 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 20 670 0 0 {name=l50 lab=vss}
T {WIRE LOADS} 700 450 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 700 550 0 0 {name=CWVBP model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 700 520 0 0 {name=l51 lab=vbp}
C {lab_pin.sym} 700 580 0 0 {name=l52 lab=vss}
T {vbp runs across both mirrors and comparators, about 100 um} 760 535 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 700 0 0 {name=CWVBPC model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 670 0 0 {name=l53 lab=vbpc}
C {lab_pin.sym} 700 730 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 550 0 0 {name=CWIREF model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 520 0 0 {name=l55 lab=iref}
C {lab_pin.sym} 1200 580 0 0 {name=l56 lab=vss}
