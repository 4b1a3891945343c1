v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -360 0 1 {name=PVBP lab=vbp}
C {ipin.sym} -200 -60 0 1 {name=PVBPC lab=vbpc}
C {ipin.sym} -400 -560 0 0 {name=PT0 lab=t0}
C {ipin.sym} -400 -540 0 0 {name=PT1 lab=t1}
C {ipin.sym} -400 -520 0 0 {name=PT2 lab=t2}
C {ipin.sym} -400 -500 0 0 {name=PT3 lab=t3}
C {ipin.sym} -400 -480 0 0 {name=PT4 lab=t4}
C {opin.sym} 1550 -190 0 0 {name=POUT lab=out}
C {ipin.sym} -400 -440 0 0 {name=PPD lab=pd}
C {iopin.sym} -200 -400 0 1 {name=PVDD lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=PVSS lab=vss}
N -200 -400 0 -400 {}
N 0 -400 300 -400 {}
N 300 -400 550 -400 {}
N 550 -400 800 -400 {}
N 800 -400 1050 -400 {}
N 1050 -400 1300 -400 {}
N -200 -360 -40 -360 {}
N -40 -360 260 -360 {}
N 260 -360 510 -360 {}
N 510 -360 760 -360 {}
N 760 -360 1010 -360 {}
N 1010 -360 1260 -360 {}
N 0 -190 300 -190 {}
N 300 -190 550 -190 {}
N 550 -190 800 -190 {}
N 800 -190 1050 -190 {}
N 1050 -190 1300 -190 {}
N 1300 -190 1450 -190 {}
N 1450 -190 1550 -190 {}
N -200 -60 -80 -60 {}
N -80 -60 220 -60 {}
N 220 -60 470 -60 {}
N 470 -60 720 -60 {}
N 720 -60 970 -60 {}
N 970 -60 1220 -60 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -340 0 0 {name=MBASE l=1u w=30u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -250 0 0 {name=MCBASE l=0.3u w=30u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 -400 0 -370 {}
N -40 -340 -40 -360 {}
N 0 -310 0 -280 {}
N 0 -220 0 -190 {}
C {lab_pin.sym} 0 -340 2 0 {name=LBMBASE lab=vdd}
C {lab_pin.sym} 0 -250 2 0 {name=LBMCBASE lab=vdd}
N -40 -250 -80 -250 {}
N -80 -250 -80 -60 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -340 0 0 {name=MLEG0 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -250 0 0 {name=MCLEG0 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 -400 300 -370 {}
N 260 -340 260 -360 {}
N 300 -310 300 -280 {}
N 300 -220 300 -190 {}
C {lab_pin.sym} 300 -340 2 0 {name=LBMLEG0 lab=vdd}
C {lab_pin.sym} 300 -250 2 0 {name=LBMCLEG0 lab=vdd}
N 260 -250 220 -250 {}
N 220 -250 220 -150 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -120 0 0 {name=MSEL0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -90 220 -60 {}
C {lab_pin.sym} 220 -120 2 0 {name=LBSEL0 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -280 0 0 {name=MOFF0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 170 -250 220 -250 {}
C {lab_pin.sym} 170 -310 2 0 {name=LSOFF0 lab=vdd}
C {lab_pin.sym} 170 -280 2 0 {name=LBOFF0 lab=vdd}
N 180 -120 130 -120 {}
N 130 -120 130 -280 {}
C {lab_pin.sym} 130 -120 0 0 {name=LT0 lab=t0}
C {sg13g2_pr/sg13_lv_pmos.sym} 530 -340 0 0 {name=MLEG1 l=1u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 530 -250 0 0 {name=MCLEG1 l=0.3u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 550 -400 550 -370 {}
N 510 -340 510 -360 {}
N 550 -310 550 -280 {}
N 550 -220 550 -190 {}
C {lab_pin.sym} 550 -340 2 0 {name=LBMLEG1 lab=vdd}
C {lab_pin.sym} 550 -250 2 0 {name=LBMCLEG1 lab=vdd}
N 510 -250 470 -250 {}
N 470 -250 470 -150 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -120 0 0 {name=MSEL1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 470 -90 470 -60 {}
C {lab_pin.sym} 470 -120 2 0 {name=LBSEL1 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -280 0 0 {name=MOFF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 -250 470 -250 {}
C {lab_pin.sym} 420 -310 2 0 {name=LSOFF1 lab=vdd}
C {lab_pin.sym} 420 -280 2 0 {name=LBOFF1 lab=vdd}
N 430 -120 380 -120 {}
N 380 -120 380 -280 {}
C {lab_pin.sym} 380 -120 0 0 {name=LT1 lab=t1}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -340 0 0 {name=MLEG2 l=1u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -250 0 0 {name=MCLEG2 l=0.3u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 800 -400 800 -370 {}
N 760 -340 760 -360 {}
N 800 -310 800 -280 {}
N 800 -220 800 -190 {}
C {lab_pin.sym} 800 -340 2 0 {name=LBMLEG2 lab=vdd}
C {lab_pin.sym} 800 -250 2 0 {name=LBMCLEG2 lab=vdd}
N 760 -250 720 -250 {}
N 720 -250 720 -150 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -120 0 0 {name=MSEL2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 -90 720 -60 {}
C {lab_pin.sym} 720 -120 2 0 {name=LBSEL2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -280 0 0 {name=MOFF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 670 -250 720 -250 {}
C {lab_pin.sym} 670 -310 2 0 {name=LSOFF2 lab=vdd}
C {lab_pin.sym} 670 -280 2 0 {name=LBOFF2 lab=vdd}
N 680 -120 630 -120 {}
N 630 -120 630 -280 {}
C {lab_pin.sym} 630 -120 0 0 {name=LT2 lab=t2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1030 -340 0 0 {name=MLEG3 l=1u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1030 -250 0 0 {name=MCLEG3 l=0.3u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1050 -400 1050 -370 {}
N 1010 -340 1010 -360 {}
N 1050 -310 1050 -280 {}
N 1050 -220 1050 -190 {}
C {lab_pin.sym} 1050 -340 2 0 {name=LBMLEG3 lab=vdd}
C {lab_pin.sym} 1050 -250 2 0 {name=LBMCLEG3 lab=vdd}
N 1010 -250 970 -250 {}
N 970 -250 970 -150 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -120 0 0 {name=MSEL3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 970 -90 970 -60 {}
C {lab_pin.sym} 970 -120 2 0 {name=LBSEL3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -280 0 0 {name=MOFF3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -250 970 -250 {}
C {lab_pin.sym} 920 -310 2 0 {name=LSOFF3 lab=vdd}
C {lab_pin.sym} 920 -280 2 0 {name=LBOFF3 lab=vdd}
N 930 -120 880 -120 {}
N 880 -120 880 -280 {}
C {lab_pin.sym} 880 -120 0 0 {name=LT3 lab=t3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -340 0 0 {name=MLEG4 l=1u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -250 0 0 {name=MCLEG4 l=0.3u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1300 -400 1300 -370 {}
N 1260 -340 1260 -360 {}
N 1300 -310 1300 -280 {}
N 1300 -220 1300 -190 {}
C {lab_pin.sym} 1300 -340 2 0 {name=LBMLEG4 lab=vdd}
C {lab_pin.sym} 1300 -250 2 0 {name=LBMCLEG4 lab=vdd}
N 1260 -250 1220 -250 {}
N 1220 -250 1220 -150 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -120 0 0 {name=MSEL4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 -90 1220 -60 {}
C {lab_pin.sym} 1220 -120 2 0 {name=LBSEL4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -280 0 0 {name=MOFF4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1170 -250 1220 -250 {}
C {lab_pin.sym} 1170 -310 2 0 {name=LSOFF4 lab=vdd}
C {lab_pin.sym} 1170 -280 2 0 {name=LBOFF4 lab=vdd}
N 1180 -120 1130 -120 {}
N 1130 -120 1130 -280 {}
C {lab_pin.sym} 1130 -120 0 0 {name=LT4 lab=t4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 -140 0 0 {name=MPDO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1450 -190 1450 -170 {}
C {lab_pin.sym} 1410 -140 0 0 {name=LGPDO lab=pd}
C {lab_pin.sym} 1450 -110 2 0 {name=LSPDO lab=vss}
C {lab_pin.sym} 1450 -140 2 0 {name=LBPDO lab=vss}
T {base: 60 units of 0.5u/1u, the reference's own unit, 30 uA at code 16; long L for matching} 30 -345 0 0 0.2 0.2 {}
T {cascode L 0.3u; vbpc holds every base about 40 mV above its saturation voltage} 30 -255 0 0 0.2 0.2 {}
T {binary legs of 1 to 16 units, switched at the cascode gate so the bases carry current at every code} 280 -440 0 0 0.2 0.2 {}
T {trim switches: pass vbpc when the bit is 1, pull the gate to vdd when it is 0; static, minimum size} 280 -30 0 0 0.2 0.2 {}
T {holds the output at vss in power-down} 1480 -110 0 0 0.2 0.2 {}
