v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=q}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=en}
C {opin.sym} -400 -360 0 0 {name=p3 lab=clk_raw}
C {opin.sym} -400 -340 0 0 {name=p4 lab=clk}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
T {CLK_RAW BUFFER} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=q}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=qn}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=vdd}
T {minimum load on Q, matched by the dummy on QB} 60 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -30 0 0 {name=MB1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 0 {name=l5 lab=qn}
C {lab_pin.sym} -20 -30 0 0 {name=l6 lab=q}
C {lab_pin.sym} 20 0 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=MB2P l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -150 0 0 {name=l10 lab=qn}
C {lab_pin.sym} 320 -120 0 0 {name=l11 lab=clk_raw}
C {lab_pin.sym} 320 -150 0 0 {name=l12 lab=vdd}
T {drives the pin, the counter's input buffer and the AND gate, about 15 fF} 360 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -30 0 0 {name=MB2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -60 0 0 {name=l13 lab=clk_raw}
C {lab_pin.sym} 280 -30 0 0 {name=l14 lab=qn}
C {lab_pin.sym} 320 0 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 -30 0 0 {name=l16 lab=vss}
T {CLOCK GATE AND DRIVER} 0 150 0 0 0.3 0.3 {}
T {en changes only while clk_raw is low, so the gate passes whole pulses} 0 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MAP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=l18 lab=clk_raw}
C {lab_pin.sym} 20 280 0 0 {name=l19 lab=clk_n}
C {lab_pin.sym} 20 250 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=MAP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 180 250 0 0 {name=l22 lab=en}
C {lab_pin.sym} 220 280 0 0 {name=l23 lab=clk_n}
C {lab_pin.sym} 220 250 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MAN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=clk_n}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=clk_raw}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=clk_na}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=vss}
T {two in series, wider than the pull-ups to keep the fall near the rise} 60 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MAN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l29 lab=clk_na}
C {lab_pin.sym} -20 520 0 0 {name=l30 lab=en}
C {lab_pin.sym} 20 550 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 250 0 0 {name=MDP l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 480 250 0 0 {name=l34 lab=clk_n}
C {lab_pin.sym} 520 280 0 0 {name=l35 lab=clk}
C {lab_pin.sym} 520 250 0 0 {name=l36 lab=vdd}
T {50 fF load with edges near 60 ps} 560 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MDN l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 480 400 0 0 {name=l38 lab=clk_n}
C {lab_pin.sym} 520 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 520 400 0 0 {name=l40 lab=vss}
T {WIRE LOADS} 900 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 900 -150 0 0 {name=CWRAW model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 -180 0 0 {name=l41 lab=clk_raw}
C {lab_pin.sym} 900 -120 0 0 {name=l42 lab=vss}
T {route to the pin, about 30 um} 960 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=CWCLK model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 900 30 0 0 {name=l44 lab=vss}
