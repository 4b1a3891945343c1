v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=s}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=r}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=pd}
C {opin.sym} -400 -340 0 0 {name=p4 lab=q}
C {opin.sym} -400 -320 0 0 {name=p5 lab=g_a}
C {opin.sym} -400 -300 0 0 {name=p6 lab=r_a}
C {opin.sym} -400 -280 0 0 {name=p7 lab=g_b}
C {opin.sym} -400 -260 0 0 {name=p8 lab=r_b}
C {opin.sym} -400 -255 0 0 {name=p11 lab=gab}
C {opin.sym} -400 -245 0 0 {name=p12 lab=gbb}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=vss}
T {LATCH} 0 -260 0 0 0.3 0.3 {}
T {Q = NOR(R, QB, PD): pd forces Q low; the late input (QB) sits next to the output in both stacks} 0 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MQP3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=q_p1}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=vdd}
T {three in series, sized for the Q rise on the period path} 60 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MQP2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=q_p1}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=r}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=q_p2}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MQP1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l9 lab=q_p2}
C {lab_pin.sym} -20 150 0 0 {name=l10 lab=qb}
C {lab_pin.sym} 20 180 0 0 {name=l11 lab=q}
C {lab_pin.sym} 20 150 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MQN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=q}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=r}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=vss}
T {one quarter of the stack width, balances rise and fall} 60 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MQN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l17 lab=q}
C {lab_pin.sym} -20 420 0 0 {name=l18 lab=qb}
C {lab_pin.sym} 20 450 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 420 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=MQN3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l21 lab=q}
C {lab_pin.sym} -20 540 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 20 570 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 540 0 0 {name=l24 lab=vss}
T {QB = NOR(S, Q, 0): the third input is tied off, so both halves carry the same load} 500 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -150 0 0 {name=MQBP3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 480 -150 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 520 -120 0 0 {name=l27 lab=qb_p1}
C {lab_pin.sym} 520 -150 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MQBP2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l29 lab=qb_p1}
C {lab_pin.sym} 480 0 0 0 {name=l30 lab=s}
C {lab_pin.sym} 520 30 0 0 {name=l31 lab=qb_p2}
C {lab_pin.sym} 520 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 150 0 0 {name=MQBP1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 0 {name=l33 lab=qb_p2}
C {lab_pin.sym} 480 150 0 0 {name=l34 lab=q}
C {lab_pin.sym} 520 180 0 0 {name=l35 lab=qb}
C {lab_pin.sym} 520 150 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MQBN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 480 300 0 0 {name=l38 lab=s}
C {lab_pin.sym} 520 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 520 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 420 0 0 {name=MQBN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 390 0 0 {name=l41 lab=qb}
C {lab_pin.sym} 480 420 0 0 {name=l42 lab=q}
C {lab_pin.sym} 520 450 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 520 420 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 540 0 0 {name=MQBN3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 510 0 0 {name=l45 lab=qb}
C {lab_pin.sym} 480 540 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 520 570 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 520 540 0 0 {name=l48 lab=vss}
T {INPUT INVERTERS AND PD} 1000 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -150 0 0 {name=MIPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 980 -150 0 0 {name=l50 lab=pd}
C {lab_pin.sym} 1020 -120 0 0 {name=l51 lab=pdb}
C {lab_pin.sym} 1020 -150 0 0 {name=l52 lab=vdd}
T {static, minimum} 1060 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -30 0 0 {name=MIPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -60 0 0 {name=l53 lab=pdb}
C {lab_pin.sym} 980 -30 0 0 {name=l54 lab=pd}
C {lab_pin.sym} 1020 0 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1020 -30 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=MIRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 980 100 0 0 {name=l58 lab=r}
C {lab_pin.sym} 1020 130 0 0 {name=l59 lab=rn}
C {lab_pin.sym} 1020 100 0 0 {name=l60 lab=vdd}
T {rn and sn only gate the early reset release, off the period path} 1060 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=MIRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 0 {name=l61 lab=rn}
C {lab_pin.sym} 980 220 0 0 {name=l62 lab=r}
C {lab_pin.sym} 1020 250 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1020 220 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 350 0 0 {name=MISP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 320 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 980 350 0 0 {name=l66 lab=s}
C {lab_pin.sym} 1020 380 0 0 {name=l67 lab=sn}
C {lab_pin.sym} 1020 350 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 470 0 0 {name=MISN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 440 0 0 {name=l69 lab=sn}
C {lab_pin.sym} 980 470 0 0 {name=l70 lab=s}
C {lab_pin.sym} 1020 500 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1020 470 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MDQP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 980 600 0 0 {name=l74 lab=qb}
C {lab_pin.sym} 1020 630 0 0 {name=l75 lab=qb_dummy}
C {lab_pin.sym} 1020 600 0 0 {name=l76 lab=vdd}
T {dummy load on QB, equal to the clk_raw buffer input on Q, keeps the duty cycle even} 1060 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 720 0 0 {name=MDQN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 690 0 0 {name=l77 lab=qb_dummy}
C {lab_pin.sym} 980 720 0 0 {name=l78 lab=qb}
C {lab_pin.sym} 1020 750 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1020 720 0 0 {name=l80 lab=vss}
T {PHASES OF RAMP A} 0 900 0 0 0.3 0.3 {}
T {r_a = NOT(Q.PDB + GAB + S.RN): set only once g_a is high, released as soon as S fires (ramp b at vref) or at pd release} 0 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MRAP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=q}
C {lab_pin.sym} 20 1030 0 0 {name=l83 lab=ra_p1}
C {lab_pin.sym} 20 1000 0 0 {name=l84 lab=vdd}
T {three levels; the reset set is off the period path} 60 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MRAP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 180 1000 0 0 {name=l86 lab=pdb}
C {lab_pin.sym} 220 1030 0 0 {name=l87 lab=ra_p1}
C {lab_pin.sym} 220 1000 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1150 0 0 {name=MRAP3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1120 0 0 {name=l89 lab=ra_p1}
C {lab_pin.sym} -20 1150 0 0 {name=l90 lab=gab}
C {lab_pin.sym} 20 1180 0 0 {name=l91 lab=ra_p2}
C {lab_pin.sym} 20 1150 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MRAP4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l93 lab=ra_p2}
C {lab_pin.sym} -20 1300 0 0 {name=l94 lab=s}
C {lab_pin.sym} 20 1330 0 0 {name=l95 lab=r_a}
C {lab_pin.sym} 20 1300 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=MRAP5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l97 lab=ra_p2}
C {lab_pin.sym} 180 1300 0 0 {name=l98 lab=rn}
C {lab_pin.sym} 220 1330 0 0 {name=l99 lab=r_a}
C {lab_pin.sym} 220 1300 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1450 0 0 {name=MRAN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1420 0 0 {name=l101 lab=r_a}
C {lab_pin.sym} -20 1450 0 0 {name=l102 lab=q}
C {lab_pin.sym} 20 1480 0 0 {name=l103 lab=ra_n1}
C {lab_pin.sym} 20 1450 0 0 {name=l104 lab=vss}
T {S.RN branch drops r_a fast, which starts the release ahead of the Q edge} 60 1435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1570 0 0 {name=MRAN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1540 0 0 {name=l105 lab=ra_n1}
C {lab_pin.sym} -20 1570 0 0 {name=l106 lab=pdb}
C {lab_pin.sym} 20 1600 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 20 1570 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1450 0 0 {name=MRAN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1420 0 0 {name=l109 lab=r_a}
C {lab_pin.sym} 180 1450 0 0 {name=l110 lab=gab}
C {lab_pin.sym} 220 1480 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 220 1450 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1450 0 0 {name=MRAN4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1420 0 0 {name=l113 lab=r_a}
C {lab_pin.sym} 380 1450 0 0 {name=l114 lab=s}
C {lab_pin.sym} 420 1480 0 0 {name=l115 lab=ra_n2}
C {lab_pin.sym} 420 1450 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1570 0 0 {name=MRAN5 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1540 0 0 {name=l117 lab=ra_n2}
C {lab_pin.sym} 380 1570 0 0 {name=l118 lab=rn}
C {lab_pin.sym} 420 1600 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 420 1570 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1000 0 0 {name=MRAIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 970 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 680 1000 0 0 {name=l122 lab=r_a}
C {lab_pin.sym} 720 1030 0 0 {name=l123 lab=rab}
C {lab_pin.sym} 720 1000 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1120 0 0 {name=MRAIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1090 0 0 {name=l125 lab=rab}
C {lab_pin.sym} 680 1120 0 0 {name=l126 lab=r_a}
C {lab_pin.sym} 720 1150 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 720 1120 0 0 {name=l128 lab=vss}
T {g_a = NOT[(Q + S.RN) . RAB . PDB]: S starts ramp a one gate after comparator b fires, without waiting for Q, and never while R is also high; the switch still closes only after r_a has fallen} 1000 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MGAP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l129 lab=ga_p1}
C {lab_pin.sym} 980 1000 0 0 {name=l130 lab=q}
C {lab_pin.sym} 1020 1030 0 0 {name=l131 lab=g_a}
C {lab_pin.sym} 1020 1000 0 0 {name=l132 lab=vdd}
T {pull-ups open the switch once Q is low and the early start has ended} 1060 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MGAP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l134 lab=pdb}
C {lab_pin.sym} 1220 1030 0 0 {name=l135 lab=g_a}
C {lab_pin.sym} 1220 1000 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=MGAP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1380 1000 0 0 {name=l138 lab=rab}
C {lab_pin.sym} 1420 1030 0 0 {name=l139 lab=g_a}
C {lab_pin.sym} 1420 1000 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1150 0 0 {name=MGAN1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1120 0 0 {name=l141 lab=g_a}
C {lab_pin.sym} 980 1150 0 0 {name=l142 lab=q}
C {lab_pin.sym} 1020 1180 0 0 {name=l143 lab=ga_n1}
C {lab_pin.sym} 1020 1150 0 0 {name=l144 lab=vss}
T {three in series; the g_a fall closes the charge switch, so it must be sharp} 1060 1135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1270 0 0 {name=MGAN2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1240 0 0 {name=l145 lab=ga_n1}
C {lab_pin.sym} 980 1270 0 0 {name=l146 lab=rab}
C {lab_pin.sym} 1020 1300 0 0 {name=l147 lab=ga_n2}
C {lab_pin.sym} 1020 1270 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1390 0 0 {name=MGAN3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1360 0 0 {name=l149 lab=ga_n2}
C {lab_pin.sym} 980 1390 0 0 {name=l150 lab=pdb}
C {lab_pin.sym} 1020 1420 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1020 1390 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1000 0 0 {name=MGAIP l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 970 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1680 1000 0 0 {name=l154 lab=g_a}
C {lab_pin.sym} 1720 1030 0 0 {name=l155 lab=gab}
C {lab_pin.sym} 1720 1000 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1120 0 0 {name=MGAIN l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1090 0 0 {name=l157 lab=gab}
C {lab_pin.sym} 1680 1120 0 0 {name=l158 lab=g_a}
C {lab_pin.sym} 1720 1150 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1720 1120 0 0 {name=l160 lab=vss}
T {PHASES OF RAMP B} 0 1800 0 0 0.3 0.3 {}
T {the same gates with QB, R and SN, so both half periods see equal delays} 0 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MRBP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} -20 1900 0 0 {name=l162 lab=qb}
C {lab_pin.sym} 20 1930 0 0 {name=l163 lab=rb_p1}
C {lab_pin.sym} 20 1900 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1900 0 0 {name=MRBP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1870 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 180 1900 0 0 {name=l166 lab=pdb}
C {lab_pin.sym} 220 1930 0 0 {name=l167 lab=rb_p1}
C {lab_pin.sym} 220 1900 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2050 0 0 {name=MRBP3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2020 0 0 {name=l169 lab=rb_p1}
C {lab_pin.sym} -20 2050 0 0 {name=l170 lab=gbb}
C {lab_pin.sym} 20 2080 0 0 {name=l171 lab=rb_p2}
C {lab_pin.sym} 20 2050 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MRBP4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l173 lab=rb_p2}
C {lab_pin.sym} -20 2200 0 0 {name=l174 lab=r}
C {lab_pin.sym} 20 2230 0 0 {name=l175 lab=r_b}
C {lab_pin.sym} 20 2200 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2200 0 0 {name=MRBP5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2170 0 0 {name=l177 lab=rb_p2}
C {lab_pin.sym} 180 2200 0 0 {name=l178 lab=sn}
C {lab_pin.sym} 220 2230 0 0 {name=l179 lab=r_b}
C {lab_pin.sym} 220 2200 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2350 0 0 {name=MRBN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2320 0 0 {name=l181 lab=r_b}
C {lab_pin.sym} -20 2350 0 0 {name=l182 lab=qb}
C {lab_pin.sym} 20 2380 0 0 {name=l183 lab=rb_n1}
C {lab_pin.sym} 20 2350 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2470 0 0 {name=MRBN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2440 0 0 {name=l185 lab=rb_n1}
C {lab_pin.sym} -20 2470 0 0 {name=l186 lab=pdb}
C {lab_pin.sym} 20 2500 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 20 2470 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2350 0 0 {name=MRBN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2320 0 0 {name=l189 lab=r_b}
C {lab_pin.sym} 180 2350 0 0 {name=l190 lab=gbb}
C {lab_pin.sym} 220 2380 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 220 2350 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2350 0 0 {name=MRBN4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2320 0 0 {name=l193 lab=r_b}
C {lab_pin.sym} 380 2350 0 0 {name=l194 lab=r}
C {lab_pin.sym} 420 2380 0 0 {name=l195 lab=rb_n2}
C {lab_pin.sym} 420 2350 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2470 0 0 {name=MRBN5 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2440 0 0 {name=l197 lab=rb_n2}
C {lab_pin.sym} 380 2470 0 0 {name=l198 lab=sn}
C {lab_pin.sym} 420 2500 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 420 2470 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1900 0 0 {name=MRBIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1870 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 680 1900 0 0 {name=l202 lab=r_b}
C {lab_pin.sym} 720 1930 0 0 {name=l203 lab=rbb}
C {lab_pin.sym} 720 1900 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2020 0 0 {name=MRBIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1990 0 0 {name=l205 lab=rbb}
C {lab_pin.sym} 680 2020 0 0 {name=l206 lab=r_b}
C {lab_pin.sym} 720 2050 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 720 2020 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1900 0 0 {name=MGBP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1870 0 0 {name=l209 lab=gb_p1}
C {lab_pin.sym} 980 1900 0 0 {name=l210 lab=qb}
C {lab_pin.sym} 1020 1930 0 0 {name=l211 lab=g_b}
C {lab_pin.sym} 1020 1900 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1900 0 0 {name=MGBP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 1180 1900 0 0 {name=l214 lab=pdb}
C {lab_pin.sym} 1220 1930 0 0 {name=l215 lab=g_b}
C {lab_pin.sym} 1220 1900 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1900 0 0 {name=MGBP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1870 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 1380 1900 0 0 {name=l218 lab=rbb}
C {lab_pin.sym} 1420 1930 0 0 {name=l219 lab=g_b}
C {lab_pin.sym} 1420 1900 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2050 0 0 {name=MGBN1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2020 0 0 {name=l221 lab=g_b}
C {lab_pin.sym} 980 2050 0 0 {name=l222 lab=qb}
C {lab_pin.sym} 1020 2080 0 0 {name=l223 lab=gb_n1}
C {lab_pin.sym} 1020 2050 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2170 0 0 {name=MGBN2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2140 0 0 {name=l225 lab=gb_n1}
C {lab_pin.sym} 980 2170 0 0 {name=l226 lab=rbb}
C {lab_pin.sym} 1020 2200 0 0 {name=l227 lab=gb_n2}
C {lab_pin.sym} 1020 2170 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2290 0 0 {name=MGBN3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2260 0 0 {name=l229 lab=gb_n2}
C {lab_pin.sym} 980 2290 0 0 {name=l230 lab=pdb}
C {lab_pin.sym} 1020 2320 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1020 2290 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1900 0 0 {name=MGBIP l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1870 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 1680 1900 0 0 {name=l234 lab=g_b}
C {lab_pin.sym} 1720 1930 0 0 {name=l235 lab=gbb}
C {lab_pin.sym} 1720 1900 0 0 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2020 0 0 {name=MGBIN l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1990 0 0 {name=l237 lab=gbb}
C {lab_pin.sym} 1680 2020 0 0 {name=l238 lab=g_b}
C {lab_pin.sym} 1720 2050 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1720 2020 0 0 {name=l240 lab=vss}
T {WIRE LOADS} 2000 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2000 -150 0 0 {name=CWQ model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 -180 0 0 {name=l241 lab=q}
C {lab_pin.sym} 2000 -120 0 0 {name=l242 lab=vss}
T {latch nets, about 20 um each} 2060 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=CWQB model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l243 lab=qb}
C {lab_pin.sym} 2000 30 0 0 {name=l244 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 150 0 0 {name=CWGA model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 2000 120 0 0 {name=l245 lab=g_a}
C {lab_pin.sym} 2000 180 0 0 {name=l246 lab=vss}
T {phase lines to the timing stage, about 40 um each} 2060 135 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 300 0 0 {name=CWRA model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l247 lab=r_a}
C {lab_pin.sym} 2000 330 0 0 {name=l248 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 450 0 0 {name=CWGB model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 2000 420 0 0 {name=l249 lab=g_b}
C {lab_pin.sym} 2000 480 0 0 {name=l250 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 600 0 0 {name=CWRB model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l251 lab=r_b}
C {lab_pin.sym} 2000 630 0 0 {name=l252 lab=vss}
T {EARLY START OF EACH RAMP} 1000 1460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1550 0 0 {name=MGAP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1520 0 0 {name=l300 lab=vdd}
C {lab_pin.sym} 980 1550 0 0 {name=l301 lab=s}
C {lab_pin.sym} 1020 1580 0 0 {name=l302 lab=ga_p1}
C {lab_pin.sym} 1020 1550 0 0 {name=l303 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1550 0 0 {name=MGAP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1520 0 0 {name=l304 lab=vdd}
C {lab_pin.sym} 1180 1550 0 0 {name=l305 lab=rn}
C {lab_pin.sym} 1220 1580 0 0 {name=l306 lab=ga_p1}
C {lab_pin.sym} 1220 1550 0 0 {name=l307 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1550 0 0 {name=MGAN4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1520 0 0 {name=l308 lab=g_a}
C {lab_pin.sym} 1380 1550 0 0 {name=l309 lab=s}
C {lab_pin.sym} 1420 1580 0 0 {name=l310 lab=ga_n3}
C {lab_pin.sym} 1420 1550 0 0 {name=l311 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1550 0 0 {name=MGAN5 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1520 0 0 {name=l312 lab=ga_n3}
C {lab_pin.sym} 1580 1550 0 0 {name=l313 lab=rn}
C {lab_pin.sym} 1620 1580 0 0 {name=l314 lab=ga_n1}
C {lab_pin.sym} 1620 1550 0 0 {name=l315 lab=vss}
T {S.RN in parallel with Q in the pull-down, and its dual in series with Q in the pull-up} 1000 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2450 0 0 {name=MGBP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2420 0 0 {name=l316 lab=vdd}
C {lab_pin.sym} 980 2450 0 0 {name=l317 lab=r}
C {lab_pin.sym} 1020 2480 0 0 {name=l318 lab=gb_p1}
C {lab_pin.sym} 1020 2450 0 0 {name=l319 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2450 0 0 {name=MGBP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2420 0 0 {name=l320 lab=vdd}
C {lab_pin.sym} 1180 2450 0 0 {name=l321 lab=sn}
C {lab_pin.sym} 1220 2480 0 0 {name=l322 lab=gb_p1}
C {lab_pin.sym} 1220 2450 0 0 {name=l323 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2450 0 0 {name=MGBN4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2420 0 0 {name=l324 lab=g_b}
C {lab_pin.sym} 1380 2450 0 0 {name=l325 lab=r}
C {lab_pin.sym} 1420 2480 0 0 {name=l326 lab=gb_n3}
C {lab_pin.sym} 1420 2450 0 0 {name=l327 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2450 0 0 {name=MGBN5 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2420 0 0 {name=l328 lab=gb_n3}
C {lab_pin.sym} 1580 2450 0 0 {name=l329 lab=sn}
C {lab_pin.sym} 1620 2480 0 0 {name=l330 lab=gb_n1}
C {lab_pin.sym} 1620 2450 0 0 {name=l331 lab=vss}
