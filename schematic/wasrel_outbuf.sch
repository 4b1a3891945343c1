v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 60 270 0 0 {name=PQ lab=q}
C {ipin.sym} 980 470 0 0 {name=PEN lab=en}
C {opin.sym} 900 440 0 0 {name=PCLK_RAW lab=clk_raw}
C {opin.sym} 1960 270 0 0 {name=PCLK lab=clk}
C {iopin.sym} 100 0 0 1 {name=PVDD lab=vdd}
C {iopin.sym} 100 540 0 1 {name=PVSS lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 170 0 0 {name=MB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 370 0 0 {name=MB1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 170 0 0 {name=MB2P l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 370 0 0 {name=MB2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 760 370 0 0 {name=CWRAW model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 170 0 0 {name=MAP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 170 0 0 {name=MAP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 370 0 0 {name=MAN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 470 0 0 {name=MAN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 170 0 0 {name=MDP l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 370 0 0 {name=MDN l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1860 370 0 0 {name=CWCLK model=cparasitic C=5f spiceprefix=X}
N 100 0 220 0 {}
N 220 0 620 0 {}
N 620 0 1120 0 {}
N 1120 0 1360 0 {}
N 1360 0 1720 0 {}
N 100 540 220 540 {}
N 220 540 620 540 {}
N 620 540 760 540 {}
N 760 540 1120 540 {}
N 1120 540 1720 540 {}
N 1720 540 1860 540 {}
N 60 270 140 270 {}
N 180 170 140 170 {}
N 140 170 140 270 {}
N 140 270 140 370 {}
N 140 370 180 370 {}
N 220 140 220 0 {}
N 220 200 220 270 {}
N 220 270 220 340 {}
N 220 400 220 540 {}
N 220 270 540 270 {}
N 580 170 540 170 {}
N 540 170 540 270 {}
N 540 270 540 370 {}
N 540 370 580 370 {}
N 620 140 620 0 {}
N 620 200 620 270 {}
N 620 270 620 340 {}
N 620 400 620 540 {}
N 620 270 760 270 {}
N 760 270 900 270 {}
N 900 270 1040 270 {}
N 760 340 760 270 {}
N 760 400 760 540 {}
N 900 270 900 440 {}
N 1120 140 1120 0 {}
N 1360 140 1360 0 {}
N 1360 200 1360 220 {}
N 1360 220 1120 220 {}
N 1120 200 1120 220 {}
N 1120 220 1120 270 {}
N 1120 270 1120 340 {}
N 1120 400 1120 440 {}
N 1120 500 1120 540 {}
N 1080 170 1040 170 {}
N 1040 170 1040 270 {}
N 1040 270 1040 370 {}
N 1040 370 1080 370 {}
N 980 470 1080 470 {}
N 1120 270 1640 270 {}
N 1680 170 1640 170 {}
N 1640 170 1640 270 {}
N 1640 270 1640 370 {}
N 1640 370 1680 370 {}
N 1720 140 1720 0 {}
N 1720 200 1720 270 {}
N 1720 270 1720 340 {}
N 1720 400 1720 540 {}
N 1720 270 1860 270 {}
N 1860 270 1960 270 {}
N 1860 340 1860 270 {}
N 1860 400 1860 540 {}
C {lab_pin.sym} 220 170 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} 220 370 2 0 {name=l2 lab=vss}
C {lab_pin.sym} 620 170 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 620 370 2 0 {name=l4 lab=vss}
C {lab_pin.sym} 1120 170 2 0 {name=l5 lab=vdd}
C {lab_pin.sym} 1360 170 2 0 {name=l6 lab=vdd}
C {lab_pin.sym} 1120 370 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 1120 470 2 0 {name=l8 lab=vss}
C {lab_pin.sym} 1320 170 0 0 {name=l9 lab=en}
C {lab_pin.sym} 1720 170 2 0 {name=l10 lab=vdd}
C {lab_pin.sym} 1720 370 2 0 {name=l11 lab=vss}
T {CLK_RAW BUFFER} 140 -120 0 0 0.3 0.3 {}
T {minimum load on Q,
matched by the dummy on QB} 290 150 0 0 0.2 0.2 {}
T {drives the pin, the counter's
input buffer and the AND gate,
about 15 fF} 690 130 0 0 0.2 0.2 {}
T {route to the pin,
about 30 um} 780 480 0 0 0.2 0.2 {}
T {CLOCK GATE AND DRIVER} 1000 -120 0 0 0.3 0.3 {}
T {en changes only while clk_raw is low, so the gate passes whole pulses} 1000 -80 0 0 0.2 0.2 {}
T {two in series, wider than the
pull-ups to keep the fall near
the rise} 1220 420 0 0 0.2 0.2 {}
T {50 fF load with edges near 60 ps} 1760 100 0 0 0.2 0.2 {}
