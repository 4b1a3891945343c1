v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 420 -630 0 1 {name=PINP lab=inp}
C {ipin.sym} -20 -630 0 0 {name=PINM lab=inm}
C {opin.sym} 1360 -460 0 0 {name=POUT lab=out}
C {ipin.sym} 100 -740 0 0 {name=PVBP lab=vbp}
C {ipin.sym} 380 -560 0 0 {name=PHOLDB lab=holdb}
C {iopin.sym} -120 -800 0 1 {name=PVDD lab=vdd}
C {iopin.sym} -120 -80 0 1 {name=PVSS lab=vss}
N -120 -800 1280 -800 {}
N -120 -80 1280 -80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -740 0 0 {name=MT l=1u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
N 100 -740 160 -740 {}
N 200 -800 200 -770 {}
N 200 -710 200 -660 {}
N 60 -660 340 -660 {}
C {lab_pin.sym} 200 -740 2 0 {name=LBMT lab=vdd}
C {lab_wire.sym} 200 -680 0 0 {name=LTAIL lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -630 0 0 {name=M2 l=0.25u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -630 0 1 {name=M1 l=0.25u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 -630 20 -630 {}
N 380 -630 420 -630 {}
C {lab_pin.sym} 60 -630 2 0 {name=LBM2 lab=tail}
C {lab_pin.sym} 340 -630 0 0 {name=LBM1 lab=tail}
N 60 -600 60 -500 {}
N 340 -600 340 -500 {}
C {lab_wire.sym} 60 -540 0 0 {name=LD2 lab=d2}
C {lab_wire.sym} 340 -540 0 0 {name=LD1 lab=d1}
C {sg13g2_pr/rppd.sym} 60 -470 0 0 {name=R2 w=0.5e-6 l=25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 340 -470 0 0 {name=R1 w=0.5e-6 l=25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 60 -440 60 -80 {}
N 340 -440 340 -80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -740 0 0 {name=MT2 l=1u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -740 0 0 {name=LGMT2 lab=vbp}
N 760 -800 760 -770 {}
N 760 -710 760 -660 {}
N 620 -660 900 -660 {}
C {lab_pin.sym} 760 -740 2 0 {name=LBMT2 lab=vdd}
C {lab_wire.sym} 760 -680 0 0 {name=LTAIL2 lab=tail2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -630 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -630 0 1 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -630 0 0 {name=LGM3 lab=d2}
C {lab_pin.sym} 940 -630 2 0 {name=LGM4 lab=d1}
C {lab_pin.sym} 620 -630 2 0 {name=LBM3 lab=tail2}
C {lab_pin.sym} 900 -630 0 0 {name=LBM4 lab=tail2}
N 620 -600 620 -430 {}
N 900 -600 900 -430 {}
C {lab_wire.sym} 620 -540 0 0 {name=LE1 lab=e1}
C {lab_wire.sym} 900 -540 0 0 {name=LE2 lab=e2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -400 0 1 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 -400 580 -460 {}
N 580 -460 620 -460 {}
N 940 -400 940 -460 {}
N 940 -460 900 -460 {}
C {lab_pin.sym} 620 -400 2 0 {name=LBMN3 lab=vss}
C {lab_pin.sym} 900 -400 0 0 {name=LBMN4 lab=vss}
N 620 -370 620 -80 {}
N 900 -370 900 -80 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -400 0 1 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 -400 580 -400 {}
C {lab_pin.sym} 500 -400 0 0 {name=LBM7 lab=vss}
N 500 -370 500 -80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -520 0 1 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 500 -800 500 -550 {}
N 500 -490 500 -430 {}
N 540 -520 540 -490 {}
N 540 -490 500 -490 {}
C {lab_pin.sym} 500 -520 0 0 {name=LBM8 lab=vdd}
C {lab_wire.sym} 500 -460 0 0 {name=LM lab=m}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -520 0 0 {name=MC2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 -560 400 -560 {}
N 400 -560 400 -520 {}
N 440 -800 440 -550 {}
N 440 -490 500 -490 {}
C {lab_pin.sym} 440 -520 2 0 {name=LBMC2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -400 0 0 {name=M5 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 940 -400 1060 -400 {}
C {lab_pin.sym} 1100 -400 2 0 {name=LBM5 lab=vss}
N 1100 -370 1100 -80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -520 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -520 0 0 {name=LGM6 lab=m}
C {lab_pin.sym} 1100 -520 2 0 {name=LBM6 lab=vdd}
N 1100 -800 1100 -550 {}
N 1100 -490 1100 -430 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -600 0 0 {name=MC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -600 0 0 {name=LGMC1 lab=holdb}
C {lab_pin.sym} 1180 -600 2 0 {name=LBMC1 lab=vdd}
N 1180 -800 1180 -630 {}
N 1180 -570 1180 -460 {}
N 1100 -460 1240 -460 {}
C {lab_wire.sym} 1140 -460 0 0 {name=LX lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -520 0 0 {name=MI1P l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -400 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1240 -520 1240 -400 {}
N 1280 -800 1280 -550 {}
N 1280 -490 1280 -430 {}
N 1280 -370 1280 -80 {}
N 1280 -460 1360 -460 {}
C {lab_pin.sym} 1280 -520 2 0 {name=LBI1P lab=vdd}
C {lab_pin.sym} 1280 -400 2 0 {name=LBI1N lab=vss}
T {tail 4 x MREF at its length, 40 uA} 220 -760 0 0 0.2 0.2 {}
T {pair 40u/0.25u in its own well: 0.49 V of Vsg at ss_cold leaves the tail saturated} 100 -590 0 0 0.2 0.2 {}
T {rppd 25u, about 13 kOhm: d1 and d2 near 0.26 V, gain near 6} 100 -420 0 0 0.2 0.2 {}
T {second tail 20 uA, pair on d1 and d2} 780 -760 0 0 0.2 0.2 {}
T {x is held high by 1 x e1 and pulled down by 3 x e2} 960 -340 0 0 0.2 0.2 {}
T {x falls at the decision; the weak NMOS lets out rise one PMOS threshold below vdd, which does not follow vdd} 960 -300 0 0 0.2 0.2 {}
T {holdb low holds x and m high, the not-fired levels} 200 -200 0 0 0.2 0.2 {}
